# Cell notes

Hand-written notes on the cells in `cells/`: how each works, and the itemised tables and run
figures that used to stand in the cell files' headers. Each figure says where it came from, as the
cell file said; they were moved here unchanged and have not been rerun for this page. The cell
files keep their title, a sentence or two, their ports and budget, and the reasons for the sizes
beside the devices. The current block-bench figures are in `doc/blocks.md` (`make blocks`).

## ptat_clkgen

Non-overlapping two-phase clock generator for the switched-capacitor resistor. From clk (1 MHz,
0 to vdd, 5 ns edges, through 1 kOhm) it makes phi1 (high while clk is high) and phi2 (high while
clk is low), with phi1b and phi2b their complements. S1 of the core (nfet gate phi1, pfet gate
phi1b) and S2 (phi2, phi2b) must never be on together: each phase starts only after the other
phase's last output (phi1 or phi2, which falls after its complement rises) has fallen through the
opposite NOR gate.

Ports, as the cell file gave their loads: clk is the input, from the chip's clock through its
source impedance; phi1 and phi2 each drive one nfet gate 0.84/0.15 (S1, S2) and about 2 fF of
wire; phi1b and phi2b each drive one pfet gate 0.42/0.15 and about 2 fF of wire. (The bench
blk_clkgen loads the phases so; the nfets of S1 and S2 in `cells/ptat_core.spice` are 0.42/0.15.)

### Structure

```
clk -> INV1 (L = 0.5, limits the crowbar of the 5 ns input edge) -> n1 = clk inverted
n1  -> INV2 (minimum) -> n2 = clk buffered
NOR A (n1, phi2) -> a0 -> INV A6 -> phi1b -> INV A7 -> phi1
NOR B (n2, phi1) -> b0 -> INV B6 -> phi2b -> INV B7 -> phi2
```

The pull-up of each NOR ends in a long pfet (0.42/6, gate at vss) next to its output: a0 (b0)
rises only as fast as that device can charge it and its own channel, which is the dead time. Its
fall (end of a phase) goes through the minimum nfets and stays fast. The long device sits at the
output end on purpose: at the supply end its inverted channel, charged while the series pfets are
off, dumps into a0 at once and the delay is lost (an ad-hoc trial at tt gave gaps of 0.49, 0.43
and 0.42 ns for L = 6, 12 and 20 um there). A6 and B6 are L = 0.3 because they take the slow
a0/b0 edge: at ff, 1.98 V, 70 C their crowbar was 15 fC a period each at L = 0.15 and 4 fC at
L = 0.3.

Budget: gap >= 1 ns at every corner (at vdd/2, phi1 falling to phi2 rising, complements and the
mixed pairs that decide S1/S2 conduction); supply current <= 300 nA at tt, 1.8 V, 27 C, 1 MHz.

### Charge per period

Supply charge itemised at tt, 1.8 V, 27 C, 1 MHz (fC per period = nA at 1 MHz). Estimated node
capacitance: minimum gate about 0.3 fF (BSIM4 cgg at tt, 0.16 off to 0.42 on), junction about
0.25 fF per 0.42 um drain (ad 0.12 um2, pd 1.42 um), wire as the Cw lines of the cell; load gates
and 2 fF of route wire from the bench. "Sim" is each stage's own supply charge from an ad-hoc run
with every stage's pfet and nfet sources on separate 0 V meters (reltol 1e-4, 0.1 ns max step);
crowbar there is the overlap of each stage's supply and ground currents.

| stage (node) | estimated C at the node | est C (fF) | C vdd f (nA) | sim (nA) | of it crowbar (nA) |
|---|---|---|---|---|---|
| INV1 (n1) | 4 gates 1.2, 2 junctions 0.5, wire 1 | 2.7 | 4.9 | 7.7 | 0.2 |
| INV2 (n2) | 2 gates 0.6, 2 junctions 0.5, wire 1 | 2.1 | 3.8 | 5.6 | 0.8 |
| NOR A (a0, pa1, pa2) | a0: 2 gates (L 0.3) 1.2, 3 junctions 0.75, wire 1; pa1, pa2: 4 junctions 1.0, wire 2; long pfet channel 14.8 fF x about 0.5 of the swing | 13.4 | 24.0 | 24.9 | 0.7 |
| INV A6 (phi1b) | load pfet 0.4, 2 gates 0.6, 2 junctions 0.5, wire 3 | 4.5 | 8.1 | 10.0 | 1.7 |
| INV A7 (phi1) | load nfet 0.6, 2 gates 0.6, 2 junctions 0.5, wire 3 | 4.7 | 8.5 | 10.3 | 0.9 |
| NOR B, INV B6, INV B7 | as A | 22.5 | 40.6 | 45.5 | 3.7 |
| total | | 49.9 | 89.8 | 104.0 | 8.0 |

