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

M3 and M4 are two units each (pfet W=2 L=20), drawn along their width as D A B B A D (A = M3,
B = M4, D = a dummy with every terminal at vdd) in one n-well with an n+ ring: both devices share
one centroid, so a linear gradient across the stack cancels in their ratio. M4's threshold enters
Iref twice, through the M3/M4 ratio into VR (divided by ln 8) and as the gate voltage that M5
copies, so it was the core's largest mismatch term with one unit each; every copy of the unit
(M5: two units; the start-up's copy stack and its reference) is a whole count of it.

### Runs

blk_core measured VR/(UT ln 8) = 1.180 (tt), 1.189 (ss_cold), 1.170 (ff_hot); C1 is sized from
the tt figure. These are the figures of the blk_core table of `doc/blocks.md` (VR 63.5, 58.2 and
72.0 mV).

### C1 and its trim, as drawn (layout/ptat_core.tcl)

C1 is a base of four 5.01 um units (c1t) plus five binary groups c1g0..c1g4, each group switched
onto c1t by a series nfet (W = 0.42 x 2^k, L = 0.15) and held at vss by a pull-down (W = 0.42 x
2^k, L = 0.5) when off. The base keeps its 4 x 4 array (the middle four are C1, the ring of twelve
is dummies of the same size), right of the trim bank, with its left edge at x = 58.6 um; its c1t
channel runs down to S1/S2. The trim array sits between the M1/M2 column and the bank, drawn in
its own frame and turned a quarter clockwise: 6 x 10 units, the 31 trim units and one spare (D) on
a 4 x 8 core inside a ring of 28 dummies. Every unit, trim and dummy, is 1.16 x 1.16 um (design
review R16): the groups then scale alike at every cap corner, and the steps no longer move with
it. The array keeps to y <= 69.15 um and x >= 30 um. Placement, column 1..8 along the array, row
1..4 across it (row 4 next to the bank), and the channel (K1..K4) that each pair of facing columns
shares:

| row | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 4 | 0 | 1 | 4 | 4 | 4 | 4 | 3 | 3 |
| 3 | 2 | 1 | 4 | 4 | 4 | 4 | 3 | 3 |
| 2 | 2 | 2 | 4 | 4 | 4 | 4 | 3 | 3 |
| 1 | 2 | D | 4 | 4 | 4 | 4 | 3 | 3 |
| channel | K1 | K1 | K2 | K2 | K3 | K3 | K4 | K4 |

- Columns 2|3, 4|5 and 6|7 (and the dummy columns 0|1, 8|9) stand back to back on a shared
  bottom-contact strip (vss); each channel has no bottom plate under it and the same five metal-4
  lines: track a, vss shield, middle line, vss shield, track b. Every unit has the same jumper
  from its top contact to the track on its side. Group 4 holds K2 and K3 (centred on the array),
  group 3 K4; in K2 to K4 the three tracks are the group's and join where the channel leaves the
  array, K2's and K3's on a lane in the bank. In K1, group 0 (row 4) and group 1 (column 2, rows 3
  and 4) run on tracks a and b straight to the bank, and group 2's units jog onto the middle
  line; the shields there begin beyond the jogs, each tied to its column's strip by a metal-4
  finger between two rows, and also run from the vss bar to short of the jogs.
- The bank, right of the array: one zone of switches in a p+ ring at each channel's exit (zone K1:
  group 0's pair at the array's edge, group 2's and group 1's pairs below it; zone K23: group 4,
  fed from the lane; zone K4: group 3). c1t runs on a metal-3 trunk right of the zones (x = 48.9
  um) under a vss spine on metal 4, which the strips of the array's edges and of columns 6|7 feed;
  no group wire comes within 1 um of the trunk, and only static nets (trimk on metal 1, trimkb on
  metal 2) and c1t pass under the spine. Group 0 is one pull-down and one series nfet sharing
  c1g0's diffusion; groups 1 to 4 are each a double pair vss | PD | c1gk | ST | c1t | ST | c1gk |
  PD | vss of two halves (LVS merges them into the schematic's devices). The inverters stand in a
  strip right of the spine (nfets in a p+ ring, pfets in an n-well with an n+ ring), each at its
  group's height. Pins trim0..trim4 are on the inverters' gate contacts (metal 1).
- The wiring is evened group by group. A shielded metal-4 track carries about 0.22 fF a um, so
  what a group weighs beyond its units is mostly its length of track. Group 0 has the least that
  one unit can have (its track from row 4 to a pair at the array's edge); every other group is
  brought to 2^k times that with lines of its own: the start of its tracks and middle line, and
  metal-4 stubs from a track into the row gaps of its own column over the bottom plate (about
  0.1 fF a um). The settings stand in layout/ptat_core.tcl (VS, VM, SF1, SF2, TS2, STUB).
- Cell: 92.2 x 70.3 um, 6477.5 um^2 (ptat_core.area_um2, `signoff run signoff/ptat_core.toml`;
  6469 um^2 for the trim of units sized group by group).

Extracted wiring (`signoff extract signoff/ptat_core.toml ptat_core`, Magic capacitance only,
summed by a few lines of Python that are not kept): all wire capacitance on the net, of which the
part to c1t, and what counts in the group's weight (the wiring less twice its coupling to c1t,
which adds to C1 while the group is off), per unit.

| net | units | wiring | wiring a unit | to c1t | counted a unit | to other groups |
|---|---|---|---|---|---|---|
| c1t | 4 | 20.06 fF | | | | 2.61 fF (to the groups) |
| c1g0 | 1 | 1.70 fF | 1.70 fF | 0.090 fF | 1.524 fF | 0.060 fF |
| c1g1 | 2 | 3.50 fF | 1.75 fF | 0.233 fF | 1.515 fF | 0.106 fF |
| c1g2 | 4 | 6.84 fF | 1.71 fF | 0.380 fF | 1.521 fF | 0.121 fF |
| c1g3 | 8 | 13.38 fF | 1.67 fF | 0.663 fF | 1.507 fF | 0 |
| c1g4 | 16 | 26.72 fF | 1.67 fF | 1.240 fF | 1.515 fF | 0.044 fF |

- The largest couplings between groups are c1g1 to c1g2 (0.062 fF), c1g0 to c1g2 (0.060 fF) and
  c1g1 to c1g4 (0.044 fF), in the bank. A coupling between two groups counts only while one is on
  and the other off; with them the weights below fit all 32 codes within 0.11 fF (0.03 % of C1).

The block runs (`signoff sim signoff/ptat_bias.toml trim --corner CORNER --out build/runs/trim_CORNER`:
the whole circuit at code 14, then ptat_core alone at every code with vr held at that run's VR,
the charge per period in c1_codes.log, switches' channels, junctions and injection included; the
figures c1_step_max_pct, c1_step_min_pct, c1_range_low_pct and c1_range_high_pct are printed by
benches/trim.py, the group weights fitted to the 32 codes by a few lines of Python that are not
kept):

| corner | C1 at code 14 | largest step | smallest step | code 0 | code 31 | weight a unit, groups 0..4 |
|---|---|---|---|---|---|---|
| tt | 329.61 fF | 1.866 % (23 to 24) | 1.804 % (4 to 5) | -25.71 % | +31.15 % | 6.037, 6.036, 6.039, 6.047, 6.048 fF |
| ss_cold | 378.34 fF | 1.892 % (23 to 24) | 1.845 % (30 to 31) | -26.11 % | +31.65 % | 7.044, 7.042, 7.040, 7.050, 7.052 fF |
| ff_hot | 286.39 fF | 1.856 % (5 to 6) | 1.753 % (6 to 7) | -25.41 % | +30.79 % | 5.189, 5.196, 5.189, 5.191, 5.192 fF |

- Steps at tt, (Q[N+1] - Q[N]) / Q[14] in %:

| from code | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.851 | 1.844 | 1.850 | 1.837 | 1.804 | 1.844 | 1.815 | 1.840 |
| 8 | 1.851 | 1.846 | 1.851 | 1.818 | 1.815 | 1.844 | 1.814 | 1.857 |
| 16 | 1.851 | 1.819 | 1.851 | 1.845 | 1.814 | 1.818 | 1.815 | 1.866 |
| 24 | 1.850 | 1.817 | 1.849 | 1.843 | 1.812 | 1.816 | 1.812 | |

- Of an LSB at tt (6.04 fF), the unit is 3.43 fF, its wiring 1.52 fF and its switches' share
  about 1.09 fF. Since only the unit moves with the cap corner, and C1 as a whole carries a
  similar fixed part (c1t's 20 fF and the groups' wiring), the LSB stays between 1.81 % (ff_hot)
  and 1.86 % (ss_cold) of C1 at code 14.
- The same runs give Iref at code 14 of 20.011 nA at tt (trimmed error +0.05 %, code 14),
  21.015 nA at ss_cold (code 7, trimmed error +0.01 %) and 19.798 nA at ff_hot (code 23, trimmed
  error +0.95 %).
- Base units 5.01 um: main at tt on the extracted core gives iref_na = 20.011 (`signoff sim
  signoff/ptat_bias.toml main --corner tt`). The core bench (`signoff run
  signoff/ptat_core.toml`, row core_iref): +4.79 % tt, +20.75 % ss_cold, -9.58 % ff_hot; DRC and
  LVS clean; the planted fault (one M2 source on vss) caught by LVS.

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

## ptat_startup

The start-up's second design (the first, a kick detector with a kick stack, a steered pull-down,
a VR sensor and a clock-present flag, is described in doc/design-notes.md, Start-up). The reasons
for each device's size stand beside it in the cell (cells/ptat_startup.spice).

