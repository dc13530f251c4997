* model block 2: charge per period that C1 and its switches draw from vr
*
* ptat_core with its switches driven by ptat_clkgen (clock 0 to the supply, 5 ns edges, through
* 1 kOhm) and the phases loaded by ptat_startup's packet switches as in the top cell; vr held by a
* source at VR, M1 to M4 held off (vn at 0, vgp at the supply, vd2 at vr). The start-up sees its
* running levels on vn, vgp, vgn and vcn from sources of its own (with the core's vn at 0 it would
* start, and its follower would then reach vr), so that it loads the phases as it does running. The charge drawn from vr over
* whole periods, against C1 VR a period, is the switches' charge injection (and every device
* capacitance on C1's nodes that the netlist reading leaves out). The charge is read from Cint,
* which Fint charges with Vvr's current, rather than by summing that current's samples: the
* simulator integrates Cint by the same rule and steps as every charge in the deck, so its
* charge per period holds within 0.02 % at 0.5 and 0.1 ns steps, trapezoidal or gear, where the
* samples' mean moved by 0.25 % between runs and by 0.4 % between the methods. phi1 is written for
* T1.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vck ckd 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
Rclk ckd clk 1k
xclk vdd 0 clk phi1 phi1b phi2 phi2b ptat_clkgen
@TRIM@
@XCORE@
xst vdd 0 sn vr sgp sgn scn sbn phi1b phi2 phi2b kick fast ptat_startup
Vsn sn 0 0.41
Vsgp sgp 0 {vdd-1.04}
Vsgn sgn 0 0.47
Vscn scn 0 0.59
Vvr  vr  0 @VR@
Vvd2 vd2 0 @VR@
Vvn  vn  0 0
Vvgp vgp 0 {vdd}
Fint qvr 0 Vvr 1
Cint qvr 0 1p
Rint qvr 0 1e15
.ic v(qvr)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time v(qvr) v(phi1)
tran 0.5n @TSTOP@ 0 2n
wrdata blk2.dat v(qvr) v(phi1)
.endc
.end
