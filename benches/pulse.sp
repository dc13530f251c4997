* pulse: the loops' answer to a 1 nA, 1 us current pulse, read against an unpulsed twin
*
* Three identical copies of the whole clocked circuit in one deck, each with its own supply source
* and 10 Ohm, its own clock driver and 1 kOhm, its own trim pins (code 14) and its own four
* diode-connected pfet loads (as benches/inc/harness.spice), so they do not couple and share one
* time grid: A has no pulse (the twin); B takes 1 nA for 1 us into vd2 (the amplifier's regulated
* node: the local loop through Mo); C takes 1 nA for 1 us into vr (the core's main loop node).
* Each starts from design values (.ic, as benches/inc/ic.spice), settles in to 150 us (checked:
* kick and fast low, vr and out0 steady), takes its pulse at the period boundary 150 us (5 ns
* edges, 995 ns flat: 1 fC) and runs to 250 us: the slowest answer, out0's, is within 10 % of its
* peak 50 to 70 us after the pulse at tt, ss_cold and ff_hot. benches/post.py pulse forms B-A and
* C-A on the common grid and reads vd2, vd2 - vn (the local loop's own error: vd2 also follows vn,
* which the main loop moves), the amplifier's output vcg and out0.
* Step: 20 ns at most, trapezoidal, as main. At tt the half step (10 ns) and the gear method moved
* vd2's peak and undershoot by under 0.03 %, every other figure by under 0.7 %, but out0's
* settling times by 1.5 % at the half step.
.include ../cells/ptat_bias.spice

* The five blocks as ptat_bias wires them, with vd2 and vr brought out so that a bench source
* reaches them.
.subckt ptat_bias_probed vdd vss clk trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 vd2 vr
xclk  vdd vss clk phi1 phi1b phi2 phi2b              ptat_clkgen
xcore vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4 ptat_core
xamp  vdd vss vd2 vn vgp vbn fast                    ptat_amp
xst   vdd vss vn vr vgp vgn vcn vbn phi1b phi2 phi2b kick fast ptat_startup
xout  vdd vss vgp fast vgn vcn out0 out1 out2 out3   ptat_output
.ends ptat_bias_probed

.param t_pulse = 150u
* the clock's shape, 0 to 1 V, 5 ns edges; each copy's driver scales it by its own supply
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)

* --- copy A: the twin, no pulse
Vsupa vsrca 0 {vdd}
Rsupa vsrca vdda 10
Bdrva clkda 0 v = v(vsrca) * v(ck01)
Rclka clkda clka 1k
Btda tda 0 v = v(vsrca)
Rt0a 0 trim0a 1k
Rt1a tda trim1a 1k
Rt2a tda trim2a 1k
Rt3a tda trim3a 1k
Rt4a 0 trim4a 1k
xa vdda 0 clka trim0a trim1a trim2a trim3a trim4a out0a out1a out2a out3a vd2a vra ptat_bias_probed
Vl0a vl0a 0 {vdd}
Vl1a vl1a 0 {vdd}
Vl2a vl2a 0 {vdd}
Vl3a vl3a 0 {vdd}
XL0a ld0a ld0a vl0a vl0a sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL1a ld1a ld1a vl1a vl1a sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL2a ld2a ld2a vl2a vl2a sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL3a ld3a ld3a vl3a vl3a sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm0a ld0a out0a 0
Vm1a ld1a out1a 0
Vm2a ld2a out2a 0
Vm3a ld3a out3a 0