- **Nothing acts without clock edges.** Every current that the start-up moves is either a packet
  (a MIM charged to vdd on phi2 and dumped on phi1 through two series pfets) or a mirror of the
  clocked bias q, which is itself such a packet train into an nfet diode. The start state st that
  gates them can only be set by a packet (Cset into sq), and only while the zero-current detector
  s reads no current or a power-up is requested (req, below; only a rise of the supply lifts req).
  With the clock stopped at either level no packet moves, q decays, and s, whose only pull-up is
  its own clocked pump, can only fall; so a collapsing current in a long stop cannot set st (the race of the first design's flag against its detector, design review
  R22, R39, does not exist here).
- **Zero-current detector s.** A copy of M1 at half its current (W=4 L=4 on vn) pulls s down; a
  clocked pump of about 1 fF (the junctions between two pfet switches) pulls it up, about 1.6 nA,
  and a 12 fF MIM from s to vdd lifts it with the supply at power-up. Running, the copy (10 nA)
  outweighs the pump six times; at zero current the pump wins. Its zero-current state reads "no
  current" (design review R40).
- **The start state st.** A NOR latch: set by sq (the Cset packet, only while s or req is high),
  reset by rst = NOR(rb, s, req): the release comparator says vgp is up, s says current flows and
  no power-up request stands. An off nfet on sq holds it low between the clears of phi2 and in a
  stop. kick and fast are st, buffered.
