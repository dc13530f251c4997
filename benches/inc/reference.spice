* Reference copy of the whole circuit for the power-up decks (not a cell): the same rig as
* harness.spice on a fixed supply {vdd} with its own running clock (the deck defines ck01r, 0 to
* 1 V), started from design values (.ic without uic). It runs in
* the same transient as the powered-up circuit, so each power-up run shows, in its own deck, that
* it ends in the state that the steady-state benches measure.
Vsupr vsrcr 0 {vdd}
Rsupr vsrcr vddr 10
Bdrvr clkdr 0 v = v(vsrcr) * v(ck01r)
Rclkr clkdr clkr 1k
* its trim pins take the code of harness.spice (tb0..tb4), from its own fixed supply through 1 kOhm
Vtr0 tr0 0 {vdd*tb0}
Vtr1 tr1 0 {vdd*tb1}
Vtr2 tr2 0 {vdd*tb2}
Vtr3 tr3 0 {vdd*tb3}
Vtr4 tr4 0 {vdd*tb4}
Rtr0 tr0 trim0r 1k
Rtr1 tr1 trim1r 1k
Rtr2 tr2 trim2r 1k
Rtr3 tr3 trim3r 1k
Rtr4 tr4 trim4r 1k
xref vddr 0 clkr trim0r trim1r trim2r trim3r trim4r out0r out1r out2r out3r ptat_bias
XL0r ld0r ld0r vl0 vl0 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL1r ld1r ld1r vl1 vl1 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL2r ld2r ld2r vl2 vl2 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL3r ld3r ld3r vl3 vl3 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm0r ld0r out0r 0
Vm1r ld1r out1r 0
Vm2r ld2r out2r 0
Vm3r ld3r out3r 0
.ic v(xref.vr)=0.064 v(xref.vn)=0.41 v(xref.vd2)=0.41 v(xref.xamp.vcg)=0.92 v(xref.vgp)={vdd-1.04} v(xref.xout.vgpf)={vdd-1.04}
