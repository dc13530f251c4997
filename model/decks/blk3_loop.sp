* model block 3: the core loop at DC, C1's switched resistor replaced by a current sink at vr
*
* ptat_core with its phases static (phi1 and phi2 low: C1 off vr), ptat_amp, ptat_startup and
* ptat_output wired as in the top cell, each output into its diode-connected pfet load on a
* supply of its own (as benches/inc/harness.spice). A sink of I at vr stands where C1's charge
* leaves: the loop sets vr (VR_loop, with the mirror's and amplifier's offset and the start-up's
* VR sensor) and out0 (g = out0 / I). Swept in I at each temperature of the model.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vp1  phi1  0 0
Vp1b phi1b 0 {vdd}
Vp2  phi2  0 0
Vp2b phi2b 0 {vdd}
@TRIM@
@XCORE@
xamp vdd 0 vd2 vn vgp vn fast                 ptat_amp
xst  vdd 0 vn vr vgp phi1b phi2b kick fast    ptat_startup
xout vdd 0 vgp fast out0 out1 out2 out3       ptat_output
Vl0 vl0 0 {vdd}
Vl1 vl1 0 {vdd}
Vl2 vl2 0 {vdd}
Vl3 vl3 0 {vdd}
XL0 ld0 ld0 vl0 vl0 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL1 ld1 ld1 vl1 vl1 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL2 ld2 ld2 vl2 vl2 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL3 ld3 ld3 vl3 vl3 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm0 ld0 out0 0
Vm1 ld1 out1 0
Vm2 ld2 out2 0
Vm3 ld3 out3 0
@VRLOAD@
.nodeset v(vr)=@VR0@ v(vn)=@VN0@ v(vd2)=@VN0@ v(vgp)=@VGP0@ v(xout.vgpf)=@VGP0@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xl0.msky130_fd_pr__pfet_01v8[gm]
@ANALYSES@
.endc
.end