- **Power-up request req and its count.** A power-down leaves charge on the slow nodes: vn keeps
  about 0.17 V, and vgp and vr are pushed about 0.17 V below vss as the supply falls (power_cycle,
  ff_hot, 65 us at 0 V). On the return s can read that charge as current, and r, whose threshold
  comes from q, reads vgp as up while q is still low; without req the start state ended within
  about 2 us of its set, or was never set (doc/design-notes.md, Start-up after a power-down). req,
  a node lifted with the supply by a 50 fF MIM to vdd, enables the set (sb = NOR(s, req)) and holds
  the reset on any supply ramp faster than its leak, whatever s and r read. It is cleared once the
  start state has run its count: packets from Cm (9 fF) into Ctm (100 fF) on each phi1 while st,
  tm cleared while st is low, and req cleared by an nfet when tm passes half the supply (two
  inverters), about 12 periods after st rises, by which time q is up and r reads vgp against its
  real threshold. Both are ratios of MIM caps and a count of clock periods, like q itself. While
  the core runs, a copy of M1 at 1/19 (gate vn) sinks about 1 nA from req, ten times what the rest
  of a slow ramp pushes through Creq, so a 1 ms ramp asks for one start and not a second one near
  its end; at the vn a power-down leaves it sinks under 2 % of a 10 us ramp's push (estimate). At DC
  (phases static, no packet) req sits at vss whatever st is, so an operating point's rst is
  NOR(rb, s) as before and the latch has the one operating point it had (a count fed into the
  reset directly let the loop bench's operating point land st midway, 0.47 V).
- **The forced state.** While st is high the clocked bias Iq (Cq, 26 fF, into the diode q) sets
  Ib = Iq/3 through a small pfet mirror (pd8). A flipped follower holds vr: M2r, two units of the
  core's M2 with gate vn, carries Ib from x to b; Msp (its current limited to 6 Ib) sources into b;
  b reaches vr through a switch while st. With vr = b, M2 has M2r's gate-source voltage and so
  mirrors 4 Ib: the core cannot sprint (design review R38, R47), whatever vn does, and vr follows vn
  down to the level of the forced current. 4 Ib is about Iref at 1.62 V (Iq = Cq vdd fclk, and
  vdd/VR is about 25 there), so the forced state sits near the running one; the share grows with
  the supply (about 1.2 Iref at 1.98 V).
- **The slow nodes brought up, each by a bounded clocked charge.** vn: a kick of packets from Ck
  (50 fF, 33 to 37 nA, 1.5 to 1.7 Iref) until the kick-stop comparator kq finds I1 above Ib (a quarter of the
  forced current); then M3 finishes it. vgp with Cf: the bypass of Rf has a pfet half (in
  ptat_output, gate fastb), so Cf follows vgp from a VSG of zero (design review R46); a pull-down of
  10 Iq (about 200 nA) until r2 finds M4's copy above 0.05 Iq, then 0.5 Iq until the release. vgn:
  packets from Cg (18 fF) until r2, while M5 still carries little, so out0 stays under its final
  value. vcn: packets from Cv (11 fF) while st (a high vcn only adds VDS to the sinks). The
  amplifier's tail gate vbn is switched from vn to q while st, so vcg is up before the core
  carries current (the amplifier was the last slow node once vn and vgp were fast).
- **Release.** r compares M4's copy (W=1 L=20 on vgp, no replica of M4, design review R25) with
  0.23 Iq: rb falls when vgp is near the forced level, and, with no request standing, st resets
  and every action stops at once:
  the follower's switch opens, q decays, the pulls and packets stop, vbn returns to vn, fast
  falls. The loop then settles from a state near its own (vr near VR, the current near Iref).
- **Running.** Only the copies on vn and vgp and the pump of s stay: 1.2 to 1.8 nA from the
  supply at the three corners (blk_startup, istart_na, doc/blocks.md).

## ptat_output

Since the start-up's second design: the bypass of Rf is a transmission gate (the nfet on fast and
a pfet on fastb, made by an inverter in the cell), so that it conducts from a VSG of zero and Cf
follows vgp from the start of a power-up; vgn and vcn are ports, for the start-up's packets
(doc/cells.md, ptat_startup). The rest of this section describes the block's first cut.

