* The cells of a test (written for tests/test_model.py, in the form Magic's extraction takes)
* ptat_core, extracted by Magic
.subckt ptat_core vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr
X0 vss phi2b a_120_40# vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 a_120_40# phi1 vr vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 vd2 vn vr vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.22 w=6.22
X4 a_120_40# vss sky130_fd_pr__cap_mim_m3_1 l=6.22 w=6.22
X5 a_120_40# vss sky130_fd_pr__cap_mim_m3_1 l=6.22 w=6.22
X6 vr vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X7 a_120_40# phi1b vr vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 vss phi2 a_120_40# vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 vn vn vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
Cw0 a_120_40# phi1 3.2e-17
Cw1 a_120_40# vss 5e-15
Cw2 a_120_40# vr 3e-16
Cw3 vr vss 1.3e-13
Cw4 vd2 vr 9e-15
Cw5 vn vss 2.2e-14
.ends ptat_core
