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

- **A stopped clock let the kick fire with no clock (design review R9).** With no switching vr
  charges, the current collapses about as 1/t, and once b·I3 fell under a·I1 plus the default the
  kick fired (1.30 ms and 2.55 ms after the stop at tt in the first circuit). Fix: the kick needs a
  clock-present flag (cp): Cs charged during phi2, shared with Cp during phi1, so only alternating
  phases pump it. Attempts on the way, each on case_clock_stop (3 ms stop) or blk_flag:
  - a leak of 32 long pfets with their gates at vss from cp to vss stopped leaking near |Vt| (cp
    stayed about 1 V, above the NAND's threshold): a pfet whose gate is at vss cannot pull its
    source below its threshold. An 8-pfet pull-up of a "clock absent" node instead was 10 to 50
    times too strong (the node crossed half the supply within one period at ff_hot).
  - the leak became a copy of the core's current (Mlk, I1/4), which collapses with the current;
    but then the pump switches' off-state leak (W=0.42 L=0.15 pfets, gate at vdd) raised cp again
    at ff_hot once the current had fallen to ~2 nA, and the kick fired 2.5 ms into the stop. Fix:
    pump switches L=1 and a minimum nfet held off (Mlf) on cp, whose leak outweighs theirs.
  - at ss_cold, after 3 ms, the collapsed current (60 pA) left the default too weak to raise k
    when the clock returned, and the circuit restarted only through fast, 203 us after the clock's
    return. Fix: Ckc from cp to k lifts k when the flag rises, as Ck does at power-up; at 12 fF k
    fell back before the kick stack delivered (still 203 us), at 5 x 5 um (~55 fF) the kick holds.
  case_clock_stop with the flag, drawn core extracted: kick at most 1.2e-8 V (tt), 1.2e-8 V
  (ss_cold), 1.8e-8 V (ff_hot) during the 3 ms stop; out0 never above its steady value before
  the stop; settled 84.3 / 84.3 / 92.9 us after the clock's return (doc/cases.md).
- **Faster VR-sensor units took their current from Iref.** Units of W=2 L=4 (four times the
  current of L=16) answered a slow vr sweep about three times faster, but Mr's current flows into
  vr and is taken from M2's share of VR·fclk·C1: Iref fell from 20.0 to 18.1 nA (main, tt). Fix:
  back to W=2 L=16 (0.8 nA); the sensor stays a slow comparator (below).
- **The VR sensor lags a moving vr by tens of microseconds (design review R12).** blk_flag sweeps
  vr at 0.1 mV/us up and down: fast falls at 56.5 mV going up and rises at 47.3 mV going down at
  tt (static trip 51.7 mV, blk_startup), 51.2 / 42.8 mV at ss_cold (46.7), 64.6 / 54.4 mV at
  ff_hot (59.3): a lag of about 45 us at the operating current, and of about 120 us at a sixth of
  it (63.8 / 39.5 mV at tt). Cause: the sensor's currents are ~1 nA into the mirror's gates
  (Mla/Mlb, now W=1 L=10 for matching). The dip to 45 mV that lasted some 20 us in the first
  circuit's late-clock case at ff_hot was shorter than that lag, so fast did not re-arm. The
  circuit is kept (faster units steal Iref, above; a smaller mirror loses the 4 sigma of R8);
  its description now says that fast re-arms only on dips that last longer than the lag.

## Start-up, second design (design review R21, R22, R37 to R40, R46 to R48)

Built on scratch decks (build/, not committed: power-up by a 10 us ramp to 1.62 V at tt with the
drawn core extracted, nodes traced every 4 us), then on the benches. Each item: what failed, its
cause, its fix.

- **An ideal pre-charge showed what must be brought up, and how well.** Every slow node switched to
  its final value through 1 kOhm from 10 to 20 us, the first start-up removed: out0 sat at its final
  value from 15 us. One node at a time left out: vcn (the cascode bias, fed by 6 nA) held out0 at
  zero until 35 us and then let vgn overshoot to 34 nA; vcg and vd2 (the amplifier) cost a dip
  to 13 nA and 45 us; vgn alone cost about 10 us; vr alone cost nothing once the rest was right.
  Errors of 5 mV in vr or 10 mV in vn, vgp or vgn at the release settled within 2 % in 20 to 35 us.
  So: vn, vgp with Cf, vgn, vcn and the amplifier's vcg, with vr held, to within about 10 mV.
- **A follower biased from the core's own current was too slow to hold vr.** A flipped follower
  whose bias was a copy of I1 makes b equal VR at any current, but at the currents of the first
  microseconds its gain node x moved at nA into 20 fF: vr stayed near 10 mV while the kick raised
  vn to 0.4 V, and the core sprinted (vr 2.1 VR). Fix: the follower's bias Ib comes from the
  clocked bias q, so it is there before the core carries current; with Ib fixed, holding vr at b
  makes M2 mirror M2r: M2 carries 4 Ib however high vn goes (the forced state).
- **The unlimited follower ran b to the supply.** When x fell, Msp sourced microamps into CA and b
  rose past vn; x recovered at Ib / Cx, 0.25 V/us, far slower than b rose (vr 0.94 V). Fix: Msp's
  current limited to 6 Ib by a pfet mirror in its source (b then slews at most about 12 mV/us);
  3 Ib was too little to carry C1's demand before the core ran, and x sat at the rail.
- **Replica and mirror nodes of M1's or M4's size charged as slowly as the core.** A pfet mirror of
  W=2 L=4 at 5 nA (pd8) took about 13 us to come up; the pull-down's tail of eight W=3 L=4 devices
  put 0.5 pF on q. Fix: the mirror W=1 L=2, the tail five W=1.5 L=1 (the tail's ratio need not be
  exact); a replica of M4 for the pull-down's target was dropped.
- **A steered pull-down does not stop where its reference says.** The pair that steered the
  pull-down against a replica of M4 leaves half its tail in vgp at the crossing, so with a tail
  large enough to move vgp and Cf (200 nA) vgp went 90 mV past the replica. Fix: two pulls,
  each ended by a comparator on one copy of M4 (W=1 L=20): 10 Iq until r2 (vgp about 30 mV above
  its forced level), 0.5 Iq until the release r; a larger final pull (2 Iq) passed through M3 into
  vn and overshot out0 to 1.9 x.
- **The kick overshot vn.** With the kick ended at half the forced current, its comparator's delay
  let vn reach 0.45 V (target 0.41 V), b followed vn up, and vr peaked at 1.16 VR. Fix: the kick
  ends at a quarter of the forced current (kq: I1 against Ib) and M3 completes vn; kq's node gets
  a 12 fF MIM to vdd so that it starts high, before Ib exists (at 5 fF it sat at 0.83 V at tt,
  1.8 V, near its inverter's threshold). A larger cap (20 fF) delayed kq's fall and cost 10 us.
- **The amplifier became the last slow node.** With vn and vgp up by 25 us, vcg still sat at
  0.15 V: the amplifier's tail is a copy of M1 (gate vn), which carries little until vn is up,
  and Ccg needs 0.1 pC. Fix: vbn, the tail's gate, is switched to q while st (10 nA, and 20 nA
  more with fast), back to vn at the release.
- **The start latch had two DC solutions in the operating-point decks.** With the phases static,
  sq (cleared only on phi2) floated to about 0.9 V and held stb low, so kick read high in the model's
  and the loop bench's operating points. Fix: an off nfet on sq (its leak outweighs the dump
  pfets', which also keeps sq low through a stop with the clock high), and a nodeset of st low in
  those decks.
- **The forced level follows the supply.** Iq = Cq vdd fclk while Iref = C1 VR fclk, so 4 Ib /
  Iref goes as vdd / VR: about 1.0 at 1.62 V, about 1.2 at 1.98 V. At 1.98 V the power-up
  overshoots (out0 1.3 x final at tt, 1.5 x at ff, 0 C, cap low, scratch decks) and then relaxes
  with the loop's tail. Not mended here: charging Cq to a VR-like level needs a bootstrap (vr is 0
  at power-up); the rows of the plan are at 1.62 V.
