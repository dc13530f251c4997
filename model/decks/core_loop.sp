* model block: ptat_core alone in its loop, each neighbour a bench source
*
* The core alone (its own netlist from $SIGNOFF_NETLIST), its switches open (phi1 and phi2 low: C1
* off vr), its PMOS mirror M3/M4 active. Bench sources stand for the neighbours:
* - C1's charge: a sink of I at vr (Isink), swept;
* - ptat_amp: Evd holds vd2 at vn + Voff (the regulated cascode; Voff from the amplifier alone),
*   Vmo meters the current that it feeds M2's drain, and Fmo draws that current out of vgp, as the
*   amplifier's Mo carries it from vgp into vd2;
* - ptat_startup and ptat_output: the start-up's currents into vr and vn (once started only
*   leakage, and the follower's switch; under a fault, whatever it puts there), and the
*   start-up's and output stage's currents into vgp, each from its block alone at the last
*   operating point, as a source in proportion to M2's current (Fsr, Fsn, Fsg), as copies on vn
*   and vgp follow the core's current.
* Swept in I at each temperature: vr(I) (VR_loop), vn, vgp, vd2 and M2's current i(vmo). M4
* carries i(vmo) less Fsg's current.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vp1  phi1  0 0
Vp1b phi1b 0 {vdd}
Vp2  phi2  0 0
Vp2b phi2b 0 {vdd}
@TRIM@
@XCORE@
Evd vd2m vof vn 0 1
Vof vof 0 0
Vmo vd2m vd2 0
Fmo vgp 0 Vmo 1
Fsr 0 vr  Vmo 0
Fsn 0 vn  Vmo 0
Fsg 0 vgp Vmo 0
Isink vr 0 dc 20n
.nodeset v(vr)=@VR0@ v(vn)=@VN0@ v(vgp)=@VGP0@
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
