# Design notes

Each design failure met on the way: what failed, its cause, its fix. Runs named here are ad-hoc
decks unless a bench is named; bench figures are from `signoff sim signoff/ptat_bias.toml BENCH
--corner CORNER`.

## Loop topology

- **The amplifier driving vgp (the plan's topology) recovered from an overshoot in ~140 us.**
  With ptat_amp's output on vgp and Cc from vd2 into its cascode's source, a power-up overshoot
  drove vd2 to the supply; vd2 then came back only as fast as the tail could discharge Cc
  (5 nA / 0.5 pF = 10 mV/us), some 140 us for 1.4 V (ad-hoc loop deck, tt). Cause: vd2 is a
  gigaohm node between two integrators, so any compensation that keeps the zero below the
  crossover also slews it slowly. Fix: M4 is diode-connected (vgp is a 3 MOhm node) and ptat_amp
  drives the gate of an nfet (Mo) from vgp into vd2, a regulated cascode that holds vd2 = vn. The
  beta-multiplier loop is then the classic one with two diodes; the amplifier's local loop has
  one slow node (vcg). The amplifier's offset now moves M2's drain voltage, not VR. The ports of
  architecture.md are kept; ptat_core and ptat_startup gain vr (below).
- **The release of fast could not use an absolute current.** A long-channel reference from vdd
  varies about 2x over corners and supply against Iref's 0.8x..1.2x. Fix: a replica of M2 (five
  long nfet units, source at vr) against one such unit at vss; fast is held while VR is below
  (n/m) UT ln 5, about 77 % of the core's own target. A first sizing with units of other widths
  (W=2 against W=0.75, L=4) tripped at 51 % of VR at tt: narrow-width and DIBL terms do not scale
  with W/L. Same-geometry units trip at 80 % (tt), 79 % (ss_cold), 86 % (ff_hot) (blk_startup).
  ptat_startup needs vr for it, so ptat_core brings vr out as a port.

## Start-up

- **A 32-device kick stack delivered its current ~40 us late.** Cause: the inversion charge of a
  long pfet stack is supplied through its own channel (a distributed RC, transit ~ L^2/(mu Vov),
  ~20 us for L = 320 um). Fix: 16 devices (about 20 us), and the vgp pull-down from a separate
  8-device stack (about 5 us).
- **The vgp pull-down ran away and latched.** A pull-down of 2 x I1 (a copy of vn) held while VR
  was low pulled vgp to 0.05 V: M3 then carried 1.8 uA, Mo had no headroom, M2's drain fell to
  vr, M2 carried only 15 nA, VR stayed low and fast stayed high (ad-hoc loop deck, tt). Cause: the
  pull-down grew with the current it created. Fix: the pull-down is set by its own stack (not by
  the core), acts only while kick is high, and the kick ends when the mirror carries ~40 % of the
  kick current.
- **The core's own current cannot move vgp fast.** With only the kick-driven M2 current
  (~20 to 30 nA) vgp, loaded by the mirror gates and Cf through the bypass (~2 pF), fell at
  ~12 mV/us: 80 us for the ~1 V it must travel. Fix: the stack-set pull-down above (120 to 300 nA).
