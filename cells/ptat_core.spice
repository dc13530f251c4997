* ptat_core: weak-inversion beta-multiplier core whose resistor is the switched capacitor C1.
*
* M1 (one unit, diode, vn) and M2 (eight units, gate vn, source vr) run in weak inversion with
* their bulks at vss, so VR = (n/m) UT ln 8; the PMOS mirror M3/M4 (M4 the diode, vgp) forces
* equal currents, and ptat_amp's regulated cascode holds vd2 = vn. C1, switched at fclk between
* vr (phi1) and vss (phi2), is the resistor 1/(fclk C1): Iref = VR fclk C1. CA holds vr between
* transfers. Notes and runs: doc/cells.md (ptat_core).
*
* Ports: vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr (vr goes out to the start-up's VR sensor).
* Budget: 40 nA (two 20 nA legs) at tt.
.subckt ptat_core vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr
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
* --- M3/M4: PMOS mirror W=2 L=20 (gm/ID ~ 16 V^-1 at 20 nA, VSG ~ 1.0 V); WL 40 um^2 gives
*     sigma(Vth) 0.93 mV each; its ratio error enters Iref divided by ln 8. M4 is the diode: vgp
*     is a low-impedance node (1/gm ~ 3 MOhm), which keeps the loop to one slow node per branch.
XM3  vn  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XM4  vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* --- C1: four unit MIM caps (6.22 x 6.22 um, ~81 fF each at tt) in parallel, bottom plate at vss;
*     units so that a binary trim can follow. Sized so that VR fclk C1 = 20 nA with VR from the
*     core block bench at tt.
XC1a c1t vss sky130_fd_pr__cap_mim_m3_1 w=6.22 l=6.22
XC1b c1t vss sky130_fd_pr__cap_mim_m3_1 w=6.22 l=6.22
XC1c c1t vss sky130_fd_pr__cap_mim_m3_1 w=6.22 l=6.22
XC1d c1t vss sky130_fd_pr__cap_mim_m3_1 w=6.22 l=6.22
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
