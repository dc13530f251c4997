* model block: the gm-C filter's transconductors alone, each at the model's Iref
*
* Bench devices only (the kit's models at the corner; no cell of the IP), each fed the model's Iref
* at the temperature by a current source, so that their gm, gmbs and ID can be read:
* (a) XLd, the filter's bias pfet as the benches load each output (pfet_01v8 W=4 L=2,
*     diode-connected on its own supply, benches/inc/harness.spice): ID = Iref.
* (b) XPa/XPb, a weak-inversion nfet differential pair, the transconductor of a typical gm-C stage
*     (nfet_01v8 W=10 L=2 each side, bulks at vss): tail Iref from a source (an output of the IP
*     sinks it, so the tail sits at 0.4 V or more: the gates at 0.9 V put it at 0.41 to 0.48 V
*     from 0 to 70 C, tt), the sides balanced (gates together, drains held at vdd - 0.5 V, where
*     a pfet mirror load would hold them): ID = Iref / 2 a side.
.include @HEADER@
Vl  vl  0 {vdd}
XLd ld ld vl vl sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Ild ld 0 dc 20n
Vcm cm 0 0.9
Vdp dp 0 {vdd-0.5}
XPa dp cm tail 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XPb dp cm tail 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
Itail tail 0 dc 20n
* Tolerances tightened over the header's (reltol 1e-4 lets vgp rest anywhere within 80 uV of
* its solution, 0.2 % of out0 through the mirror's exponential; the passes moved by that much)
.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
@ANALYSES@
.endc
.end