- **The release level was set by runs, not by ratios.** The copies on vgp (W=1 L=20) are narrow,
  so their share of M4's current is not their W/L's; r's and r2's thresholds (0.23 Iq and 0.05 Iq)
  were set from the traces at tt, 1.62 V so that vgp is released within about 10 mV above its final
  level. Held in the start state (reset disabled, scratch deck), the copy reaches 3.4 to 3.6
  times r's threshold at the three corners, so the release cannot be missed for want of margin.

- **The packet switches' pfet junctions put the supply's ripple on vgn.** With the last switch of
  the vn, vgn and vcn packets a pfet (bulk at vdd) and the amplifier's tail gate switched by a
  transmission gate, main's ripple at ff_hot rose from 1.26 % to 5.93 % (over the locked 5 %), and
  case_clock_late at ff_hot failed its own 5 % check (5.81 %): each pfet's drain junction to its
  n-well couples the clock generator's supply dips into vgn, vcn, vn and vbn, the path that design
  review R30 found through M5's drain. Fix: those switches are nfets gated by st (they pass the
  packets up to vdd less a threshold, above every target), and vbn returns to vn through an nfet
  alone: 1.18 % at ff_hot (main, signoff sim).
- **With nfet dump switches the kick's size had to be chosen again.** An nfet passes the whole
  packet down to vn where the pfet stopped near its threshold, so the kick grew by about 11 %, and
  the power-up moved: with Ck at 4.5 x 4.5 um vr peaked at 1.142 x final at ss_cold (over 1.1),
  at 4.2 x 4.2 um at 1.178 x (ss_cold) and tt slowed to 65.7 us; at 5 x 5 um (kept) 1.082 / 1.061 /
  1.065 x and 66.1 / 47.0 / 40.3 us (tt / ss_cold / ff_hot; settle at 1.62 V, signoff sim). A larger
  kick brings vn up before M3 adds the pull-down's current to it, so vn overshoots less and the
  follower lifts vr less. The settle time moves by tens of microseconds with such choices (tt read
  40.6 us at 4.5 x 4.5 um): the release lands on a different clock period.
- **The line row failed at ff_hot, and the cause was the bench's first plateau.** CI's run of
  commit 2f10cd9 failed the locked line row at ff_hot: 3.95 %/V (2.30 at tt, 1.99 at ss_cold)
  against 0.72 / 1.10 / 1.49 %/V with the first design. Runs of the line bench on scratch cells
  (the first start-up less one part at a time, no start-up at all, five changes to the second)
  read 0.45 to 3.99 %/V at ff_hot and pointed at no single part. Cause: the line bench starts from
  design values, and at 1.62 V the second start-up leaves them slowly (out0 falls to about 0.5 nA
  and comes back through a start), so at the first plateau's end, 150 us, out0 was still rising:
  1.76 % between its last two 20 us means at ff_hot and 0.47 % at tt (the data of CI's run of
  2f10cd9). The steady check (5 periods against 5, within 0.2 %) passes a drift of that size, and
  the figure took an unsettled I(1.62 V). The first design happened to leave the design values
  quickly, so the part-by-part runs compared plateaus that had settled by different amounts, not
  the core's supply dependence. Fix: the first plateau runs to 300 us, and each plateau's last
  20 us of out0 must lie within 0.05 % of the 20 us before (a twentieth of the 1.08 % that the
  limit allows between plateaus; tests/test_post.py, test_line_refuses_a_plateau_still_moving).
  With it the line reads 1.85 / 1.98 / 1.80 %/V (tt / ss_cold / ff_hot, signoff sim on this
  commit's circuit); at ff_hot the same deck read 1.83 %/V at reltol 1e-5 with a 10 ns step limit
  and 1.84 %/V with gear integration (ngspice on copies of the run's deck). For scale, the output stage alone (ptat_output under an ideal 20 nA into a
  copy of M4, DC sweep, scratch deck) moves 1.0 %/V at tt and at ff_hot: M5's VSD follows the
  supply while M4's is its VSG.
- **Iref at code 14 rose 5 % with the second design.** At tt, 1.8 V it is 21.07 nA (main, CI's
  run of e7334d5) against 20.04 nA with the first design, and code 14 is no longer the code for
  20 nA (about 11 now, trim sweep). Cause: C1 had been sized with the first design's VR sensor,
  which drew about 1 nA from vr (model, eps_m4 -4.7 %); the second draws nothing there once started
  (startup_into_vr_na -6e-5 nA at tt, eps_m4 +0.07 %). Not redrawn: the untrimmed 18 to 22 nA at tt
  holds, and the trim still lands every sample (`make trim-mc`: trimmed -1.60 to +0.85 % over 30
  samples at tt, ff_hot and ss_cold). The cost is trim range at the high end: ss_cold with cap high
  now reads +16.2 to +25.7 % untrimmed (codes 3 to 7), and code 0 covers up to +35 %, against
  +32.8 % for the mean plus 3 sigma of those samples. Shrinking C1's base instead would lift every
  LSB by the same 5 %, past the 2 % step limit at ss_cold (1.92 % now).
- **Over mismatch the release point spreads more than its plan.** `make startup-mc` (50 samples at tt
  and ff_hot, blk_startup at the corner's supply, before the power-up request; signoff/pending holds
  today's figures): vgp at the release sits 6.3 mV (tt) and 14.7 mV
  (ff_hot, 1.98 V) past its final level on average, sigma 8.5 mV at ff_hot, against the 14 mV that
  4 sigma should clear. 8 of the 100 samples pulsed the start state during the supply ramp, before
  the clock and the currents were up, and then started from zero current as the others did. Cause:
  the forced level and the release threshold both come through small devices (the bias mirror
  pd8, W=1 L=2, the largest term by the kit's Pelgrom figure), and at 1.98 V the forced level is
  itself high. Not mended here (signoff/pending, startup_release_mc): every power-up sample
  settles in at most 72.3 us (make powerup-mc: 20 samples at tt and at ss_cold, 1.62 V).

## Start-up after a power-down (power_cycle)

The IP's supplies are switched off between bursts, and every power-up bench started from the
operating point at 0 V. The bench benches/power_cycle.sp runs the circuit steadily, lets the supply
fall to 0 V in 1 us, holds it there for off_us and ramps it back to 1.62 V in 10 us with the clock
running; the row settle_power_cycle holds the settling at 65 us off to the locked 150 us. Scratch
decks below are copies of that bench's run deck (build/, not committed) with the start-up's
nodes saved.

- **A power-up after a power-down missed the settle row at ff_hot.** With the second design
  unchanged, out0 was within 2 % only 154.05 us after the ramp's start at ff_hot with 65 us off
  (signoff sim); over the thirteen off times of 2 to 100 us (scripts/record.py at the three
  corners, outside CI) 152.6 to 158.4 us for 60 to 75 us off, 65.7 to 146.8 us otherwise at
  ff_hot, 100.5 to 119.8 us at tt and 98.4 to 110.7 us at ss_cold, against 40 to 66 us from 0 V.
  Cause, from the saved nodes at ff_hot: the fall leaves vn at about 0.17 V and pushes vgp and vr
  to about -0.17 V, and the charge stays through the off time. On the return vgp lags the supply
  and vn rises to 0.3 V during the ramp; the zero-current detector s (a copy of M1 on vn) reads
  that as current, and the release comparator r, whose threshold is a copy of the clocked bias q,
  reads vgp as up while q is at 0.3 V of its 0.38 V. The start state was set about 7 us after
  the ramp's start and reset within about 2 us, before it had done anything (the start state's time after
  the ramp, start_state_us, 2.2 us at 65 us off), or never set at all at short off times (0 us at
  ff_hot for 2 to 20 us off). The loop then climbed back unaided from about 2 % of its current.
- **A least duration alone did not set the start state.** A count of clock periods (packets of
  9 fF into 100 fF while st) added to the reset held the start state for about 12 periods once set:
  87.5 us at ff_hot with 65 us off, but with 2 us and 20 us off the start state was still never set
  and the figures stayed at 120.9 and 138.5 us (scratch decks).
- **A request bled by a pfet switch never let go at tt.** A node lifted with the supply by a MIM to
  vdd, enabling the set and blocking the reset until a clocked switched capacitor bled it while st,
  gave 70.0 and 72.8 us at ff_hot with 2 and 65 us off, but its bleed passed through a pfet on
  phi1b, which stops near its threshold: at tt the node stalled at 0.63 to 0.77 V, above the reset
  NOR's nfet threshold, and the start state was never released (kick high to the run's end). Its
  first power-up at ff_hot also took 64.3 us instead of 42.9 us (scratch decks).
- **A count of periods in the reset left the latch without one operating point.** The request
  (cleared by the count) with the count itself holding the reset, rst = NOR(rb, s, not tm), gave
  85.8 and 88.2 us at ff_hot with 2 and 65 us off and 81.2 us at tt with 2 us off (scratch decks),
  but tm is 0 at DC (st low clears it), so rst no longer forced st low at an operating point: from
  the design values of benches/inc/ic.spice at 1.62 V ngspice landed st = stb = 0.65 V at tt and
  ff_hot. Holding the reset with hold = NOR(stb, tm) instead, and an off pfet keeping tm at st's
  level at DC, fixed those decks (st 1e-8 V), and power-up after 65 us off took 77.8 / 79.6 /
  85.7 us (tt / ss_cold / ff_hot, signoff sim); but the loop bench's operating point (phases static,
  a nodeset of st low) then landed st at 0.47 V with stb at 0.03 V and kick high, and the loop and
  model benches refused it at tt. A second dump pfet on sq, the request's own enable, had also
  lifted sq there to 0.79 V (0.50 V without it) through its junction.