The simulated stage charge is 16 % above the estimate: Miller charge of the gate-drain overlaps
and the bias dependence of the gate capacitance are not in the estimate. The long pfets' channels
are about a quarter of the estimate: the price of the dead time. Current in nA at 1 MHz equals fC
per period. Sum of the stage meters 104.0 nA, bench supply 104.1 nA in the same run.

### Runs

benches/blk_clkgen.sp through `signoff sim`, reltol 1e-4:

| corner | vdd | temp | gap_ns | duty1 | duty2 | iavg_nA |
|---|---|---|---|---|---|---|
| tt | 1.80 V | 27 C | 3.92 (gap1 4.15, gap2 4.13, complements 4.02 / 4.01, mixed S1/S2 pairs 3.94 / 3.92) | 0.497 | 0.495 | 105.9 |
| ss_cold | 1.62 V | 0 C | 6.78 | 0.494 | 0.492 | 87.6 |
| ff_hot | 1.98 V | 70 C | 2.63 | 0.498 | 0.496 | 143.4 |

Crossings outside the three corners (same bench, `signoff sim --at`):

| process | vdd | temp | gap_ns | iavg_nA |
|---|---|---|---|---|
| ff | 1.62 V | 70 C | 4.35 | 100.3 |
| ss | 1.98 V | 70 C | 3.69 | 126.2 |
| ss | 1.62 V | 70 C | 6.39 | 91.9 |
| ff | 1.98 V | 0 C | 2.55 | 124.6 |
| tt | 1.62 V | 27 C | 5.46 | 89.6 |

Not run: sf/fs process, mismatch, clock frequencies other than 1 MHz, a stopped clock.

## ptat_core

Weak-inversion beta-multiplier core whose resistor is the switched capacitor C1. M1 (one unit,
diode, node vn) and M2 (eight units, gate vn, source vr, drain vd2) run in weak inversion with
their bulks at vss, so the threshold of M2 is raised by VR through the body factor m and
VR = (n/m) UT ln 8. The PMOS mirror M3/M4 forces equal currents: M4 is the diode (vgp), fed from
vd2 through the output device of ptat_amp, a regulated cascode that holds vd2 = vn so that M1 and
M2 see the same drain voltage at every supply. C1 is switched at fclk between vr (phi1) and vss
(phi2), so vr sees Req = 1/(fclk C1) and Iref = VR fclk C1 (plus what the switches inject). CA
holds vr between transfers.

### Runs

blk_core measured VR/(UT ln 8) = 1.180 (tt), 1.189 (ss_cold), 1.170 (ff_hot); C1 is sized from
the tt figure. These are the figures of the blk_core table of `doc/blocks.md` (VR 63.5, 58.2 and
72.0 mV).

## ptat_amp

Single-stage error amplifier that equalises the core's drains. A five-transistor OTA drives the
gate (vcg) of its output device Mo, an nfet from out (vgp, the core's PMOS diode M4) down to inp
(vd2, the drain of M2): a regulated cascode. The OTA compares inp with inn (vn, the drain of the
diode M1) and raises vcg while inn > inp, so Mo holds vd2 = vn, and M1 and M2 see the same drain
voltage at every supply.

The local loop (OTA, vcg, Mo as a source follower into vd2) has one slow node, vcg, with Ccg; the
source follower's pole at vd2 lies some ten times above the loop's crossover. The core's
beta-multiplier loop itself is the classic one, M1 and M4 both diodes, so no node of the main loop
has a gigaohm impedance. While fast is high (start-up) a second tail device triples the tail
current so that vcg rises within microseconds and Mo can pass the core's regenerating current into
vd2. The start-up holds fast only while VR is below about 77 % of its target, so the boost never
acts near the operating point.
