* model block 1: ptat_core's VR with M1 and M2 carrying equal currents I
*
* The core alone (its own netlist from $SIGNOFF_NETLIST), its switches open (phi1 and phi2 low),
* its mirror off (vgp at the supply). I flows into the diode M1 (vn); a current-controlled sink
* draws the same I out of M2's sources (vr); M2's drain follows vn. Swept in I at each
* temperature of the model: vr(I, T). Bench elements only feed and meter the block.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vp1  phi1  0 0
Vp1b phi1b 0 {vdd}
Vp2  phi2  0 0
Vp2b phi2b 0 {vdd}
@TRIM@
@XCORE@
Vgp vgp 0 {vdd}
I1  0 n1 20n
Vs1 n1 vn 0
F2  vr 0 Vs1 1
Ed  vd2 0 vn 0 1
.nodeset v(vr)=0.064 v(vn)=0.41
* Tolerances tightened over the header's (reltol 1e-4 lets vgp rest anywhere within 80 uV of
* its solution, 0.2 % of out0 through the mirror's exponential; the passes moved by that much)
.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
set wr_singlescale
set wr_vecnames
@SWEEPS@
.endc
.end
