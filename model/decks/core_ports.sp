* model block: ptat_core alone with its loop's pins held at the operating point (small signal)
*
* The core alone (its own netlist from $SIGNOFF_NETLIST), its switches open (phi1 and phi2 low: C1
* off vr), each of its loop's pins vr, vn, vgp and vd2 held by a source at the operating point
* that the model solved. An AC volt on one pin at a time, the others held, gives a column of the
* core's admittance matrix at those pins (the current into the core at each pin); the loop's
* small-signal transfers are solved from it and the neighbours' matrices in the model.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vp1  phi1  0 0
Vp1b phi1b 0 {vdd}
Vp2  phi2  0 0
Vp2b phi2b 0 {vdd}
@TRIM@
@XCORE@
Vpvr  vr  0 dc @VR@  ac 0
Vpvn  vn  0 dc @VN@  ac 0
Vpvgp vgp 0 dc @VGP@ ac 0
Vpvd2 vd2 0 dc @VD2@ ac 0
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