* --- copy B: 1 nA into vd2 (a source from ground into the node)
Vsupb vsrcb 0 {vdd}
Rsupb vsrcb vddb 10
Bdrvb clkdb 0 v = v(vsrcb) * v(ck01)
Rclkb clkdb clkb 1k
Btdb tdb 0 v = v(vsrcb)
Rt0b 0 trim0b 1k
Rt1b tdb trim1b 1k
Rt2b tdb trim2b 1k
Rt3b tdb trim3b 1k
Rt4b 0 trim4b 1k
xb vddb 0 clkb trim0b trim1b trim2b trim3b trim4b out0b out1b out2b out3b vd2b vrb ptat_bias_probed
Vl0b vl0b 0 {vdd}
Vl1b vl1b 0 {vdd}
Vl2b vl2b 0 {vdd}
Vl3b vl3b 0 {vdd}
XL0b ld0b ld0b vl0b vl0b sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL1b ld1b ld1b vl1b vl1b sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL2b ld2b ld2b vl2b vl2b sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL3b ld3b ld3b vl3b vl3b sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm0b ld0b out0b 0
Vm1b ld1b out1b 0
Vm2b ld2b out2b 0
Vm3b ld3b out3b 0
Ipb 0 vd2b pulse(0 1n {t_pulse} 5n 5n 995n 1)

* --- copy C: 1 nA into vr
Vsupc vsrcc 0 {vdd}
Rsupc vsrcc vddc 10
Bdrvc clkdc 0 v = v(vsrcc) * v(ck01)
Rclkc clkdc clkc 1k
Btdc tdc 0 v = v(vsrcc)
Rt0c 0 trim0c 1k
Rt1c tdc trim1c 1k
Rt2c tdc trim2c 1k
Rt3c tdc trim3c 1k
Rt4c 0 trim4c 1k
xc vddc 0 clkc trim0c trim1c trim2c trim3c trim4c out0c out1c out2c out3c vd2c vrc ptat_bias_probed
Vl0c vl0c 0 {vdd}
Vl1c vl1c 0 {vdd}
Vl2c vl2c 0 {vdd}
Vl3c vl3c 0 {vdd}
XL0c ld0c ld0c vl0c vl0c sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL1c ld1c ld1c vl1c vl1c sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL2c ld2c ld2c vl2c vl2c sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL3c ld3c ld3c vl3c vl3c sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm0c ld0c out0c 0
Vm1c ld1c out1c 0
Vm2c ld2c out2c 0
Vm3c ld3c out3c 0
Ipc 0 vrc pulse(0 1n {t_pulse} 5n 5n 995n 1)

* Design values, as benches/inc/ic.spice, for each copy (vd2 and vr are the copy's port nets).
.ic v(vra)=0.064 v(xa.vn)=0.41 v(vd2a)=0.41 v(xa.xamp.vcg)=0.92 v(xa.vgp)={vdd-1.04} v(xa.xout.vgpf)={vdd-1.04}
.ic v(vrb)=0.064 v(xb.vn)=0.41 v(vd2b)=0.41 v(xb.xamp.vcg)=0.92 v(xb.vgp)={vdd-1.04} v(xb.xout.vgpf)={vdd-1.04}
.ic v(vrc)=0.064 v(xc.vn)=0.41 v(vd2c)=0.41 v(xc.xamp.vcg)=0.92 v(xc.vgp)={vdd-1.04} v(xc.xout.vgpf)={vdd-1.04}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time v(vd2a) v(vd2b) v(vd2c) v(vra) v(vrb) v(vrc) v(xa.xamp.vcg) v(xb.xamp.vcg) v(xc.xamp.vcg) i(vm0a) i(vm0b) i(vm0c) v(xa.kick) v(xb.kick) v(xc.kick) v(xa.fast) v(xb.fast) v(xc.fast) v(xa.vn) v(xb.vn) v(xc.vn)
tran 2n 250u 0 20n
wrdata pulse.dat v(vd2a) v(vd2b) v(vd2c) v(vra) v(vrb) v(vrc) v(xa.xamp.vcg) v(xb.xamp.vcg) v(xc.xamp.vcg) i(vm0a) i(vm0b) i(vm0c) v(xa.kick) v(xb.kick) v(xc.kick) v(xa.fast) v(xb.fast) v(xc.fast) v(xa.vn) v(xb.vn) v(xc.vn)
.endc
.end
