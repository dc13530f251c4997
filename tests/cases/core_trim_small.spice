* A small netlist in the form of an extracted ptat_core, written for tests/test_trim.py: a base of
* 100 fF on c1t, five groups of 2^k x 5 fF behind switches gated by trim0..trim4 (group 3's switch
* written source first), CA of 2 pF on vr, and a parasitic 1 fF from c1t to vss.
.subckt ptat_core vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4
X0 c1t phi1 vr vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X1 c1t vss sky130_fd_pr__cap_mim_m3_1 l=5 w=10
X2 c1t trim0 a_1# vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 c1t trim1 a_2# vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X4 c1t trim2 a_3# vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X5 a_4# trim3 c1t vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
X6 c1t trim4 a_5# vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15
C0 a_1# vss 5f
C1 a_2# vss 10f
C2 a_3# vss 20f
C3 a_4# vss 40f
C4 a_5# vss 80f
X7 vr vss sky130_fd_pr__cap_mim_m3_1 l=20 w=50
Cw0 c1t vss 1e-15
.ends ptat_core
