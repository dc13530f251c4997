* cross-check outside the row: the assembled core loop at DC, C1's switched resistor replaced by a
* current sink at vr
*
* NOT a model block: ptat_core with its phases static (phi1 and phi2 low: C1 off vr), ptat_amp,
* ptat_startup and ptat_output wired as in the top cell, each output into its diode-connected pfet
* load on a supply of its own (as benches/inc/harness.spice). A sink of I at vr stands where C1's
* charge leaves. model/model_bench.py solves the model's equations on this loop's own tables and
* prints the result under xcheck_* names only, beside the model fed from single-block runs; none
* of its figures feeds the row. Also the loop of the noise estimate (C1 as 1/(fclk C1)).
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vp1  phi1  0 0
Vp1b phi1b 0 {vdd}
Vp2  phi2  0 0
Vp2b phi2b 0 {vdd}
@TRIM@
@XCORE@
xamp vdd 0 vd2 vn vgp vbn fast                ptat_amp
xst  vdd 0 vn vr vgp vgn vcn vbn phi1b phi2 phi2b kick fast ptat_startup
xout vdd 0 vgp fast vgn vcn out0 out1 out2 out3 ptat_output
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
.nodeset v(vr)=@VR0@ v(vn)=@VN0@ v(vd2)=@VN0@ v(vgp)=@VGP0@ v(xout.vgpf)=@VGP0@ v(xst.st)=0 v(xst.stb)={vdd} v(xst.sq)=0
* Tolerances tightened over the header's (reltol 1e-4 lets vgp rest anywhere within 80 uV of
* its solution, 0.2 % of out0 through the mirror's exponential; the passes moved by that much)
.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
set wr_singlescale
set wr_vecnames
@ANALYSES@
.endc
.end