Moved here from the cell's header (cells/ptat_output.spice). The runs below were made by
the block's first cut, with M6 and the outputs at W=4 L=20 before they became L=10, and with
estimated wire loads: they no longer hold for the cell as it is; doc/blocks.md (blk_output,
`make blocks`) holds its current runs.

```
What it does
  vgp, the gate of the core's PMOS mirror (M3/M4: then one pfet_01v8 W=2 L=20 each, now two; 20 nA, VSG about
  1.0 V), carries a 1 MHz ripple of a few mV from the switched C1. Rf (a series stack of
  long-channel nfets, gates at vdd) and Cf (MIM, vgpf to vdd) low-pass it into vgpf. Rf's VGS is
  vdd - vgp = VSG of the mirror, so Rf tracks the mirror at every supply and corner. While fast is
  high an nfet bypasses Rf, so the loop powers up without waiting for tau_f.
  M5, a copy of the core's mirror unit on vgpf (now two units, as M4), feeds the diode M6; M6 and the four output
  devices run at the same VDS, set by cascodes whose gate vcn comes from a small bias branch, so
  out0..out3 each sink 20 nA from 0.4 V up to vdd.

Ports  vdd vss vgp fast out0 out1 out2 out3
  vgp   in   gate of the core's PMOS mirror (vdd-referred; loaded here only by Rf to vgpf)
  fast  in   0 or vdd; high bypasses Rf (power-up)
  outN  out  20 nA sinks (current into the pin), 0.4 V to vdd

Budget  about 30 nA from vdd, the 80 nA delivered excluded: M5 branch 20 nA, vcn bias about 6 nA.
  Ripple: tau_f = Rf*(Cf + gate loads on vgpf) in 3 to 15 us at every corner, so that 1 MHz on
  vgp drops by 20x or more at vgpf (and by a further ~10x at the outputs through the vgn pole).
  Mismatch (kit Pelgrom figures): M5 against an ideal copy of the mirror gate 1.45 % (0.93 mV,
  gm/ID 15.6 /V at tt), M6 and each output W=4 L=10 1.2 % (0.53 mV, 23 /V): an output against the
  core's gate about 2.2 % (sigma), output against output 1.7 %. M5 alone is near the 1.5 % aim,
  since it must be the core's unit; larger NMOS units would cut the rest but slow power-up (vgn
  is charged by M5's 20 nA alone; the gate area on vgn sets that lag: 82 us with two W=4 L=20
  units per device, 47 us with one, less again at L=10).

Supply steps: vgp and vgpf carry capacitance only to vdd (Cf, pfet gates, Rf's gates, and their
  wire loads, counted as routed over a vdd shield); vgn, vcn and the cascode nodes only to vss.
  Rf's channel has its depletion capacitance to the substrate, the one vss-referred load on the
  filter: a 100 mV step moves out0 by about 2.5 % for about tau_f (ad-hoc run, below).

Runs (schematic, estimated wire loads; figures as printed; these were made with M6 and the
outputs at W=4 L=20, before they became L=10 - doc/blocks.md holds the current blk_output runs):
  blk_output, signoff sim, corners tt / ss_cold / ff_hot:
    tauf_us 6.00 / 5.34 / 7.94, tauf_fast_us 0.031 / 0.031 / 0.037, rf_mohm 3.82 / 3.11 / 5.59,
    ripple_att 61.6 / 48.8 / 107.8, iout_dev_pct 0.24 / 0.03 / 0.46, icompl_pct 0.18 / 0.14 / 0.24,
    iblock_nA 26.2 / 28.1 / 25.1
  blk_output deck, ad hoc on the kit's model sections (not by signoff), crossings:
    ss 1.62 V 0 C cap low tauf_us 4.60; ff 1.62 V 70 C cap low 6.39, cap high 7.44;
    ff 1.62 V 0 C cap low 3.68 (ripple_att 28.8); ss 1.98 V 70 C cap high 11.60
  ad hoc, tt: 40-seed mismatch run with the emulated core's unit as a second draw: out sigma 2.47 %,
    out0 - out1 sigma 1.31 %; power-up with an ideal core (vdd 0 to 1.8 V in 10 us, fast high to
    30 us): out0 within 2 % at 47 / 48 / 46 us (tt / ss_cold / ff_hot settings); 100 mV supply
    steps, 100 ns edges (ideal core): out0 peaks +2.6 % / -2.5 % (tt), +2.8 % / -2.5 % (ss, 1.62 V)
```
