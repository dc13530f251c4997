* Reference devices of the start-up's block benches (blk_startup, blk_flag; not a cell): two pfet
* units as the core's M3 (two W=2 L=20 in parallel) on vgp and an nfet as its M1 (W=8 L=4) on vn, each
* into a 0.4 V source; the decks find vgp_op and vn_op, the levels at which they carry 20 nA.
XMref  iref vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMref2 iref vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Vref iref 0 0.4
XMrn irn vn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
Vrn irn 0 0.4