- **Kept: the request holds the reset, the count clears the request.** rst = NOR(rb, s, req); req (a
  50 fF MIM to vdd) lets Cset set the start state on any supply ramp faster than its leak, through
  the one dump pfet as before, now gated by sb = NOR(s, req), and holds the reset whatever r and s
  read; tm (Cm 9 fF into Ctm 100 fF on each phi1 while st, cleared while st is low) clears req
  through two inverters when it passes half the supply, about 12 periods after st rises, by which
  time q is up. req sits at vss at DC whatever st is, so every operating point's rst is NOR(rb, s)
  as before: the loop bench's operating point is that of the circuit without the request (st
  6e-9 V, stb 1.80 V, sq 0.497 V in both), and the steady decks' has st 5e-9 V and rst at the
  supply (transients of 4 ns from the design values at 1.62 V, tt and ff_hot). A start set by s
  alone (a wake from sleep, a collapse) has no request and releases as before.
- **The request asked again near the end of a slow ramp.** With only the count to clear it, req was
  free again once the start state ended, and the rest of a 1 ms ramp lifted it through Creq
  (about 0.1 nA) past the set's threshold: at ff_hot the startup bench showed a second start state
  from 992.2 to 998.5 us, out0 dipping from 21.4 to 18.8 nA, and settled 49.65 us after the ramp's
  end against 6.7 us before (CI's run of commit 5830f5b). Fix: a copy of M1 at 1/19 (W=0.42 L=4,
  gate vn) sinks about 1 nA from req while the core runs; at the vn a power-down leaves (0.17 to
  0.3 V) it sinks under 2 % of a 10 us ramp's 10 nA through Creq (estimate from M1 at 0.3 V).
  One start state at ff_hot again (523.5 to 562.2 us), settled 6.65 us after the ramp's end
  (signoff sim).
- **The first power-up's figure at ff_hot read 49.85 us against 40.05 us before the M1-copy sink.**
  Cause: out0 enters the 2 % band at about 40 us and its overshoot then peaks at 1.020 times final,
  on the band's edge, so the fifth digit of that peak decides whether the band is left again. On
  copies of the deck of CI's run of commit 7ae1884 (ngspice with the run folder's .spiceinit) the
  peak reads 1.0200 / 1.0197 / 1.0198 / 1.0203 and the figure 49.85 / 40.05 / 40.05 / 50.7 us at
  the deck's 20 ns step, 10 ns, 5 ns and with gear: the peak has converged, the figure cannot.
  The peak read 1.02 in CI's run of commit 5830f5b too (settle_out0_peak); 50.7 us bounds the
  figure (limits 75 and 150 us). At tt it reads 66.85 / 64.6 / 66.6 / 66.35 us, out0 peaking at
  1.075 / 1.062 / 1.073 / 1.072; ss_cold 46.45 us at 20 and 10 ns; ff, 0 C, 1.98 V, cap low
  79.45 / 79.4 us.
- **Figures of the kept design:** the power cycle with 65 us off settles in 77.75 / 80.0 / 88.5 us
  (tt / ss_cold / ff_hot), the start state lasting 20.6 / 16.8 / 12.7 us; over 2 to 100 us off
  75.65 to 83.6 / 78.4 to 82.35 / 68.5 to 88.5 us (`make power-cycle`, doc/power_cycle.md), and
  45.55 to 95.3 us at ff_hot and ss_cold with typical and with the opposite cap corner
  (doc/power_cycle_crossings.md); at ff_hot with 65 us off the figure reads 87.1 us with a 10 ns
  step and 87.0 us with gear, against 88.5 us at the deck's 20 ns (ngspice, with the run folder's
  .spiceinit, on copies of the deck of CI's run of commit 7ae1884). The first power-up settles in
  66.85 / 46.45 / 49.85 us, out0 peaking at 1.075 / 1.005 / 1.020 and vr at 1.084 / 1.062 / 1.065
  times final (settle, CI's run of commit 7ae1884; 66.15 / 47.25 / 40.05 us in 5830f5b's, before
  the M1-copy sink), out0 at 1.63 x at ff, 0 C, 1.98 V, cap low (settle_ff_cold). At 1.98 V and
  0 C out0 peaks at 1.494 x final at tt (1.49 before the request) and vr at 1.135 x at ss, 0 C,
  cap high (1.11 before; no row holds vr's peak at 1.98 V) (settle, signoff sim).
  After a power-down vr peaks higher than from 0 V: 1.172 / 1.190 / 1.079 times final with 65 us
  off, up to 1.234 over the sweep and 1.255 at ss, 0 C, cap low (no row holds vr's peak after a
  power-down; settle_vr_peak's 1.1 is the plan's for a power-up from 0 V; its cause was not traced
  here). out0 itself rises without overshoot (at most 1.0001 times final). The count's two
  switches load phi1b and phi2b: iq at tt rose from 203.2 to 207.3 nA (main, CI's run of commit
  5830f5b against e7334d5), and main's ripple read 0.96 / 1.77 / 1.10 % against 1.59 / 1.93 /
  2.16 % (the same runs; a change that should not move it, so the figure is not taken as
  converged: design review R30, signoff/pending ripple_stretch).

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
  moved 0.42 % between the last two 5-period windows at tt). Fix: 150 us plateaus (later 300 us
  for the first, see Start-up, second design).
