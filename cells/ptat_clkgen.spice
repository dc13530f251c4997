* ptat_clkgen: non-overlapping two-phase clock generator for the switched-capacitor resistor
*
* From clk it makes phi1 (high while clk is high) and phi2 (high while clk is low), with phi1b and
* phi2b their complements, so that S1 and S2 of the core are never on together: each phase starts
* only after the other has fallen through the opposite NOR gate, whose pull-up ends in a long pfet
* that sets the dead time. Structure, charge per period and runs: doc/cells.md (ptat_clkgen).
*
* Ports: vdd vss clk phi1 phi1b phi2 phi2b (clk through the chip clock's source impedance; each
*   phase drives one switch gate of the core and about 2 fF of wire).
* Budget: gap >= 1 ns at every corner; supply current <= 300 nA at tt, 1.8 V, 27 C, 1 MHz.
* Devices: nfet_01v8 and pfet_01v8 only, W = 0.42 everywhere; 22 devices.
.subckt ptat_clkgen vdd vss clk phi1 phi1b phi2 phi2b
* input stage: L = 0.5 limits the current while the 5 ns edge crosses both thresholds
XMi1p n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: crowbar limit
XMi1n n1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: crowbar limit
XMi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: n1 is already sharp
XMi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* NOR A: a0 = not(n1 or phi2), high while clk is high and phi2 has fallen
* the long pull-up pfet sits at the output end: at the supply end its channel charge, stored while
* the series pfets are off, would dump into a0 at once and the delay would be lost
XMa1 pa1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMa2 pa2 phi2 pa1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMa3 a0 vss pa2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dead time: slow a0 rise; gap 2.6 ns at ff_hot
XMa4 a0 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast end of phase 1
XMa5 a0 phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMa6p phi1b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.3: crowbar of the slow a0 edge
XMa6n phi1b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.3: crowbar of the slow a0 edge
XMa7p phi1 phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 5 fF load
XMa7n phi1 phi1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 5 fF load
* NOR B: b0 = not(n2 or phi1), high while clk is low and phi1 has fallen
XMb1 pb1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMb2 pb2 phi1 pb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMb3 b0 vss pb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dead time: slow b0 rise
XMb4 b0 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast end of phase 2
XMb5 b0 phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMb6p phi2b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.3: crowbar of the slow b0 edge
XMb6n phi2b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.3: crowbar of the slow b0 edge
XMb7p phi2 phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 5 fF load
XMb7n phi2 phi2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 5 fF load
* estimated wire loads, to be removed when the block is drawn
Cw_vdd vdd vss 2f
Cw_clk clk vss 2f
Cw_n1 n1 vss 1f
Cw_n2 n2 vss 1f
Cw_a0 a0 vss 1f
Cw_pa1 pa1 vss 1f
Cw_pa2 pa2 vss 1f
Cw_b0 b0 vss 1f
Cw_pb1 pb1 vss 1f
Cw_pb2 pb2 vss 1f
Cw_phi1 phi1 vss 1f
Cw_phi1b phi1b vss 1f
Cw_phi2 phi2 vss 1f
Cw_phi2b phi2b vss 1f
.ends ptat_clkgen
