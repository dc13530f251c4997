* model block: ptat_output alone, driven at vgp
*
* The output stage alone (its own netlist from $SIGNOFF_NETLIST), fast low. A source at vgp stands
* for the core's mirror gate; each output sinks from a diode-connected pfet load on a supply of its
* own (as benches/inc/harness.spice), metered by a 0 V source. DC sweeps of vgp over the core's
* range at each temperature give out0(vgp); an AC run at the operating point gives out0 / vgp at
* k fclk, the load that the stage puts on vgp, and vgpf / vgp and out0 / vgpf for the Rf Cf and
* vgn poles.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vfast fast 0 0
Vgp vgp 0 dc 0.76 ac 1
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
