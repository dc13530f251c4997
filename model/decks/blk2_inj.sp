* model block 2: charge per period that C1 and its switches draw from vr
*
* ptat_core with its switches driven by ptat_clkgen (clock 0 to the supply, 5 ns edges, through
* 1 kOhm) and the phases loaded by ptat_startup's pump as in the top cell; vr held by a source at
* VR, M1 to M4 held off (vn at 0, vgp at the supply, vd2 at vr). The mean current drawn from vr
* over whole periods, against fclk C1 VR, is the switches' charge injection (and every device
* capacitance on C1's nodes that the netlist reading leaves out). phi1 is written for T1.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vck ckd 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
Rclk ckd clk 1k
xclk vdd 0 clk phi1 phi1b phi2 phi2b ptat_clkgen
@TRIM@
@XCORE@
xst vdd 0 vn vr vgp phi1b phi2b kick fast ptat_startup
Vvr  vr  0 @VR@
Vvd2 vd2 0 @VR@
Vvn  vn  0 0
Vvgp vgp 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time i(vvr) v(phi1)
tran 0.5n @TSTOP@ 0 2n
wrdata blk2.dat i(vvr) v(phi1)
.endc
.end
