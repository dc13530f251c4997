* stab_fast: loop stability with fast forced high (amplifier tail boosted, Rf bypassed)
*
* As benches/stab.sp (clock 1.00 to 1.05 MHz at 150 us, from design values), but the five blocks
* are wired here with the amplifier's and the output stage's fast inputs tied to the supply by a
* bench source, while the start-up's own fast output drives nothing. It shows the boosted loop's
* margin, which power-up passes through; benches/post.py stab_fast prints the same figures as stab.
.subckt ptat_bias_fast_forced vdd vss clk trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 fastin
xclk  vdd vss clk phi1 phi1b phi2 phi2b              ptat_clkgen
xcore vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4 ptat_core
xamp  vdd vss vd2 vn vgp vbn fastin                  ptat_amp
xst   vdd vss vn vr vgp vgn vcn vbn phi1b phi2 phi2b kick fast ptat_startup
xout  vdd vss vgp fastin vgn vcn out0 out1 out2 out3 ptat_output
.ends ptat_bias_fast_forced
Rsup vsrc vdd 10
Bdrv clkd 0 v = v(vsrc) * v(ck01)
Rclk clkd clk 1k
* trim code 14 (01110, nominal), each pin from the supply or 0 through 1 kOhm
Btd1 td1 0 v = v(vsrc)
Rtd0 0 trim0 1k
Rtd1 td1 trim1 1k
Rtd2 td1 trim2 1k
Rtd3 td1 trim3 1k
Rtd4 0 trim4 1k
xdut vdd 0 clk trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 vdd ptat_bias_fast_forced
Vl0 vl0 0 {vdd}
XL0 ld0 ld0 vl0 vl0 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm0 ld0 out0 0
Vl1 vl1 0 {vdd}
XL1 ld1 ld1 vl1 vl1 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm1 ld1 out1 0
Vl2 vl2 0 {vdd}
XL2 ld2 ld2 vl2 vl2 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm2 ld2 out2 0
Vl3 vl3 0 {vdd}
XL3 ld3 ld3 vl3 vl3 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm3 ld3 out3 0
.include inc/ic.spice
Vsup vsrc 0 {vdd}
Vp1 p1 0 pulse(0 1 0 5n 5n 495n 1u)
Vp2 p2 0 pulse(0 1 150u 5n 5n 471.19n 952.381n)
Bck ck01 0 v = time < 150u ? v(p1) : v(p2)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) v(xdut.vgp) v(xdut.vr) v(xdut.kick) v(xdut.fast)
tran 2n 350u 0 20n
wrdata stab_fast.dat i(vm0) v(xdut.vgp) v(xdut.vr) v(xdut.kick) v(xdut.fast)
.endc
.end
