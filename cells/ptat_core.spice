* ptat_core: weak-inversion beta-multiplier core whose resistor is the switched capacitor C1.
*
* M1 (one unit, diode, vn) and M2 (eight units, gate vn, source vr) run in weak inversion with
* their bulks at vss, so VR = (n/m) UT ln 8; the PMOS mirror M3/M4 (M4 the diode, vgp) forces
* equal currents, and ptat_amp's regulated cascode holds vd2 = vn. C1, switched at fclk between
* vr (phi1) and vss (phi2), is the resistor 1/(fclk C1): Iref = VR fclk C1. CA holds vr between
* transfers. C1 is a base plus five binary groups of unit caps, chosen by the static code trim4..trim0
* (0 or vdd). Notes and runs: doc/cells.md (ptat_core).
*
* Ports: vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4 (vr goes out to
* the start-up's VR sensor; trim0 is the LSB). Budget: 40 nA (two 20 nA legs) at tt.
.subckt ptat_core vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4
* --- M1/M2: unit W=8 L=4 (W/L 2, WL 32 um^2): IC ~ 0.02 at 20 nA (Ispec ~ 1 uA for W/L 2),
*     sigma(Vth) = 3.36/sqrt(32) = 0.6 mV, about 1.1 % of VR. 1:8 for the 3 x 3 common centroid.
XM1  vn  vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XM2a vd2 vn vr  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XM2b vd2 vn vr  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XM2c vd2 vn vr  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XM2d vd2 vn vr  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XM2e vd2 vn vr  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XM2f vd2 vn vr  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XM2g vd2 vn vr  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XM2h vd2 vn vr  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* --- M3/M4: PMOS mirror, each two units W=2 L=20 in parallel, drawn D A B B A D (A = M3, B = M4)
*     in one n-well: a common centroid whose gradient terms cancel between the halves. 80 um^2 a
*     device gives sigma(Vth) 0.66 mV (0.93 mV for one unit): M4's Vth enters Iref twice (the
*     M3/M4 ratio, divided by ln 8, and as the vgp that M5 copies), so it is the largest mismatch
*     term of the core. At 20 nA (10 nA a unit) gm/ID ~ 17 V^-1, VSG ~ 1.0 V. M4 is the diode:
*     vgp is a low-impedance node (1/gm ~ 3 MOhm), one slow node per branch. Every copy of this
*     unit (M5, the start-up's copy stack and reference) is a count of whole units.
XM3a vn  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XM3b vn  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XM4a vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XM4b vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* --- C1 base: four MIM units 5.01 x 5.01 um (~53 fF each at tt), bottom plate at vss. With the
*     trim groups at code 14 (01110), the switches' share and the drawn wiring (c1t alone ~20 fF),
*     C1 is ~330 fF in the extracted core: VR fclk C1 ~21 nA at tt, 27 C, which the first start-up
*     design, drawing 4.5 % of it from vr, brought to 20 nA; the second draws nothing there, and
*     Iref at code 14 is 21.1 nA (doc/design-notes.md, Start-up, second design).
XC1a c1t vss sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01
XC1b c1t vss sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01
XC1c c1t vss sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01
XC1d c1t vss sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01
* --- Trim of C1: group k (top plate c1gk) is 2^k MIM units of one size, 1.16 x 1.16 um (3.4 fF at
*     tt), as are the dummies around them, so that every group scales alike at every cap corner.
*     An LSB is ~6.04 fF, ~1.85 % of C1 at tt: the unit, its share of the drawn wiring (~1.52 fF
*     a unit in every group, the groups' wiring evened in the layout) and of its switches
*     (~1.09 fF). The small unit keeps the fixed part of an LSB near that of C1 as a whole, so the
*     step moves little with the cap corner (1.80 to 1.91 % over tt, ss_cold, ff_hot); 31 LSBs
*     span ~57 % of C1, code 14 leaving ~-26 % below and ~+31 % above (cap corners +-16 % plus
*     3 sigma). A group joins c1t through a series nfet gated by trimk
*     (static: no charge per period); when off, its top plate is held at vss by a pull-down gated
*     by trimkb, so that it stores no charge to dump into vr when the code changes. An on group
*     also carries its series switch's channel and junction and its pull-down's junction and
*     overlap (~1.1 fF per 0.42 um of W with these junction areas), so both are binary
*     (W = 0.42 x 2^k): every LSB then carries the same share and the steps stay even (one L=0.5
*     switch a group put 2.9 fF on each group and made code 16 lower than code 15; a minimum
*     pull-down a group made the 15-to-16 step 0.66 of the others). Series L=0.15 keeps the
*     channel small; pull-down L=0.5 keeps its leak low while its group is on (Vds <= VR). In the
*     drawing, groups 1 to 4 have each switch as two parallel halves, which LVS merges.
XC1t0  c1g0 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t1a c1g1 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t1b c1g1 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t2a c1g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t2b c1g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t2c c1g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t2d c1g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t3a c1g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t3b c1g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t3c c1g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t3d c1g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t3e c1g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t3f c1g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t3g c1g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t3h c1g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4a c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4b c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4c c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4d c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4e c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4f c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4g c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4h c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4i c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4j c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4k c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4l c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4m c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4n c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4o c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
XC1t4p c1g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
* series switches (c1t to c1gk, gate trimk, W binary) and pull-downs (c1gk to vss, gate trimkb)
XST0 c1t  trim0  c1g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XST1 c1t  trim1  c1g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XST2 c1t  trim2  c1g2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XST3 c1t  trim3  c1g3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad={3.36*0.29} as={3.36*0.29} pd={2*(3.36+0.29)} ps={2*(3.36+0.29)}
XST4 c1t  trim4  c1g4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad={6.72*0.29} as={6.72*0.29} pd={2*(6.72+0.29)} ps={2*(6.72+0.29)}
XSG0 c1g0 trim0b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XSG1 c1g1 trim1b vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
XSG2 c1g2 trim2b vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad={1.68*0.29} as={1.68*0.29} pd={2*(1.68+0.29)} ps={2*(1.68+0.29)}
XSG3 c1g3 trim3b vss  vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=1 ad={3.36*0.29} as={3.36*0.29} pd={2*(3.36+0.29)} ps={2*(3.36+0.29)}
XSG4 c1g4 trim4b vss  vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=1 ad={6.72*0.29} as={6.72*0.29} pd={2*(6.72+0.29)} ps={2*(6.72+0.29)}
* trimkb: one static inverter a bit (L=0.5: leak only, no current while the code stands)
XIN0 trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIP0 trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIN1 trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIP1 trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIN2 trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIP2 trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIN3 trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIP3 trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIN4 trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XIP4 trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- S1 (phi1: C1 to vr) and S2 (phi2: C1 to vss): transmission gates of minimum devices. At
*     0 to 60 mV only the nfet half conducts (R ~ 20 kOhm, tau ~ 6 ns << 500 ns); minimum size keeps
*     the channel charge (~0.6 fC) small against C1 VR (~16 fC).
XS1n c1t phi1  vr  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XS1p c1t phi1b vr  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XS2n c1t phi2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XS2p c1t phi2b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- CA: 2.5 pF MIM (two 25 x 25 um units) holds vr: each transfer takes C1/(C1+CA) ~ 11 % of VR,
*     and the vr pole (1.2 MOhm x 2.5 pF) sits near 55 kHz.
XCAa vr vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCAb vr vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends ptat_core