- **The stack-set pull-down drove the outputs to 340 nA at power-up.** Once vgp passed its
  target, M4 (a diode) supplied the whole pull-down current (3 x the stack's, up to 300 nA), and
  M5 copied it to the outputs until the kick detector, microseconds later, ended the kick (ad-hoc
  deck with bench phases, tt, 1.8 V: peak 337 nA; 171 nA at 1.62 V). Fix: a pair steers the
  pull-down against vref, the vgp at which M4 would carry a quarter of the stack current, so it
  stops near target: peak 122 nA at 1.8 V and 72 nA at 1.62 V in the same deck, settling time
  unchanged (102 and 110 us). A single-unit pull-down also cut the peak (190 nA) but slowed
  settling to 125 us at 1.62 V.
- **The kit's narrow pfets are strong.** A single pfet W=0.42 L=20 carries about what W=2 L=20
  does (reverse narrow-width effect), so two narrow pfets meant as an I3/10 copy drew 9.3 nA, and
  a stack of eight narrow pfets drifted from 1/4 to 1/20 of I3 between 1 nA and 170 nA. Fix: the
  copy uses M3's geometry (four W=2 L=20 in series, ratio 0.15 to 0.27 over that range).
- **A long copy stack lagged the transient.** With eight W=2 L=20 in series (L = 160 um) the
  copy answered ~8 us late, the kick held while the current overshot to ~170 nA (ad-hoc, tt,
  1.62 V). Fix: four in series.
- **A stand-alone zero-current detector pulled k only to a diode stack's level.** Two
  diode-connected pfets from vdd straight into k cannot lift it above vdd - 2 VSG. Fix: the
  stack is a reference branch, mirrored into k.

## Output stage (first cut by a helper, notes from its runs)

- Rf units of W=0.42 L=20 failed the operating point at ss (gmin and source stepping): the model
  sits at a bin edge. Fix: W=0.5.
- A 2 x 2 series-parallel M5 built from the core unit gave +5.7 %: BSIM4 stacks do not equal one
  longer device. Fix: M5 is one unit, as M3/M4.
- A cascode-bias pfet W=0.5 L=20 drew 16 nA, not 5 nA (narrow-width effect). Fix: three
  W=0.42 L=20 in series (~6 nA).
- Reading Rf from the vgp pin over AC came out 14 % low (Rf's gate capacitance is spread along the
  stack). Fix: rf_mohm sums the units' channel resistances at the operating point.
- Output devices of two W=4 L=20 units each made out0 take 82 us after power-up (vgn is charged
  only by M5's 20 nA). Fix: one W=4 unit per device, then L=10 (the gate load on vgn halves again).

## Clock generator (first cut by a helper, notes from its runs)

- The non-overlap gap stayed at 0.42 to 0.49 ns whatever the length of the NOR's long pull-up
  pfet, while that pfet sat at the supply end: its channel, charged while the series pfets were
  off, dumped into the output at once. Fix: the long pfet at the output end; the gap then grows
  with its length.
- The inverters after the deliberately slow NOR outputs drew 15 fC of crowbar a period each at
  ff_hot with L = 0.15. Fix: L = 0.3 (4 fC).
- Ad-hoc runs at ngspice's default reltol (1e-3) were 0.5 ns off in gap and ~4 % in current; the
  sign-off runs use reltol = 1e-4 (signoff/ptat_bias.toml), and so do the ad-hoc checks since.

## Benches

- **Steady-state benches from .ic railed the amplifier.** With vr, vn, vd2 and vgp held but not
  vcg, the operating point left the amplifier's output at a rail; at release Mo dumped vgp's
  charge into M2 and vr jumped to ~120 mV, and the settle-in no longer sufficed. Fix: vcg is in
  the .ic set (benches/inc/ic.spice).
- **The line bench's 100 us plateaus were too short** for the steadiness check (vr's period average
  moved 0.42 % between the last two 5-period windows at tt). Fix: 150 us plateaus.
- **The startup bench did not finish within the sign-off's 30 minutes.** 1.3 ms of two whole
  circuits at reltol 1e-4 (the configuration's) ran past `signoff sim`'s time-out at tt. A 50 ns
  step limit instead of 20 ns did not help (settle at tt: 103.9 us against 103.85 us, same run
  time: the clock edges set the steps). Fix: the startup deck sets reltol 1e-3 and minutes = 60;
  main at tt at 1e-3 gave Iref within 0.005 % of the 1e-4 run but a ripple of 0.016 % against
  0.39 %, so the startup bench judges no ripple (settle and main do). In CI the startup runs took
  9 to 11 minutes each.

## Layout (ptat_amp)

- **Magic's full DRC flagged capm.11 on the first draw of ptat_amp.** The metal-3 drop of vcg
  (via3 from Ccg's top plate) stood 0.8 um from the MIM's edge; unrelated metal 3 must keep
  1.34 um. Fix: Ccg moved 1 um away from the drop (layout/ptat_amp.tcl).
- **A second `make build/gds/ptat_amp.gds` failed to write the GDS.** The first run had saved
  ptat_amp.mag in build/gds, and `load ptat_amp` read it back with generator subcells that were
  never saved. Fix: the script deletes a stale ptat_amp.mag before `load` and saves no .mag.
