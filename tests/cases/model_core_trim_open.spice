* Garbled for tests/test_model.py: trim3 is a port but switches nothing onto C1.
.subckt ptat_core vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4
XM1  vn  vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XM2a vd2 vn vr  vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29}
+ pd={2*(8+0.29)} ps={2*(8+0.29)}
XC1a c1t vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ base unit
XC1b c1t vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCd  vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ a dummy unit: not C1
XC1t0  c1g0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1t1a c1g1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1t1b c1g1 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1t2a c1g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1t2b c1g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1t2c c1g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1t2d c1g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XC1t3  c1g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
XC1t4  vss c1g4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
XST0 c1t  trim0  c1g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XST1 c1g1 trim1  c1t  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XST2 c1t  trim2  c1g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XST4 c1t  trim4  c1g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XSG0 c1g0 trim0b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XS1n c1t phi1  vr  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1p c1t phi1b vr  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XS2n c1t phi2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS2p c1t phi2b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCAa vr vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCAb vr vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends ptat_core
