* ptat_clkgen: non-overlapping two-phase clock generator for the switched-capacitor resistor
*
* Function: from clk (1 MHz, 0 to vdd, 5 ns edges, through 1 kOhm) it makes phi1 (high while clk is
* high) and phi2 (high while clk is low), with phi1b and phi2b their complements. S1 of the core
* (nfet gate phi1, pfet gate phi1b) and S2 (phi2, phi2b) must never be on together: each phase
* starts only after the other phase's last output (phi1 or phi2, which falls after its complement rises)
* has fallen through the opposite NOR gate.
*
* Ports: vdd vss clk phi1 phi1b phi2 phi2b
*   clk          input, from the chip's clock through its source impedance
*   phi1, phi2   each drives one nfet gate 0.84/0.15 (S1, S2) and about 2 fF of wire
*   phi1b, phi2b each drives one pfet gate 0.42/0.15 and about 2 fF of wire
*
* Structure:
*   clk -> INV1 (L = 0.5, limits the crowbar of the 5 ns input edge) -> n1 = clk inverted
*   n1  -> INV2 (minimum) -> n2 = clk buffered
*   NOR A (n1, phi2) -> a0 -> INV A6 -> phi1b -> INV A7 -> phi1
*   NOR B (n2, phi1) -> b0 -> INV B6 -> phi2b -> INV B7 -> phi2
*   The pull-up of each NOR ends in a long pfet (0.42/6, gate at vss) next to its output: a0 (b0)
*   rises only as fast as that device can charge it and its own channel, which is the dead time.
*   Its fall (end of a phase) goes through the minimum nfets and stays fast. The long device sits at
*   the output end on purpose: at the supply end its inverted channel, charged while the series
*   pfets are off, dumps into a0 at once and the delay is lost (an ad-hoc trial at tt gave gaps of
*   0.49, 0.43 and 0.42 ns for L = 6, 12 and 20 um there).
*   A6 and B6 are L = 0.3 because they take the slow a0/b0 edge: at ff, 1.98 V, 70 C their crowbar
*   was 15 fC a period each at L = 0.15 and 4 fC at L = 0.3.
*
* Budget: gap >= 1 ns at every corner (at vdd/2, phi1 falling to phi2 rising, complements and the
*   mixed pairs that decide S1/S2 conduction); supply current <= 300 nA at tt, 1.8 V, 27 C, 1 MHz.
*
* Supply charge itemised at tt, 1.8 V, 27 C, 1 MHz (fC per period = nA at 1 MHz). Estimated node
* capacitance: minimum gate about 0.3 fF (BSIM4 cgg at tt, 0.16 off to 0.42 on), junction about
* 0.25 fF per 0.42 um drain (ad 0.12 um2, pd 1.42 um), wire as the Cw lines below; load gates and
* 2 fF of route wire from the bench. "Sim" is each stage's own supply charge from an ad-hoc run with
* every stage's pfet and nfet sources on separate 0 V meters (reltol 1e-4, 0.1 ns max step);
* crowbar there is the overlap of each stage's supply and ground currents.
*
*   stage (node)         estimated C at the node                          est C  C*vdd*f  sim   of it crowbar
*   INV1 (n1)            4 gates 1.2, 2 junctions 0.5, wire 1             2.7 fF   4.9   7.7    0.2
*   INV2 (n2)            2 gates 0.6, 2 junctions 0.5, wire 1             2.1 fF   3.8   5.6    0.8
*   NOR A (a0,pa1,pa2)   a0: 2 gates (L 0.3) 1.2, 3 junctions 0.75, wire 1;
*                        pa1, pa2: 4 junctions 1.0, wire 2;
*                        long pfet channel 14.8 fF x about 0.5 of the swing   13.4 fF  24.0  24.9    0.7
*   INV A6 (phi1b)       load pfet 0.4, 2 gates 0.6, 2 junctions 0.5, wire 3  4.5 fF   8.1  10.0    1.7
*   INV A7 (phi1)        load nfet 0.6, 2 gates 0.6, 2 junctions 0.5, wire 3  4.7 fF   8.5  10.3    0.9
*   NOR B, INV B6, INV B7 as A                                            22.5 fF  40.6  45.5    3.7
*   total                                                                 49.9 fF  89.8 104.0    8.0
*   The simulated stage charge is 16 % above the estimate: Miller charge of the gate-drain
*   overlaps and the bias dependence of the gate capacitance are not in the estimate. The long
*   pfets' channels are about a quarter of the estimate: the price of the dead time.
*   Current in nA at 1 MHz equals fC per period. Sum of the stage meters 104.0 nA, bench supply
*   104.1 nA in the same run.
*
* Runs (benches/blk_clkgen.sp through signoff sim, reltol 1e-4):
*   tt      1.80 V  27 C: gap_ns 3.92 (gap1 4.15, gap2 4.13, complements 4.02 / 4.01, mixed S1/S2
*                          pairs 3.94 / 3.92), duty1 0.497, duty2 0.495, iavg_nA 105.9
*   ss_cold 1.62 V   0 C: gap_ns 6.78, duty1 0.494, duty2 0.492, iavg_nA 87.6
*   ff_hot  1.98 V  70 C: gap_ns 2.63, duty1 0.498, duty2 0.496, iavg_nA 143.4
* Crossings outside the three corners (same bench, signoff sim --at):
*   ff 1.62 V 70 C: gap_ns 4.35, iavg_nA 100.3      ss 1.98 V 70 C: gap_ns 3.69, iavg_nA 126.2
*   ss 1.62 V 70 C: gap_ns 6.39, iavg_nA 91.9       ff 1.98 V  0 C: gap_ns 2.55, iavg_nA 124.6
*   tt 1.62 V 27 C: gap_ns 5.46, iavg_nA 89.6
* Not run: sf/fs process, mismatch, clock frequencies other than 1 MHz, a stopped clock.
*
* Devices: nfet_01v8 and pfet_01v8 only, W = 0.42 everywhere; 22 devices.
.subckt ptat_clkgen vdd vss clk phi1 phi1b phi2 phi2b
* input stage: L = 0.5 limits the current while the 5 ns edge crosses both thresholds
XMi1p n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: crowbar limit
XMi1n n1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: crowbar limit
XMi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: n1 is already sharp
XMi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* NOR A: a0 = not(n1 or phi2), high while clk is high and phi2 has fallen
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
