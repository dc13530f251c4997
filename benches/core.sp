* core: the drawn core with its error amplifier alone: the branch current against 20 nA x T/300.15 K
*
* ptat_core and ptat_amp as in the top cell (the amplifier holds vd2 = vn through its regulated
* cascode, fast low), no bench element in their loop. The phases come from bench sources, 0 to the
* supply with 5 ns edges and 5 ns non-overlap gaps, each through 1 kOhm. vgp carries the gate load
* of its next stages: M5 of ptat_output (two W=2 L=20) and the start-up's copy of vgp (four W=2 L=20 in
* series), as pfet gates with source, drain and bulk at vdd. The core and the amplifier have
* supplies of their own: the branch current is half the core's. From design values (.ic, no uic),
* 150 us settle-in, then 20 whole periods; benches/post.py core checks that vr's and the branch
* current's period averages are steady before it prints anything.
Vddc vddc 0 {vdd}
Vdda vdda 0 {vdd}
Vq1  q1  0 pulse(0 {vdd} 5n 5n 5n 485n 1u)
Vq1b q1b 0 pulse({vdd} 0 5n 5n 5n 485n 1u)
Vq2  q2  0 pulse(0 {vdd} 505n 5n 5n 485n 1u)
Vq2b q2b 0 pulse({vdd} 0 505n 5n 5n 485n 1u)
Rq1  q1  phi1  1k
Rq1b q1b phi1b 1k
Rq2  q2  phi2  1k
Rq2b q2b phi2b 1k
* trim code 14 (01110, nominal), each pin from the core's supply or 0 through 1 kOhm
Rtd0 0 trim0 1k
Rtd1 vddc trim1 1k
Rtd2 vddc trim2 1k
Rtd3 vddc trim3 1k
Rtd4 0 trim4 1k
xcore vddc 0 phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4 ptat_core
xamp  vdda 0 vd2 vn vgp vn 0 ptat_amp
XL5a vddc vgp vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XL5b vddc vgp vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XLc1 vddc vgp vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XLc2 vddc vgp vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XLc3 vddc vgp vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XLc4 vddc vgp vddc vddc sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
.ic v(vr)=0.064 v(vn)=0.41 v(vd2)=0.41 v(xamp.vcg)=0.92 v(vgp)={vdd-1.04}
.control
set wr_singlescale
set wr_vecnames
save time i(vddc) v(vr)
tran 2n 170u 0 20n
wrdata core.dat i(vddc) v(vr)
.endc
.end