- **The startup bench did not finish within the sign-off's 30 minutes.** 1.3 ms of two whole
  circuits at reltol 1e-4 (the configuration's) ran past `signoff sim`'s time-out at tt. A 50 ns
  step limit instead of 20 ns did not help (settle at tt: 103.9 us against 103.85 us, same run
  time: the clock edges set the steps). Fix: the startup deck sets reltol 1e-3 and minutes = 60;
  main at tt at 1e-3 gave Iref within 0.005 % of the 1e-4 run but a ripple of 0.016 % against
  0.39 %, so the startup bench judges no ripple (settle and main do). In CI the startup runs took
  9 to 11 minutes each.

- **The mismatch bench was the largest share of CI's time.** 50 samples of 160 us of the whole
  circuit at reltol 1e-4 took about 100 s a sample. The row judges only Iref's period average, so
  the deck now runs at reltol 1e-3 for 110 us (100 us settle-in): on the same three fixed-seed
  samples at tt, with the drawn core extracted, Iref came out 18.552 to 19.836 nA against 18.554 to
  19.834 nA, sigma/mean 0.0336 against 0.0335, every sample passing the steadiness check, in
  30 s instead of 100 s (signoff sim with --samples 3, scratch configuration).

- **Under mismatch the settle deck's reference copy is another die.** make powerup-mc ran settle
  at 1.62 V over 20 samples at tt and ss_cold: every sample ended with kick and fast low and vr
  and out0 steady, but its Iref differed from the reference copy's by -11.6 to +12.2 % (sigma
  about 5.5 %, two dies' mismatch), so post.py failed 34 of the 40 samples on the 2 % comparison.
  The comparison is a state check for the nominal die only; the samples' figures are recorded
  with that reason (doc/mismatch_powerup.md), and no limit was changed.
- **The power-up decks compare each run with a steady run of the same session.** settle.sp and
  startup.sp run the power-up, then (alterparam at_steady = 1, reset) the same circuit on a fixed
  supply from design values for 170 us, as main, in the same ngspice session, so on the same die:
  the mismatch draws (delvto of six devices in all five blocks) printed in both runs of two
  fixed-seed samples at tt, 1.62 V, agreed to every digit, and differed between the samples. The
  design values are held at the steady run's operating point by current sources scaled by
  at_steady (benches/inc/ic_hold.spice), not by .ic: .ic holds for every run after reset, and
  with .if ngspice 45 keeps the kit's unused models, whose parameters the typical res/cap corner
  leaves undefined (the deck did not load). In the power-up run those currents are 0: at t = 0
  vr, vn, vd2, vcg, vgp and vgpf were under 1e-12 V, and at tt, 1.62 V the run gave the figures
  of the same run without the sources (settle_us 121.15 us, first_current_us 53.3 us,
  out0_peak_nA 120.46 nA, final 19.982 nA; ripple 1.33 % against 1.37 %). The steady run's Iref
  was 19.9842 nA against main's 19.9840 nA (+0.001 %); the startup deck's, at its reltol of 1e-3,
  20.059 nA against main's 20.043 nA at tt (+0.08 %). Over two mismatch samples at tt, 1.62 V
  (make powerup-mc with SAMPLES_FLAGS for two samples), each run ended -0.012 and -0.010 % from
  its own steady run. Run times (signoff sim at tt, this machine): settle at 1.62 V 3.5 min
  against 6.1 min with the reference copy, startup 2.9 min against 7.0 min.

## Mismatch: the split and the stretch (schematic, tt, 27 C)

Runs: `signoff sim signoff/ptat_bias.toml BENCH --corner tt --samples N` (seed k for sample k)
unless named otherwise; sigma/mean of Iref = out0 of the mc bench. These runs were made by a helper
in a worktree of commit 0fc650a: all five blocks as schematics (the core and amplifier without
wire loads, before they were extracted), the first circuit's start-up (before the clock-present
flag), and the mc deck at reltol 1e-4 for 160 us.

**The split.** The locked row's 0.0333 (mc, 50 samples) was split two ways.

