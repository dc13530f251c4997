* model block: ptat_startup alone at the core's operating point
*
* The start-up alone (its own netlist from $SIGNOFF_NETLIST), its pins held by sources at the
* operating point: vn, vr, vgp, vgn and vcn at the loop's levels, the phases static (phi1b =
* phi2b = vdd, phi2 = 0: every packet switch off, as in the loop decks). Each source's current is
* the current that the start-up puts into that node: into vr (the follower's switch, off while
* running; under a fault on vr, whatever else), into vn and into vgp. kick and fast are read to be low. An AC run at k fclk
* gives its admittance at vgp (the load that it puts on the core's vgp).
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vp1b phi1b 0 {vdd}
Vp2b phi2b 0 {vdd}
Vp2 phi2 0 0
Vvn  vn  0 dc 0.41
Vvr  vr  0 dc 0.064
Vvgp vgp 0 dc 0.76 ac 0
Vvgn vgn 0 0.47
Vvcn vcn 0 0.59
xst vdd 0 vn vr vgp vgn vcn vbn phi1b phi2 phi2b kick fast ptat_startup
* its start latch at rest (st low): with the phases static the latch has two DC solutions
.nodeset v(xst.st)=0 v(xst.stb)={vdd} v(xst.sq)=0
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