- Whole circuit, one block's mismatch at a time (ad hoc, not by the project's config): scratch
  copies of the cells in build/ in which every kit device outside the chosen block carries
  mult=1e12 (the kit's models use mult only in the mismatch term, sigma/sqrt(l w mult)), run as mc
  with 20 samples. The draws stay in the same order, so sample k of each run holds the same numbers
  as sample k of the full run, and the per-sample parts add up to the full deviation within a
  sigma of 0.04 % of Iref.
- Block benches with 30 samples: blk_core (VR, and in a variant of the deck that was not
  committed, i2_nA, the M2 leg's current, and off_sens_pct_per_mv, below), blk_amp
  (offset_mv), blk_output (out0 against a bench diode standing in for M4), and blk_output with
  that bench diode's mismatch taken out (a scratch copy of the deck, output chain alone). The
  scratch scripts and decks (not committed) are mksplit.py, decomp.py, stats.py, cm.py and
  blk_output_ideal.sp under build/mm/ of the worktree that ran them.

| block | share of sigma(Iref)/Iref | run | samples |
|---|---|---|---|
| core (M1/M2, M3/M4, switches, C1, CA) | 2.13 % | mc, core alone | 20 |
| core: VR spread alone | 1.46 % (VR 1.45 %) | blk_core variant, i2_nA | 30 |
| output chain (M5 against vgp, M6, sinks) | 1.79 % | mc, output alone | 20 |
| output chain against an ideal gate | 2.03 % out0, 2.23 % pooled: sink 1.29 %, common 1.81 % | blk_output, bench diode ideal | 30 |
| output chain with the bench diode (as M4) | 2.73 % out0 | blk_output | 30 |
| amplifier | 0.03 % (mc, amp alone); 0.02 % from the block | mc, amp alone; blk_amp and blk_core | 20; 30 |
| start-up and clock generator | 0.03 % | mc, start-up and clkgen alone | 20 |
| all (same 20 samples; 50) | 3.19 %; 3.33 % | mc | 20; 50 |

- The amplifier's share from block figures: blk_amp gives sigma(offset_mv) = 3.08 mV (30 samples;
  much more than the 0.75 mV of the pair alone: the W=0.42 L=4 pfet load adds about 4.5 mV of
  Vth spread through its gm). the blk_core variant's off_sens_pct_per_mv (vd2 held 10 mV above vn
  by a source in the bench transconductor's input, the i2 change per mV) is 0.0061 %/mV at tt
  (mean of 30 samples 0.0063): 3.08 mV x 0.0063 %/mV = 0.02 % of Iref. The offset moves only M2's
  drain voltage (the regulated cascode), and with L=4 that barely moves VR.
- The core's share in the whole circuit (2.13 %) exceeds its VR spread (1.45 %) because M4's
  Vth enters twice with the same sign: through the M3/M4 ratio into VR (divided by ln 8) and as
  the reference that M5 copies (vgp). The core alone therefore holds the circuit at about 2.1 to
  2.3 %, and the output chain could be cut only to what is left under 2.67 %.
- Per output: sink-to-sink 1.29 %, the common part (M5 and M6) 1.81 % (from the four outputs'
  differences in blk_output, bench diode ideal).

**Attempts at the stretch (0.02666), ptat_output only.** Baseline figures from the same kind of
runs on the unchanged cells: mc 0.0333 (50), settle 109.8 us (settle, tt, 1.62 V, final ripple
0.33 %), main at tt: Iref 19.741 nA, iout -1.30 %, ripple 0.40 %, iq 171 nA; step at tt:
overshoot 5.29 %.

1. *M5 four units of M4's geometry in parallel (80 nA), M6 and its cascode four units each, sinks
   unchanged (W=4 L=10), Cf 22 x 22.* blk_output with an ideal gate, 30 samples: out0 1.41 %,
   pooled 1.67 % (sink 1.37 %, common 0.97 %). settle at tt 1.62 V: 125.05 us, and the run's
   final ripple 4.83 % (out0 wobbles with a period near 200 ns; likely the local loop of M6's
   diode, taken at its cascode's drain: with 80 nA into four units the vgn pole moves up towards
   the cascode node's; not analysed further). The same run at tt, 0 C, 1.62 V failed its post on
   a ripple of 6.02 %. Cause of the slower
   settle: M5's three extra gates (about 0.35 pF on vgpf, tau_f 6.0 to 7.9 us) load vgp through
   the bypass while fast is high and lengthen the filter's lag behind vr's decay. mc (50) not run:
   settle and ripple already ruled it out.
2. *As 1, and M6 eight and each sink two W=4 L=20 units (160 um^2 a sink), Cf 18 x 18.* blk_output
   ideal gate, 30 samples: 0.99 % out0, 1.09 % pooled (sink 0.60 %, common 0.91 %); tau_f 6.68 us,
   ripple_att 69.6, iblock 86.3 nA (blk_output, tt). **mc (50): 0.02456** (met the stretch; on
   samples 1 to 20 the output's part fell from 1.79 % to 0.76 %). settle at tt 1.62 V: 116.5 us
   (final ripple 1.48 %). main at tt: Iref 19.741 nA, iout -1.30 %, ripple 1.66 %, iq 230 nA.
   The larger vgn gate area (charged by 80 nA) makes out0 rise a few us later, and the tau_f of
   6.7 us trails vr's 8 us decay: 6.7 us later than the baseline.
3. *As 2, with Cf 16 x 16 (about 0.53 pF).* tau_f 6.16 us, ripple_att 63.3 (blk_output, tt).
   settle at tt 1.62 V: **111.75 us** (final ripple 1.06 %). main at tt: Iref 19.740 nA,
   iout -1.30 %, ripple 1.34 % (limit 5 %, stretch 2 %), iq 230 nA (limit 500). step at tt:
   overshoot 4.97 % (limit 10 %). mc: Cf moves no DC figure, so the mc samples repeat attempt 2's;
   the 50-sample run was stopped after 11 samples (time), each within 21 ppm of attempt 2's
   sample of the same seed: mc (50) taken as attempt 2's 0.02456, not rerun whole.

Not kept: attempt 3 met the stretch at tt and kept the settle margin there, but it tripled the
ripple at tt (1.34 % against 0.40 %, with a ringing of M6's diode loop that the large vgn load
damps but does not remove), raised iq by 59 nA (the M5 branch carries 80 nA), and was run at tt
only (not at ss_cold or ff_hot, the crossings, startup, line, stab, the clock cases, or settle over
mismatch samples). cells/ptat_output.spice stays as it was; the stretch row stays missed and
listed in signoff/pending with this best figure.

Stretch beyond this needs the core: its own share is 2.1 to 2.3 %, most of it M4 counted twice
(through the M3/M4 ratio and as M5's reference, about 1.5 x its 1.45 % per-unit figure at
gm/ID 15.6) and M1 against M2 (about 0.9 %). Proposed for when ptat_core may change: M3/M4 of
four W=2 L=20 units each (common centroid, each unit its own instance), which halves M4's double
term and M3's; M1 and M2 at twice the unit area would take the
VR term from about 0.9 % to 0.65 %. Four units a device at the same 20 nA means a 2 x 2
series-parallel group of the unit (M5's units would then be the same group): vgp's gate load
grows with it, so the kick's vgp pull-down would need its sizing checked again.

Run times (wall clock, this machine, other workers' runs alongside):

| run | cores | time |
|---|---|---|
| mc, 50 samples (baseline; attempt 2) | 2 | 1531 s; 1491 s |
| mc, attempt 3, stopped after 11 of 50 samples | 3 | about 7 min (with another worker's 5-core run alongside) |
| mc, 3 samples | 3 | 66 s |
| mc, 20 samples, one block's mismatch (output; core; amp; start-up) | 1; 2; 1; 1 | 1097; 554; 995; 1023 s |
| blk_core, 30 samples (two transients a sample) | 1 | 99 s |
| blk_amp, 30 samples | 1 | 14 s |
| blk_output, 30 samples (baseline; attempt 1) | 1 | 243 s; 289 s |
| settle at tt 1.62 V (baseline; attempt 2; attempt 3) | 1 | 333; 404; 365 s |
| settle at tt 1.62 V with the project's rows (also runs tt, 0 C, 1.62 V: attempt 1) | 1 | 685 s |
| main at tt (baseline; attempt 2; attempt 3) | 1 | 63; 70; 58 s |
| step at tt (attempt 3; baseline) | 1 | 150 s; 131 s |

One mc sample is about a minute of one core either way, so the output cell's changes do not move
the CI time of the mismatch row.

## Layout (ptat_amp)

- **Magic's full DRC flagged capm.11 on the first draw of ptat_amp.** The metal-3 drop of vcg
  (via3 from Ccg's top plate) stood 0.8 um from the MIM's edge; unrelated metal 3 must keep
  1.34 um. Fix: Ccg moved 1 um away from the drop (layout/ptat_amp.tcl).
- **A second `make build/gds/ptat_amp.gds` failed to write the GDS.** The first run had saved
  ptat_amp.mag in build/gds, and `load ptat_amp` read it back with generator subcells that were
  never saved. Fix: the script deletes a stale ptat_amp.mag before `load` and saves no .mag.

## Layout (ptat_core)

- **C1's top plate extracted at 21 fF (6.5 % of C1) on the first draw.** Magic counts the metal-4
  contact over each MIM unit as metal 4 to metal 3 coupling, 3.9 fF a 6.22 um unit at the
  generator's default contact cover. Fix: the units take the minimum top contact (`ccov`), and
  their top plates face one channel with no bottom plate under it, down which c1t runs to the
  switches: c1t now extracts at 6.98 fF (2.2 % of C1; about 4.1 fF of it the contacts' count,
  2.9 fF the route), against the plan's 1 %. It stays in the extracted netlist that every row
  simulates; the C1 trim absorbs it with the cap corners. Widening the channel bought 0.07 fF.
- **Extraction raised the core's current by about 2 %.** core bench at tt: +3.32 % on the
  schematic, +5.66 % extracted (signoff sim signoff/ptat_core.toml core); main at tt: Iref
  20.19 nA extracted against 19.99 nA on the schematic with wire loads (CI run of 2ecff21).

## Trim of C1

- **A group's switch made the code non-monotonic.** First cut: one series nfet W=0.42 L=0.5 and
  one pull-down a group, units 1.5 um. trim_step at tt on the schematic (`signoff sim
  signoff/ptat_bias.toml trim_step --corner tt --schematic --at trim_case=1,2,3`) gave 20.23 nA at
  code 15 and 20.05 nA at code 16, and code 14 to 15 moved Iref by 2.6 % against the 1.9 % of the
  unit cap. Cause: an on switch puts its channel (W L Cox, about 1.9 fF at L=0.5) and junctions on
  its group, about 2.9 fF a group whatever the group's weight, so code 15 (four groups on) carried
  three such shares more than code 16. Fix: series switches W = 0.42 x 2^k at L=0.15, so that the
  share is the same for every LSB.
- **The pull-downs still made the major carry short.** With binary series switches and one minimum
  pull-down a group, the C1 block run of benches/trim.py (code by code, tt, schematic) gave steps of
  1.69 % for 0 to 1 and 1.14 % for 15 to 16: each pull-down's junction and overlap (about 0.46 fF)
  rides on its group when the group is on. Fix: pull-downs binary too (W = 0.42 x 2^k, L=0.5).
  Steps then 1.84 to 1.92 % of C1 at code 14 over the 32 codes.
- **The range was short.** With units of 1.3 um the same run gave C1 at code 0 and 31 of -21.9 %
  and +26.4 % of code 14: the switches' share and S1/S2's junctions enlarge the fixed part. Fix:
  units of 1.44 um (5.2 fF, about 6.4 fF with the switches' share) and a base of 5.26 um units:
  -26.5 % and +32.1 % (same run). The LSB stays under 2 %.
- **The code by calculation from the drawn caps alone picked the wrong neighbour.** Reading C1(code)
  from the netlist's MIM caps missed the switches' share (12 % of an LSB), so from 20.14 nA at code 14
  the calculation chose 13 (19.82 nA, -0.90 %) where 14 was nearer (+0.68 %). Fix: C1 at each code
  is measured at the corner by a block run of ptat_core (charge per period from vr held at VR); the
  rerun at tt chose code 13 from 20.38 nA and confirmed 19.99 nA (-0.07 %).
- **trim_step at reltol 1e-3.** At the configuration's 1e-4 a 320 us trim_step run took about
  240 s; at 1e-3 (as mc.sp) 43 s, with the same figures within 0.3 us of settling and 0.01 % of
  current (tt, schematic, cases 1 to 3: 57.85 against 57.7 us, 72.35 against 72.1 us, 20.778 against
  20.776 nA before the step).

## Model

- **The model's noise run aborted on its first try.** ngspice's .noise named Vdd as its input
  source, which has no AC value ("doAnalyses: ac input not found"). Fix: the noise deck has its
  own 0 V source with ac 1 into 1 kOhm as the input; only the output noise is used.
- **The suggested cause of Iref sitting about 5 % under <vr> fclk C1 did not hold.** The
  sawtooth of vr puts the sampled voltage only 0.2 % under vr's period average, and M2's
  exponential moves the loop's DC value another 0.13 % (model, tt). The 4.5 % is the loop's
  output gain out0/I = 0.955 (block 3): the start-up's VR sensor sources 0.98 nA into vr, 4.8 % of
  what C1 removes (one operating-point run of the block-3 deck, tt, schematic). The model carries
  it as g; model and whole circuit agree within 0.41 % (doc/model.md).
- **The ripple estimate is a hundred times under main's ripple figure.** The sawtooth through M2,
  vgp, Rf Cf and vgn leaves 0.001 to 0.003 % at out0 (model, three corners); main measures 0.28 to
  0.45 %. Cause: main's figure is the instantaneous i(vm0); half of it is the trapezoidal method's
  step-to-step alternation (ff_hot: 0.18 % with method=gear against 0.34 %), the rest lies within
  40 ns of the clock edges. Not changed: the ripple rows are met either way; doc/model.md says
  what the estimate covers.

- **The LSB of the C1 trim came out at 2.13 % of C1 at code 14, against at most 2 %.** Group 0
  carries 1.30 fF on its 5.64 fF unit (`signoff extract signoff/ptat_core.toml ptat_core`, summed by a
  script of that pass that is not kept): 0.92 fF of wiring, of which about 0.24 fF is the unit's own top
  contact (metal 4 over the MIM layer, as Magic counts it) and the rest its jumper, the via stack
  and its coupling to the next track and to c1t, plus 0.38 fF of junctions. C1 at code 14 is held
  near 327 fF by the 20 nA target, so only that 1.30 fF can move. The switch pair already sits
  beside the unit in the middle channel (a pair outside the array adds about 3 um of route). Not
  fixed in the layout: the step actually taken from code 14 to 15 is 1.95 %, and the range,
  +30.1 % at code 31, leaves no room to shrink all units (17 units must give 30 %, about 5.6 fF
  each; 2 % with group 0's 1.30 fF allows about 5.2 fF). A schematic fix, computed from this
  extraction only (not drawn or simulated): group 0's unit at 1.42 um (LSB about 1.96 %) and the
  other units at 1.51 um (about +30.3 % at code 31), the base retuned.
- **The first draw with the trim missed DRC and LVS in four places**, all in the new wiring: the
  vdd riser stopped 0.16 um short of its tap on the bank's n+ ring (LVS: the bank's and S1/S2's
  pfets on a well of their own); two ring taps 0.3 um apart (mcon.2, met1.2); via pads of metal 3
  under 0.24 um^2 (met3.6); the trim array's last bottom-plate strip 0.32 um from the wide metal 4
  of CA's top plate and the vr bus (met4.5a/b, 0.4 um). Fix: the riser reaches the tap, group 0's
  ring joins the bank at group 2's pull-down tap, the pads are 0.72 um long, the trim array moved
  up 0.1 um.
- **With the first guess of the base (four 5.3 um units) the drawn core gave Iref 22.01 nA** (main
  at tt): the drawn wiring put C1 at code 14 at 359 fF against 320 fF of MIM, c1t carrying 16.8 fF
  of wiring and 2.1 fF of nfet junctions (S1/S2's and the five series nfets'), groups 1 to 3 the
  rest. Fix: base units 4.92 um, 20.015 nA.

## Layout (ptat_core): the trim redrawn for binary switches

- **The first draw's wiring made the trim steps uneven.** Its extraction gave 0.92, 6.95, 6.61,
  15.82 and 17.06 fF of wiring on groups 0 to 4 (units of 5.64 fF): group 1 carried 3.5 fF a
  unit, so the step from code 1 to 2 was far over 2 %; and c1g1 coupled to c1g2 by 3.4 fF, c1g3
  to c1g4 by 6.1 fF. Cause: groups 3 and 4 shared channels, groups 1 and 2 the middle one, and
  their metal-3 buses ran side by side over the bank's devices; a coupling between two groups
  counts only while one is on and the other off. Fix (layout/ptat_core.tcl): one group a
  channel, vss shields between the middle channel's three tracks, groups 4 and 3 on two lanes
  with a vss shield between, the switches in zones inside the lanes, only static nets and c1t
  crossing a lane. Largest coupling between groups now 0.061 fF.
- **Equal units on the redrawn wiring gave steps from -0.96 % to 2.68 %.** First block run of the
  redraw (`signoff sim signoff/ptat_bias.toml trim --corner tt`, all units 1.30 um, base 5.26 um):
  the groups weighed 1.92, 1.82, 1.72, 1.89 and 1.67 % of C1 an LSB. Cause: their wiring a unit
  differs (1.8, 1.4, 1.0, 1.65, 0.86 fF; group 0's one unit has its track and drop to zone M alone,
  group 3's halves join on the outer lane). Fix: units sized group by group from the weights fitted
  to the 32 codes, two passes: steps 1.88 to 1.93 %, range -26.65 % / +32.35 %.
- **The schematic's base (5.26 um) gave 21.71 nA at code 14** on the redrawn core (C1 356.9 fF
  in the block run, c1t carrying 18.8 fF of wiring). Fix: base units 4.98 um, main at tt
  19.959 nA.
- **The first DRC of the redraw failed poly.2 at every switch pair.** Where a pull-down and a
  series nfet share c1gk's diffusion, the series gate's contact (0.33 um wide on an L=0.15 gate)
  stood 0.20 um from the pull-down's poly end. Fix: the series nfets' gate contacts 0.23 um
  further out (the generator's gate_to_polycont 0.505).
- **via3.1_b at back-to-back units of different sides.** The generator gives a unit's bottom
  contact three via3 cuts up to l = 1.38 um and four from 1.40 um; a 1.44 um dummy beside a 1.30 um
  unit put two offset sets of cuts on one strip. Fix: dummies of 1.30 um, every l under 1.4 um.
- **via2.4a on the first via stacks**: metal-2 pads of 0.32 um enclose via2 by 0.06 um, and
  0.085 um is needed on one side. Fix: pads 0.5 um long along one side.
- **met4.2 in the middle channel**: group 0's track stood 0.135 um from a dummy's top contact, the
  channel's lines having been placed for units centred on their column, not kept at their far
  end. Fix: the lines re-spaced for the far-end placement.
- **A 5 nm resize moved a group by 10 nm or not at all.** Magic extracts MIM sides to 10 nm:
  units drawn at 1.175, 1.255 and 1.355 um came out at 1.18, 1.26 and 1.36 in the extracted
  netlist (LVS passes within its 1 %), so the block run saw other sizes than the drawing. Fix:
  unit sides on a 10 nm grid.
- **trim_step prints kick_max_v and fast_max_v twice.** benches/post.py trim_step first checks the
  state before the step with the same steady-state check as main, which prints kick_max_v and
  fast_max_v over the 20 periods before the step, then prints them again over the run after the
  step. The sign-off takes both values under the row (six values a corner in the CI run of
  b733cef, all under 1e-4 V), so the rows trim_step_kick and trim_step_fast judge the windows
  before and after the step alike. Fix (with the steady run below): the steady-state checks
  print theirs as before_kick_max_v, dest_kick_max_v and so on, which no row reads; kick_max_v
  and fast_max_v are the run after the step alone.

## Trim steps while running

- **The trim_step rows could not tell a working step from a dead one.** settle_us is judged
  against the stepped run's own end, so an output that never followed the code settled at once;
  and the one-LSB step (15 to 16, 1.94 % at tt) lies inside that 2 % band, so trim_step_lsb read
  one period, 1 us (CI run of b733cef), and could not fail. Fix: benches/trim_step.sp runs the
  whole circuit again in the same session, from design values at the destination code for
  170 us as main (at_dest = 1 by alterparam, then reset); post.py trim_step checks that run's
  steady state as main does and prints end_vs_dest_pct (the stepped run's last 20 us against
  it) and settle_fine_us (to a tenth of the step around it; a step under 0.5 % raises). Rows:
  trim_step_end (within 0.5 %, three cases), trim_step_lsb on settle_fine_us (at most 150 us),
  trim_step_lsb_size (step_pct at least 0.9 %), the LSB case at every corner. Figures
  (`signoff sim signoff/ptat_bias.toml trim_step --corner C --at trim_case=N`, core and
  amplifier extracted):

  | corner, case | end_vs_dest_pct | step_pct | settle_fine_us | settle_us |
  |---|---|---|---|---|
  | tt, 1 (15 to 16) | -0.0004 | 1.94 | 43.4 | 1 |
  | tt, 2 (0 to 31) | -0.0004 | 82.49 | 46.9 | 58.2 |
  | tt, 3 (31 to 0) | +0.0077 | -45.21 | 46.1 | 72.4 |
  | ss_cold, 1 | +0.0053 | 2.52 | 21.5 | 5.65 |
  | ff_hot, 1 | -0.0164 | 1.21 | 57.1 | 1 |

  The second run adds about half to a run's time: 78 to 93 s a run (wall, extraction included,
  two runs at a time on a shared machine), where the stepped part took about 60 s. That the
  second run is the same die under mismatch was checked with a scratch configuration (a row of
  2 samples on end_vs_dest_pct, tt, case 1): Iref before the step 20.79 and 20.84 nA against
  20.36 nA nominal, end_vs_dest_pct +0.0003 and +0.0005 % (two dies differ by about 4 % rms:
  mc's sigma/mean of 2.84 % times the root of 2).
- **The one-LSB step at the major carry moves with the cap corner.** 15 to 16 (every bit
  switching) moves out0 by 1.94 % at tt, 2.52 % at ss_cold (cap high) and 1.21 % at ff_hot (cap
  low) (trim_step, case 1, table above), where the tt sweep's steps are 1.91 to 1.98 %. Likely
  cause, not checked by a run: the group units were sized at tt to balance each group's wiring and switch
  share (Layout (ptat_core), the trim redrawn), and those shares do not follow the MIM corner.
  Not changed here (no cell was touched); trim_step_lsb_size (at least 0.9 %) passes at every
  corner, and trim_err judges the trim's result at each corner.

## Drawn core, second pass: the PMOS mirror in common centroid

Runs: `signoff sim signoff/ptat_bias.toml BENCH --corner CORNER` on the circuit with ptat_core and
ptat_amp drawn and extracted, the C1 trim as drawn before its one-unit redraw, unless named
otherwise. Baseline: CI's run of commit b733cef (README then).

- **One unit a device was neither a common centroid nor small enough for the stretch row.** The
  mirror was drawn dummy / M3 / M4 / dummy, so a gradient across the pair entered Iref whole, and
  M4's threshold (0.93 mV sigma for W=2 L=20) entered twice, through the M3/M4 ratio and as the
  gate voltage that M5 copies: the largest term of the core's share of sigma(Iref) (Mismatch,
  above). Attempt 1 at the core (the fourth at the stretch row, after three on ptat_output alone):
  M3 and M4 two units each, drawn D A B B A D in one n-well (layout/ptat_core.tcl; DRC and LVS
  clean at the first try, `signoff run signoff/ptat_core.toml`), M5 two units, the start-up's
  copies kept as whole counts of the unit. **mc (50 samples, tt): sigma/mean 0.02636** against
  0.0284 (stretch 0.02666: met, by 1.1 %); Iref 18.95 to 21.14 nA, 9.5 minutes on 2 cores.
  What else moved, new against b733cef: settle at 1.62 V 121.25 / 125.0 / 121.45 us (tt /
  ss_cold / ff_hot) against 111.0 / 111.2 / 108.8, out0's power-up peak 120.4 / 84.6 / 131.0 nA;
  ripple 1.78 / 2.19 / 1.76 % against 0.28 / 0.42 / 0.23 (main); iq 192.7 nA at tt against
  197.5; iref_tt 19.99 nA; overshoot 5.18 / 5.83 / 4.62 % against 5.34 / 6.04 / 4.83 (step);
  line 1.47 %/V at ss_cold against 1.21 (line). Every locked row run holds; the ripple's stretch
  (2 %) is missed at ss_cold (below). Kept, since the specification asks for the mirror in common
  centroid. **With the trim's one-unit redraw merged, the same mc gave 0.0304** (CI run of commit
  4e5ced8, seed 1: missed) and 0.0261 with another draw (`signoff sim ... mc --corner tt --seed
  2`, 50 samples, 2.9 minutes on 6 cores): 0.0284 over those 100 samples, no clear gain on one unit
  a device (0.0284 in CI's run of b733cef). Cause: each change of a netlist reorders the mismatch
  draws, so every run is another set of dies, and the sigma of 50 samples carries about 10 % of
  its own spread; the split's expected gain (M4's term down by the square root of 2) is of that
  size. The stretch row stays missed and listed in signoff/pending; the levers left are M1/M2 at
  twice the area (the VR term) and four units a mirror device, which doubles M5 again (ripple)
  and the gate load (settle).
- **The gate load grew, and the start-up's copies with it (design review R25).** Two units a
  device double M3/M4's gate area on vgp and M5's on vgpf. To keep that load down, the start-up's
  copy of vgp stays one stack of four units in series (now about I3/8) and its nfet mirror reads
  it four times instead of twice (b unchanged); only the steering reference, which sits on its
  own node vref, grows to eight units (four for each of M4's units), so that vgp still stops
  where M4 carries a quarter of the pull-down stack's current. blk_startup now powers the
  start-up up against a stand-in mirror (two units of M4 as the diode, M3's two units into an M1
  diode, M5's units and Cf on vgp): from the supply ramp's start to the kick's release, when the
  mirror carries its share, 44.0 / 71.2 / 32.5 us (tt / ss_cold / ff_hot) against 36.3 / 60.6 /
  27.0 us with one unit each and the earlier cell (the same deck run by hand on a copy with the
  second units taken out and the cell of commit 0c2f2cf); mirror current at release 39.3 / 20.3 /
  60.4 nA. The settle figures above carry that delay (about 10 us).
- **The instantaneous ripple rose with M5's area.** main at tt gave 1.78 % against 0.28 %.
  Folded over a period, it is a burst of about 0.3 ns at each internal edge of the clock
  generator, when the supply behind the bench's 10 Ohm dips by 0.6 mV: vgp and vgpf follow vdd,
  vgn, vcn and x0 move by 1 to 3 uV, and out0's current jumps by up to 0.2 nA (C dv/dt of a
  sub-uV move), alternating step to step. Runs by hand on copies of main's deck at tt: M5 as one
  unit (10 nA out) 0.73 %, M5 as one W=4 device 3.02 %, the new circuit at `method=gear` 0.71 %,
  with vntol 1e-8 1.95 %. Cause: the supply glitch couples through M5's drain and overlap
  capacitance (doubled) into vgn and the cascode nodes, and the trapezoidal method's alternation
  multiplies the burst about 2.5 times. Not fixed: the locked 5 % holds at every corner (2.19 %
  worst, ss_cold); the stretch 2 % is missed at ss_cold and listed in signoff/pending. Tried by
  hand on the same copy of main's deck at tt: a 7 x 7 um MIM (about 0.1 pF) from vcn to vss gave
  3.49 %, a 22 x 22 um MIM (about 1 pF) from vgn to vss 0.89 %; the latter was not kept, since
  vgn is charged by M5's 20 nA alone (about 23 us more at power-up). Not tried: a pfet cascode on
  M5.

## Layout (ptat_core): the trim redrawn with one unit size (design review R16)

- **Units sized group by group made the steps move with the cap corner.** The block run c1_codes
  of the trim bench (units of 1.18 to 1.36 um, balanced against their wiring at tt) gave the
  step into code 16 as 1.93 % of C1 at code 14 at tt, 2.49 % at ss_cold and 1.27 % at ff_hot, and
  2.02 % into code 8 at ff_hot. Cause: the kit's MIM is ca (w + dw)(l + dw), with ca and dw both
  moving with the cap corner, so units of different sides and groups with different wiring weigh
  differently at each corner. Fix: one unit size for every group and for the dummies, and the
  wiring evened group by group (doc/cells.md): steps 1.75 to 1.89 % over the three corners.
- **Equal jumpers and even track lengths alone left groups 0 and 1 heavy.** First redraw (units
  1.25 um, every unit's jumper alike, group 0's and group 1's pairs 3 to 4 um into the bank): the
  wiring counted a unit came out 1.83, 1.61, 0.99, 1.05 and 1.06 fF for groups 0 to 4
  (`signoff extract signoff/ptat_core.toml ptat_core`), and c1_codes at tt (ad-hoc run of the
  bench's deck on that extraction) gave steps from 1.20 to 2.10 %. Cause: a metal-4 track between
  vss shields carries about 0.22 fF a um (measured by lengthening the middle lines by 3 um), and
  group 0's one unit had its whole route to its switch (7.5 um) and its via stack to itself.
  Fix: group 0's pair at the array's edge and groups 0 and 1 on K1's outer tracks straight out
  (group 0 down to 1.52 fF, the least one unit can carry), and every other group brought to
  2^k times that with lines of its own (track and middle-line starts, K1's shields run on
  between group 2's lines, stubs into the row gaps of its own column). The fit to c1_codes then
  gives every group within 0.2 % of 2^k times group 0.
- **With the wiring evened the LSB was 2.0 % of C1.** Evening up to group 0 adds about 0.5 fF to
  every other unit; with 1.25 um units an LSB was 6.54 fF. Fix: units of 1.16 um (3.43 fF),
  LSB 6.04 fF, 1.83 % of C1 at code 14 at tt (-25.7 % and +31.1 % at codes 0 and 31). The larger
  fixed part of an LSB also keeps its share of C1 nearly the same at every cap corner.
- **Stubs in the first row gap floated when a track started beyond them.** With the tracks of K2
  to K4 started at v = 1.52 um the stubs of gap 0 (v 1.02 to 1.32 um) stood 0.2 um short of them:
  DRC failed met4.2, and the extraction counted 0.09 fF a unit less for groups 3 and 4 than the
  drawing meant. Fix: those tracks start at 1.02 um, and the middle lines tune instead.
- **The first DRC of the redraw failed in three places**: a zone's vss stack met the spine through
  a stub narrower than its 0.64 um metal-4 pad (met4.2 in the notch); group 0's pair placed
  1.1 um from its ring's side (diff/tap.3, licon.2, li.3, met1.2, poly.7); group 2's turn-down
  0.26 um from its via pad (met4.2). Fix: stubs as tall as the pad, group 0's pair 0.3 um further
  from the ring (its track 1.8 um into the bank), the turn-downs 0.15 um nearer the array.
- **The base retuned**: with the new trim at code 14 C1 was 327.1 fF (c1_codes, tt), about 0.6 %
  under the 20 nA point. Fix: base units 5.01 um (4.98 before); main at tt gives 20.011 nA.

## Model from single-block runs (design review R17)

- **Block 2's injection moved with the integration.** Read as the mean of vr's source current
  over periods 3 to 8, eps_inj at tt moved by 0.25 % of Iref from one run to the next at the
  deck's 0.5 ns step, and read 9.1 to 9.3 % under the trapezoidal method against 3.8 % under gear
  at that step (9.2 and 8.7 % at 0.02 ns). Cause: the current's mean was taken over a waveform of
  sub-ns spikes at the switch edges, which each method integrated differently. Fix: the deck
  charges a 1 pF meter with that current and reads its charge at whole periods: 20.903 to
  20.907 nA under both methods at 0.5 and 0.1 ns (doc/model.md).
- **Two passes of the model with the same inputs differed by 0.09 %.** Cause: the header's
  reltol of 1e-4 let the DC block runs rest vgp anywhere within about 80 uV of its solution, 0.2 %
  of out0 through the mirror's exponential. Fix: the DC and AC block decks set reltol 1e-6,
  abstol 1e-15 and vntol 1e-9; the passes then agree within 0.001 % (model, signoff sim at tt,
  ss_cold and ff_hot).

## Loop stability (design review R18, R41 to R44)

- No failure met: the loop bench's first runs held every margin at the three corners and at the
  crossings (doc/loops.md). The main loop, cut at M3's gate with the kick off, is positive
  feedback of -9.4 dB at DC with no crossover, as the review's AC deck found (R41); its rows are
  therefore |T| < 1 and |1 + T| >= 0.5, not a phase margin.
