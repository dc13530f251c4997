Design review table
===================

The project's one review table: each finding R1 to R48 of the design review of the plan
(design-review.md: R1 to R7 from the review of the plan, R8 to R14 from the review of the first
circuit and of the plan for the drawn core, trim and model, R15 to R22 from the review of the
drawn core, the trim and the model, R23 to R27 from the review of the revised plan, R28 to R48 from
the later reviews), and each case
of the second review of the plan, with the test or run that answers it and what that run gave.
Findings whose answer is not built yet are marked **open**, with what will answer them.

Runs are ``signoff sim signoff/ptat_bias.toml BENCH --corner CORNER`` unless named otherwise.
The figures of R1 to R7 and of the three cases were entered at commit 0f437e8, from the first
circuit on schematics (junction areas, estimated wire loads; README then: the CI run of commit
2ecff21), and have not been updated from later runs; the README's Results hold the current
figures of every locked row. The figures of R8, R9, R12, R13 and R14 are from the circuit with the
start-up's clock-present flag and with ptat_core and ptat_amp drawn and simulated as extracted;
where a corner is not listed, it was not run outside CI. R8, R9, R12 and R13 were answered on the
first start-up design (kick stack, VR sensor, clock-present flag; its bench blk_flag is gone); the
start-up's second design replaced that circuit, and R20 to R22, R24, R25, R37 to R40 and R46 to R48
hold its runs (``signoff sim`` on the circuit of the commit that entered them, and the make
targets named there).

Findings R1 to R14
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 37 38

   * - id
     - finding
     - answered by
     - what it gave
   * - R1
     - a Miller Cc from vgp to vd2 cannot stabilise the loop
     - the topology changed (doc/design-notes.md, Loop topology): the amplifier drives a regulated
       cascode into vd2, M4 is a diode, no capacitor bridges the loop; ``stability`` row (stab
       bench, 5 % clock step) and ``stability_fast`` (the same with fast held high); ``settle``
       row
     - stability (overshoot of vgp's period average past its new level, share of the step):
       0.026 % tt, 0.058 % ss_cold, 0.036 % ff_hot; stability_fast: 0.020 % tt, 0.030 % ss_cold,
       0.038 % ff_hot (stab, stab_fast); settle at 1.62 V: 109.5 us tt, 113.4 us ss_cold,
       107.9 us ff_hot (settle); CI run: stability 0.027 / 0.062 / 0.022 %, stability_fast
       0.020 / 0.042 / 0.037 %
   * - R2
     - the same Cc ties vdd-referred vgp to vss-referred vd2
     - no Cc across the loop; vgp and vgpf carry only capacitance to vdd (Cf, gates, wire loads
       drawn to vdd), vn, vd2 and the output gates only to vss; ``overshoot`` row (step bench,
       100 mV up and down), which also prints the highest kick and fast after the first step
     - overshoot_pct 5.4 % tt, 6.1 % ss_cold, 4.9 % ff_hot (limit 10); highest kick after the
       steps 4.5e-5 V (tt), 3.2e-5 V (ss_cold), 6.1e-5 V (ff_hot), highest fast 1.1e-4 V,
       1.1e-4 V, 1.2e-4 V: neither rose (step)
   * - R3
     - Rf as a pfet with its gate at vss
     - Rf is seven nfet W=0.5 L=20 in series with gates at vdd (VGS = VSG of the mirror) and an
       nfet bypass; blk_output prints Rf and tau_f at every corner (``make blocks``,
       doc/blocks.md); crossings run once by hand
     - tau_f 6.0 us tt, 5.3 us ss_cold, 7.9 us ff_hot, Rf 3.8 / 3.1 / 5.6 MOhm, with fast high
       0.03 us; crossings, ad hoc by the block's first cut (M6 and outputs then at L=20): 3.7 to
       11.6 us (blk_output, doc/blocks.md; cells/ptat_output.spice)
   * - R4
     - VR is not UT ln 8 in the kit
     - blk_core prints VR/(UT ln 8) at every corner; C1 (four 6.22 x 6.22 um MIM units) sized from
       it for 20 nA at tt; ``iref_tt`` and ``iout`` rows
     - VR/(UT ln 8) 1.180 tt, 1.189 ss_cold, 1.170 ff_hot (VR 63.5, 58.2, 72.0 mV); C1 = 4 x
       6.22 x 6.22 um gives Iref 19.99 nA at tt; iout -0.05 % tt, +15.4 % ss_cold, -14.0 %
       ff_hot (blk_core, main)
   * - R5
     - the start-up senses its own kick and over-charges vr
     - kick of a limited current (16 long pfets) into vn, ended on a ratio of core currents; a
       stack-set vgp pull-down only while kicking; fast released from a replica of M2 (VR < ~77 %
       of target); ``settle`` and ``startup`` rows with the end-state checks (``settle_state``,
       ``startup_state``), ``settle_ff_cold``; clock-late (50 us) and clock-stop (100 us) runs
       (``make cases``, doc/cases.md)
     - settle 109.5 / 113.4 / 107.9 us at 1.62 V (tt / ss_cold / ff_hot), settle_ff_cold
       94.9 us, startup 4.8 us after the 1 ms ramp's end at tt; every end state within 0.001 % of
       its reference copy with kick and fast low; clock late: settled 93 / 49 / 111 us after the
       clock's first edge, but out0 peaked at 95 / 31 / 160 nA before it (the plan wanted at or
       below target: not met, listed in signoff/pending); clock stopped for 100 us: out0 fell to
       2.6 / 2.5 / 2.9 nA, never above its steady value, and settled 146 / 139 / 157 us after the
       clock's return (doc/cases.md)
   * - R6
     - benches "from the operating point" measure a start-up
     - every steady-state deck starts from design values (.ic without uic, vcg included) and
       benches/post.py refuses to measure unless kick and fast are low and the period averages of
       vr and out0 are steady (5 periods against 5, 0.2 %); tests:
       tests/test_measure.py::test_check_steady_still_rising_ramp_fails,
       tests/test_post.py::test_main_refuses_a_still_rising_vr_or_current,
       ::test_main_refuses_kick_or_fast_high; the line bench, whose figure is a difference of
       about 1 % between plateaus, also needs each plateau's last 20 us of out0 within 0.05 % of
       the 20 us before (::test_line_refuses_a_plateau_still_moving)
     - every steady-state run printed kick_max_v, fast_max_v and vr_mv and passed the check; the
       line bench's first 100 us plateaus failed it (vr moved 0.42 % between windows) and became
       150 us; with the start-up's second design its first plateau still drifted 1.76 % between
       20 us means at ff_hot within that check (CI's run of 2f10cd9: line 3.95 %/V, failed) and
       runs to 300 us: line 1.85 / 1.98 / 1.80 %/V at tt / ss_cold / ff_hot (signoff sim; CI's
       figures in README, Results) (doc/design-notes.md); the tests named pass (pytest)
   * - R7
     - clock generator current and CI time do not close
     - clock generator with a current-limited input stage and long pull-ups for the gap, its
       current itemised in doc/cells.md (ptat_clkgen); ``iq`` row at tt; blk_clkgen at every
       corner; CI's wall time printed by .ci/run
     - iq 172 nA at tt (main, limit 500); clock generator 106 nA at tt, 88 nA ss_cold, 143 nA
       ff_hot, gap 3.9 / 6.8 / 2.6 ns (blk_clkgen); the start-up draws 12.4 nA at tt, over its
       5 nA budget (blk_startup); CI's wall time: 1944 s for the whole .ci/run on a clean clone of
       commit 2ecff21, 8 cores (its sign-off spec check 1860 s; the long poles are the startup
       bench, 1.3 ms of two circuits, run at reltol 1e-3 after a first try at 1e-4 passed
       ``signoff sim``'s 30-minute limit, and the 50 mismatch samples)
   * - R8
     - the VR sensor's pfet mirror (Mla/Mlb, W=0.42 L=4) is too small for its margin: some dies
       would keep fast high at the operating point
     - the mirror is now W=1 L=10 (cells/ptat_startup.spice); blk_startup over 50 fixed-seed
       mismatch samples at tt and ff_hot (``make startup-mc``, doc/mismatch_startup.md), counting
       samples whose release lies above the core's VR (63.4 mV at tt, 72.0 mV at ff_hot: main and
       the core bench on the extracted core)
     - release of fast: mean 51.6 mV, sigma 1.44 mV at tt; 59.2 mV, sigma 1.49 mV at ff_hot; no
       sample of 50 above the core's VR at either corner, the mean 8.2 and 8.6 sigma below it.
       The kick detector's release (irelease_pct, the share of 20 nA at which kick falls): mean
       1.7 %, sigma 0.16 % at tt; 14.2 %, sigma 1.1 % at ff_hot, some 75 sigma below the
       operating point at ff_hot
   * - R9
     - a stopped clock lets the kick fire again after milliseconds
     - the kick is enabled only while a clock-present flag is high, pumped by alternating phases
       and leaked by a copy of the core's current; its rise lifts the kick detector when the clock
       returns (cells/ptat_startup.spice; doc/design-notes.md, Start-up); blk_flag prints the
       flag (cp_run_min_v, cp_off_us, kick_off_v); case_clock_stop holds the clock low for 3 ms
       from 150 us (``make cases``, doc/cases.md); case_clock_late
     - case_clock_stop, drawn core extracted (``signoff sim`` at each corner): kick at most
       1.2e-8 / 1.2e-8 / 1.8e-8 V during the stop (tt / ss_cold / ff_hot); out0's one-period
       average at most its steady value before the stop (20.19 / 21.19 / 19.89 nA; at ss_cold that
       value is itself 16 % above 20 nA x T/300.15 K, the cap corner before trim) and down to
       0.06 / 0.06 / 0.08 nA; settled 84.3 / 84.3 / 92.9 us after the clock's return, within
       0.06 % of the value before. blk_flag: cp's lowest level while running 1.74 / 1.57 / 1.91 V,
       cp under half the supply 29.7 / 33.4 / 26.1 us after a stop with vn held. Late clock
       (case_clock_late): out0 at most 0.0014 / 0.0011 / 0.0039 nA before the clock (the first
       circuit: 95 / 31 / 160 nA), settled 93.9 / 102.8 / 95.5 us after its first edge; the
       pending row clock_late_outputs is closed (doc/cases.md)
   * - R10
     - a trim range of +/-20 % cannot reach the corners under mismatch
     - the C1 trim (range -25 % to +30 % of nominal C1, step <= 2 %); the trim bench on the lowest
       and highest mismatch samples at ff_hot and ss_cold
     - C1 is a base plus five binary groups on static pins trim0..trim4 (code 14 nominal); on the
       drawn core at tt the 32 codes give Iref steps of 1.91 to 1.98 % of its value at code 14,
       monotonic, from -27.1 % (code 0) to +33.2 % (code 31) (``make trim-sweep``,
       doc/trim_sweep.md); the trim search (row trim_err) at the three corners is in the README's
       Results; over 10 fixed-seed mismatch samples at ff_hot and at ss_cold, so on the lowest and
       highest of them (``make trim-mc``, doc/mismatch_trim.md): untrimmed -15.6 to -11.1 %
       (ff_hot) and +12.8 to +20.1 % (ss_cold), codes 21 to 24 and 5 to 8, trimmed -0.18 to
       +0.93 % and -1.22 to +0.30 %: every sample within 2 %, with 5 codes of range to spare below and
       7 above
   * - R11
     - the CI budget was counted from the fastest run
     - CI wall time recorded with each landing; each new bench timed before it went in (core
       bench: 11 s for three corners; the mismatch deck cut from about 100 s to 30 s a sample at
       reltol 1e-3, doc/design-notes.md, Benches; trim_step cut from about 240 s to 43 s a run at
       reltol 1e-3; the model 70 to 123 s a corner; the trim search two whole runs and a block run
       of the core a corner, the code by calculation)
     - 1401 s for the whole .ci/run on a clean clone of commit b733cef, with the trim, the model,
       the trim search and trim_step and two circuit faults (ptat_bias's spec check 1289 s, its
       faults 70 s; make trim-mc was still running on the same machine for the first 7 minutes of
       it); before: 1252 s on a clean clone of commit 9d28f39 (1307 s for abca890), 8 cores, empty HOME, with
       the drawn core extracted, the analog configuration and its layout fault (ptat_bias's spec
       check 1144 s, its fault 73 s); before: 1944 to 2163 s on schematics (commits 2ecff21,
       0f437e8)
   * - R12
     - fast does not re-arm when vr falls to 62 % of target (case_clock_late, ff_hot)
     - blk_flag's slow vr sweep (0.1 mV/us) up and down at the three corners, at the operating
       vn and at a sixth of the current; the description mended (doc/design-notes.md, Start-up;
       doc/cells.md, ptat_startup): the sensor is a slow comparator and re-arms only on dips
       longer than its lag
     - trip going up / down at the operating current: 56.5 / 47.3 mV (tt), 51.2 / 42.8 (ss_cold),
       64.6 / 54.4 (ff_hot), against the static trip of blk_startup 51.7 / 46.7 / 59.3 mV: a lag
       of about 45 us; at a sixth of the current 63.8 / 39.5, 59.1 / 34.4, 71.2 / 47.2 mV (about
       120 us). The 20 us dip of the first circuit's late-clock case was shorter than the lag.
       Faster units (W=2 L=4) took 3 nA from Iref (main, tt: 18.1 nA) and were not kept
   * - R13
     - power-up over-charges vr, and only the nominal die is powered up
     - settle at 1.62 V over 20 fixed-seed mismatch samples at tt and ss_cold, printing settle,
       vr's and out0's peaks, kick and fast at the end (``make powerup-mc``,
       mismatch/ptat_bias_mismatch.toml, every sample in doc/mismatch_powerup.md); the plan's
       figure is <= 112 us (25 % margin) for every sample
     - settle 110.2 to 114.3 us at tt (mean 111.7, 7 of 20 above 112 us) and 110.4 to 118.2 us at
       ss_cold (mean 113.1, 16 of 20 above): every sample within the locked 150 us, the worst with
       21 % margin, but the plan's 112 us missed (signoff/pending, powerup_mc_margin). vr peaks at
       94.0 to 96.2 mV (tt) and 83.5 to 85.4 mV (ss_cold), out0 at 60 to 80 nA and 44 to 53 nA.
       Every sample ends with kick and fast low (at most 2.9e-5 V), vr and out0 steady; its Iref
       differs from the reference copy's by -11.6 to +12.2 % (sigma 5.3 to 5.7 %), because the
       copy is another die under mismatch: the post script then fails the sample on that
       comparison, and the table lists it with that reason
   * - R14
     - the core's block bench stands an ideal transconductor in for the amplifier
     - the core bench (benches/core.sp) in signoff/ptat_core.toml: ptat_core with ptat_amp itself,
       both drawn (layout/CELL.tcl) and extracted, phases from bench sources through 1 kOhm, vgp
       loaded by the gates of M5 and the start-up's copy, row ``core_iref``
     - core_iref (``signoff sim signoff/ptat_core.toml core``, extracted): +5.66 % tt, +21.85 %
       ss_cold, -8.94 % ff_hot (limit +/-25 %), VR 63.5 / 58.2 / 72.0 mV; on the schematics at tt
       +3.32 %. The branch carries about 0.8 nA more than out0 in the whole circuit: the start-up's
       VR sensor takes that from vr there

Findings R15 to R27
-------------------

Runs are ``signoff sim signoff/ptat_bias.toml BENCH --corner CORNER`` on the circuit with ptat_core
and ptat_amp drawn and extracted, with the mirror split and the trim of one unit size, unless
named otherwise; figures marked CI are from CI's run of .ci/run on a clean clone of commit
4e5ced8 (1145 s, README Results).

.. list-table::
   :header-rows: 1
   :widths: 5 20 37 38

   * - id
     - finding
     - answered by
     - what it gave
   * - R15
     - the PMOS mirror is not in common centroid
     - M3 and M4 each two units W=2 L=20, drawn D A B B A D along their width in one n-well with an
       n+ ring (layout/ptat_core.tcl), the schematic with the same four instances
       (cells/ptat_core.spice); M5 two units; the start-up's copy stack read four times and its
       steering reference eight units, so that every copy is a whole count of the unit; DRC and LVS
       (``signoff run signoff/ptat_core.toml``); the layout plot (doc/img/ptat_core_layout.png); the
       mc row and its stretch; the attempt recorded (doc/design-notes.md, Drawn core, second pass)
     - ptat_core SIGNOFF PASS (DRC, LVS, core_iref, the layout fault caught); mc sigma/mean 0.0304
       over 50 samples at tt (CI, seed 1) and 0.0261 with another draw (seed 2, signoff sim), 0.0284
       over the 100, against 0.0284 with one unit each (CI run of b733cef): no clear gain, and the
       stretch (0.02666) stays missed in CI (signoff/pending, mismatch_stretch; 0.0264 with seed 1
       before the trim's redraw: each netlist change reorders the draws). What else moved (CI):
       settle at 1.62 V 121.2 / 125.0 / 121.15 us against 111.0 / 111.2 / 108.8; ripple 1.78 /
       2.28 / 1.26 % against 0.28 / 0.42 / 0.23 (its stretch 2 % missed at ss_cold,
       signoff/pending ripple_stretch); iq 194.0 nA against 197.5; overshoot 5.18 / 5.83 /
       4.61 %
   * - R16
     - the trim's binary weights come from five unit sizes, balanced at tt only
     - one unit size (1.16 um) for every group and every dummy; each group's wiring evened to 2^k
       times group 0's (1.51 to 1.52 fF a unit counted as it weighs in C1, from the extracted core),
       the c1t trunk under a vss spine (layout/ptat_core.tcl, doc/cells.md); the trim bench prints
       C1's largest and smallest step from its block run c1_codes, rows ``trim_c1_step_max`` (at
       most 2 %) and ``trim_c1_step_min`` (> 0) at every corner; the trim search at the crossings
       (``make crossings``); ``make trim-sweep`` at tt; ``make trim-mc``
     - C1's steps 1.80 to 1.87 % of C1 at code 14 at tt, 1.84 to 1.89 % at ss_cold, 1.76 to 1.85 %
       at ff_hot (trim, signoff sim), against 1.27 to 2.49 % before; range -25.7 % / +31.1 % at tt;
       at the crossings 1.79 to 1.84 % (ff, 70 C, 1.62 V, cap low), 1.83 to 1.88 % (ff, 70 C, 1.98
       V, cap high), 1.80 to 1.86 % (ss, 0 C, 1.62 V, cap low) (``make crossings``,
       doc/crossings.md); the whole circuit at each code at tt: Iref steps 1.84 to 1.91 % of its
       value at code 14, monotonic, -26.1 % / +31.9 % (``make trim-sweep``, doc/trim_sweep.md); over
       10 mismatch samples at each of tt, ff_hot and ss_cold (``make trim-mc``,
       doc/mismatch_trim.md) untrimmed -7.2 to +2.3 % (tt), -18.8 to -11.5 % (ff_hot), +6.3 to +18.2
       % (ss_cold) against 20 nA x T/300.15 K; codes 13 to 18, 21 to 27 and 6 to 11 (at tt codes 15,
       16 and 18 among them, across the major carry); trimmed -0.80 to +0.82 %, -0.50 to +0.77 % and
       -1.23 to +0.59 %; every sample's C1 steps 1.73 to 1.92 % of C1 at code 14, none above 2 %
   * - R17
     - the model's loop block is the assembled circuit
     - every parameter from a run of one block at the corner, its neighbours only as bench sources
       and loads (model/model_bench.py, model/decks/, doc/model.md): VR_loop from the core alone in
       its loop (the amplifier as vd2 = vn + Voff and Mo's current drawn from vgp, the start-up's
       and output's currents as sources), Voff and the gain from ptat_amp alone, the start-up's
       currents into vr and vn from ptat_startup alone, the output ratio and filter from ptat_output
       alone, injection from block 2; the model closes the loop in passes until Iref moves
       < 0.1 %; the blocks held at the solution must balance within 1 %; the assembled loop
       (blk3_loop.sp) only as a cross-check outside the row (xcheck_*); the planted start-up fault
       run on a patched copy
     - row model 0.169 / 0.120 / 0.261 % (tt / ss_cold / ff_hot; ``signoff sim ... model``,
       doc/model.md); two passes at every corner, the last moving Iref by 0.0003 to 0.001 %;
       cross-check against the assembled loop within 0.023 %. Under the fault the start-up alone
       takes a net 3.3 nA from vr (+1.0 nA without), and the model gives 24.445 nA against the
       circuit's 24.490 nA (0.18 %; before, both sides moved alike through the assembled loop)
   * - R18
     - no run shows the amplifier's loop stable
     - the loop bench (benches/loop.py, benches/loopgain.py with its tests): AC at the running
       operating point with C1 and its switches as 1/(fclk C1), C1 measured at the corner (charge
       per period, ptat_core alone); the operating point held to the clocked transient's Iref
       within 5 % (rows loop_op, loop_op_fast); Middlebrook's double injection at Mo's gate (the
       local loop) and at M3's gate (the main loop), fast low and high; rows loop_local_pm (>= 45
       deg) and loop_local_gm (>= 10 dB), each also with fast high; the clocked pulse bench
       (benches/pulse.sp) beside it (R43); ``make loops`` at the crossings (doc/loops.md)
     - local loop, fast low / high: fc 44.0 / 135.8 kHz, phase margin 70.4 / 60.4 deg, gain margin
       17.8 / 14.7 dB (tt); 41.2 / 130.9 kHz, 71.6 / 63.4 deg, 19.0 / 15.8 dB (ss_cold); 46.4 /
       138.6 kHz, 69.9 / 58.1 deg, 16.7 / 13.7 dB (ff_hot) (``signoff sim ... loop``); at the
       crossings 58.2 to 72.6 deg and 13.8 to 18.1 dB (doc/loops.md); operating point -0.24 /
       +0.02 / -0.53 % off the clocked transient (fast low). The bench took 114 s at tt alone
       on the machine (the clocked transient 76 s, C1's block run 4 s, each AC deck under 2 s,
       each equivalent pulse run 13 to 16 s) and 131 to 145 s a corner in CI's run of 1eda893
       (1508 s in all, both configurations SIGNOFF PASS, the same figures)
   * - R19
     - the trim_step rows cannot tell a working step from a dead one
     - benches/trim_step.sp runs, after the stepped run, a steady run at the destination code in the
       same ngspice session (the same die under mismatch); benches/post.py prints end_vs_dest_pct,
       step_pct and settle_fine_us (to a tenth of the step, against the steady run); rows
       ``trim_step_end`` (within 0.5 %, every case and corner), ``trim_step_lsb`` on settle_fine_us,
       ``trim_step_lsb_size`` (at least 0.9 %, half an LSB), the LSB case at every corner; tests in
       tests/test_post.py with a step that never moves (post fails) and a step that lands 3 % off
       (end_vs_dest_pct beyond 0.5)
     - one-LSB step (signoff sim, trim_case 1): end_vs_dest_pct +0.005 / -0.080 %, step 1.93 / 1.59
       %, settle to a tenth of it 15.9 / 75.4 us at ss_cold / ff_hot; every case at every corner in
       CI (README, Results)
   * - R20
     - the power-up-over-mismatch record is stale and mostly failed
     - the settle deck compares each run with the same circuit's steady run in the same ngspice
       session (alterparam and reset keep the sample's draws; benches/inc/ic_hold.spice holds the
       design values at the second run's operating point); ``make powerup-mc``: 20 fixed-seed
       samples at tt and at ss_cold, 1.62 V, bound 112 us (doc/mismatch_powerup.md)
     - every sample ends within 0.011 % of its own steady run; settle 41.4 to 71.25 us (tt) and 43.2
       to 68.55 us (ss_cold), none above 112 us (5.4 and 7.3 sigma under it); out0's peak at most
       1.126 / 1.103 x and vr's at most 1.096 / 1.093 x final (``make powerup-mc`` on the circuit of
       commit 7ae1884)
   * - R21
     - power-up still over-charges and waits
     - the start-up's second design (cells/ptat_startup.spice, doc/cells.md): a forced state near
       the running one, every slow node brought up by a bounded clocked charge, one release; own rows
       settle_plan (at most 75 us), settle_out0_peak (1.5) and settle_vr_peak (1.1) at every corner
       at 1.62 V, first_current_us printed
     - settle at 1.62 V 66.85 / 46.45 / 49.85 us, first current (10 % of final) 26.2 / 27.85 /
       23.65 us, out0 peak 1.075 / 1.005 / 1.020 x final, vr peak 1.084 / 1.062 / 1.065 x (tt /
       ss_cold / ff_hot; settle, CI's run of commit 7ae1884; at ff_hot 40.05 us at 10 and 5 ns, the
       peak on the band's edge, doc/datasheet.md); at ff, 0 C, 1.98 V, cap low 79.45 us with out0
       at 1.63 x (settle_ff_cold; the forced level follows the supply, signoff/pending
       startup_peak_high_supply)
   * - R22
     - the clock-present flag races the kick detector after the clock stops
     - the flag is gone: the start state can only be set by a clocked packet, and every start-up
       current is a packet or a mirror of the clocked bias, so no race is left; own rows sleep_peak
       (out0's highest one-period average while stopped over its running value, at most 1.01),
       sleep_gate (kick's and fast's highest level while stopped, at most 0.2 V) and sleep_wake
       (at most 150 us) at every corner with the clock stopped 1 ms low and high; the crossings ff
       70 C 1.98 V typical and high MIM, ss 0 C 1.62 V typical and low MIM by ``make sleep``
       (doc/sleep.md)
     - at tt / ss_cold / ff_hot, clock low and high: sleep_peak 0.99999 and 0.99999 / 1.0002 and
       1.0002 / 0.99946 and 0.99947; gate at most 1.8e-5 and 5.2e-5 / 1.0e-5 and 3.3e-5 / 2.4e-5
       and 7.4e-5 V; wake 79.8 and 80.7 / 70.3 and 71.7 / 96.7 and 96.2 us; at the four crossings
       (ff 70 C 1.98 V typical and high MIM, ss 0 C 1.62 V typical and low MIM, low and high)
       sleep_peak at most 1.0009, gate at most 7.4e-5 V, wake 75.8 to 94.3 us, supply asleep 0.70
       to 5.19 nA (case_clock_stop, ``make sleep`` on the circuit of commit 7ae1884, doc/sleep.md)
   * - R23
     - stopping the phases leaves the clock generator's input stage switching
     - **open**: the enable pin is not built (the plan's next step)
     - no run yet
   * - R24
     - a kick within about 10 us and a kick of at most Iref pull against each other in a pfet stack
     - the kick is a train of packets (Ck, charged on phi2, dumped on phi1): about Iref from the first
       periods, tracking C1's MIM and fclk, and it cannot fire without a clock; its charge is bounded
       by the kick-stop comparator (it ends at a quarter of the forced current). blk_startup prints
       the kick against Iref and its charge into vn at every corner
     - kick 34.8 / 32.5 / 36.4 nA, 1.65 / 1.47 / 1.74 Iref, ended 15.6 / 19.2 / 12.3 us after the
       ramp's start; charge into vn up to the release 0.37 / 0.39 / 0.30 pC (tt / ss_cold / ff_hot;
       blk_startup, ``make blocks`` on the circuit of commit 7ae1884, doc/blocks.md); the wake rows above
   * - R25
     - splitting M3/M4 loads vgp and slows the start-up through its copies
     - the pull-down is steered by comparators on one narrow copy of M4 (W=1 L=20 on vgp, r and r2)
       against fractions of the clocked bias, with no replica of M4; vgp carries M3/M4's four units,
       M5's two, Cf through the bypass and two such copies; blk_startup prints the release time and
       the charge taken from vgp at every corner
     - release 23.4 / 29.7 / 19.5 us after the ramp's start, charge taken from vgp and Cf 1.69 / 1.91
       / 1.45 pC (tt / ss_cold / ff_hot; blk_startup, ``make blocks`` on the circuit of commit 7ae1884,
       doc/blocks.md); settle above (R21)
   * - R26
     - raising en is not a power-up while vr keeps its charge
     - **open**: the enable pin is not built
     - no run yet
   * - R27
     - a loop-gain bench with C1 as a resistor loses accuracy as crossover nears the clock
     - the loop bench prints each loop's crossover; the only loop through vr (the main loop) is
       held to abs(T) < 1 at every frequency (row loop_main_t), so it has no crossover for the
       fc <= fclk/20 and 45 deg + 180 deg fc/fclk rows to read (R41); the bench prints
       main_fc/main_pm/main_pm_need should it ever cross; C1's resistor from a measurement at
       each corner; the vr pulse run both clocked (benches/pulse.sp) and on the resistor
       equivalent (the loop bench's eq_vrpulse) to show what the resistor leaves out
     - main loop max abs(T) 0.337 / 0.338 / 0.336 (tt / ss_cold / ff_hot), no crossover at any
       corner, fast low or high, nor at the crossings; after 1 nA for 1 us into vr, out0 dips
       -34.1 pA at 16.0 us and settles within 10 % in 60.0 us clocked, against -34.0 pA at
       15.8 us and 60.3 us on the resistor equivalent (tt); vd2's first lobe 0.190 against
       0.201 mV (the hold and vr's per-period step, about 5 % on that lobe)

Findings R28 to R48
-------------------

R28 to R36 come from the review of the revised plan (enable, supply disturbances, trim repairs),
R37 to R40 and R46 to R48 from the reviews of the start-up's second design, R41 to R44 from the
review of the loop-stability plan and R45 from the supply-rejection review (design-review.md).
Runs are ``signoff sim signoff/ptat_bias.toml BENCH --corner CORNER`` on the circuit with
ptat_core and ptat_amp drawn and extracted, unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 20 37 38

   * - id
     - finding
     - answered by
     - what it gave
   * - R28
     - the trim's even steps rest on metal tuned to one extraction
     - **open**: the core's layout repairs (each group from one unit cell with its own wiring, the
       groups about the array's centre) are not built
     - no run yet
   * - R29
     - M5 is outside the mirror's common centroid
     - **open**: with the output stage's drawing
     - no run yet
   * - R30
     - the ripple figure is not converged
     - **open**: the converged integration settings and the ripple's source (the clock generator's
       rail, M5's shared drain) are not built; signoff/pending ripple_stretch
     - no run yet
   * - R31
     - two couplings onto C1's top plate and vr
     - **open**: the core's layout repairs
     - no run yet
   * - R32
     - the switches' comments do not match their runs
     - **open**: the core's layout repairs
     - no run yet
   * - R33
     - supply rejection falls with frequency
     - **open**: the supply-rejection bench is not built
     - no run yet
   * - R34
     - a discharged vr latches the core at microamps
     - **open**: the enable pin (architecture.md, Modes) is not built
     - no run yet
   * - R35
     - outputs forced off from above turn off too slowly
     - **open**: the enable pin (architecture.md, Modes) is not built
     - no run yet
   * - R36
     - where Iw's switch sits decides whether 1 nA holds
     - **open**: the enable pin (architecture.md, Modes) is not built
     - no run yet
   * - R37
     - a kick of 0.4 to 1.0 Iref cannot end the dead time (vn's charge)
     - the kick (packets of Ck, about 25 nA) raises vn until I1 reaches a quarter of the forced
       current; M3 completes it as vgp comes down; blk_startup prints the charge into vn and vn at the
       release against its final level
     - charge into vn 0.37 / 0.39 / 0.30 pC; vn at the release 0.387 / 0.423 / 0.341 V against
       0.413 / 0.461 / 0.349 V final; first current 26.2 / 27.85 / 23.65 us at 1.62 V (blk_startup,
       ``make blocks``, and settle, CI's run of commit 7ae1884)
   * - R38
     - the overshoot is the core's own sprint, which a release keyed on VR cannot catch
     - while the start-up acts vr is held by a flipped follower at b, and M2 mirrors M2r (two units
       at the clocked Ib): M2 carries 4 Ib whatever vn does, so the core cannot sprint
     - vr peak 1.084 / 1.062 / 1.065 x its final mean at 1.62 V, its clock sawtooth (about 5 %)
       included (settle_vr_peak, CI's run of commit 7ae1884); at 1.98 V 1.14 (ss, 0 C, cap high;
       tt, 0 C; signoff sim) and 1.18 (ff, 0 C, cap low; settle_ff_cold, the same CI run), where the
       forced level is about 1.2 Iref
   * - R39
     - without the flag, the vgp pull-down and fast still fire with no clock
     - every action that moves current (kick, pull-downs, vgn and vcn packets, the follower, the
       amplifier's tail from q, fast) is a clocked packet, a mirror of the clocked bias, or gated by
       the start state, which only a clocked packet can set; the sleep rows (R22)
     - gate at most 9.3e-5 V and out0 at most 1.0003 x its running value over 1 ms stops, low and
       high, at the three corners (R22)
   * - R40
     - a release keyed on the existing VR sensor locks the start-up out
     - the release comparator r compares a copy of M4 with a fraction of the clocked bias; the
       zero-current detector s, whose zero-current state reads "no current" (its only pull-up is a
       clocked pump), sets the start state; after a stop with the clock high or low the circuit wakes
       (sleep_wake); make startup-mc records the release over 50 mismatch samples
     - wake 70.3 to 96.7 us after 1 ms stops (R22); power-up at every corner (R21); held in the start
       state, M4's copy reaches 3.4 to 3.6 times r's threshold (doc/design-notes.md), so the release
       cannot be missed; over 100 mismatch samples every one started and ended steady, the release
       point spreading (vgp 14.5 / 17.3 mV past its final level on average at tt / ff_hot, 4 samples
       with a start-state pulse during the ramp; ``make startup-mc`` on the circuit of commit 7ae1884,
       doc/mismatch_startup.md, signoff/pending startup_release_mc)
   * - R41
     - the main loop is positive feedback with no crossover, so margin rows misread it
     - the loop bench cuts the main loop at M3's gate and holds it to abs(T) < 1 at every frequency
       from 1 Hz to 1 GHz (rows loop_main_t, loop_main_t_fast) and abs(1 + T) >= 0.5 (loop_main_sep,
       loop_main_sep_fast), T at DC printed (main_t0_lo_db); no phase-margin row on it
     - T(0) -9.45 / -9.41 / -9.48 dB at 180 deg (tt / ss_cold / ff_hot), the same with fast high;
       max abs(T) 0.337 / 0.338 / 0.336, least abs(1 + T) 0.663 / 0.662 / 0.664, no crossover; at the
       crossings max abs(T) 0.336 to 0.337 (doc/loops.md)
   * - R42
     - the fclk-related limits were put on a loop with no sampled node
     - the local loop's rows are phase margin >= 45 deg and gain margin >= 10 dB, fast low and
       high, with no fclk term; its crossover is printed (local_fc_*_khz)
     - fast high crosses at 130.9 to 138.6 kHz with 58.1 to 63.4 deg and 13.7 to 15.8 dB at the
       three corners (R18's figures), above both rows
   * - R43
     - the pulse cross-check, read unaveraged, is buried under the clock's ripple
     - benches/pulse.sp runs three copies of the clocked circuit in one deck, on one time grid:
       the twin and two pulsed copies (1 nA for 1 us into vd2, into vr at 150 us); post.py reads
       each as the difference from the twin (which agrees before the pulse to under 1e-6 of the
       response) on vd2, vd2 - vn (the local loop's own error), vcg and out0; the loop bench runs
       the same pulses on the circuit of its AC margins (C1 as its resistor, eq_*)
     - tt, pulse into vd2: vd2 - vn +1.521 mV at 1.0 us, one undershoot of 0.094 of it, within 10 %
       in 1.5 us (clocked), against +1.546 mV, 0.095 and 1.5 us on the resistor equivalent whose
       AC margin is 70.4 deg: the clocked loop rings as its AC margin predicts; vcg -0.477 mV, no
       undershoot in either; out0 -56.8 against -56.4 pA. The ratio 0.094 reads 59 deg on a
       two-pole loop's scale, the same on both circuits, under the AC's 70.4 deg: the pulse
       enters at vd2, so the response is the closed loop's impedance there, whose numerator
       carries the loop's second pole as a zero (an analysis, not a run), not a two-pole step.
       ss_cold / ff_hot: 0.060 / 0.124 clocked against 0.055 / 0.123 on the resistor equivalent (63.4 / 55.9 deg on that scale),
       AC margins 71.6 / 69.9 deg; after the vr pulse out0 dips -37.4 / -29.4 pA clocked against
       -37.4 / -29.3 pA equivalent. Twin gap
       1 to 2e-7 mV (``make loops``: doc/pulse.md at the three corners, doc/loops.md at the
       crossings; the loop bench for eq_*)
   * - R44
     - "vn -> M2" is not a single cut of the main loop
     - the main loop is cut at M3's gate, the kick held low (phases static: the flag's pump stops
       and its NAND holds kick low, checked at the operating point, kick_op_*_v); C1's resistor
       from the corner's measured C1
     - kick at the operating point 1.1e-8 to 1.5e-8 V at every corner and crossing; C1 329.6 /
       378.3 / 286.4 fF (tt / ss_cold / ff_hot), Req 3.03 / 2.64 / 3.49 MOhm
   * - R45
     - the supply enters at vgp through Rf's channel-to-substrate capacitance
     - **open**: the supply-rejection bench is not built
     - no run yet
   * - R46
     - with vn pre-charged the dead time moves to vgp with Cf, then to vgn
     - Rf's bypass has a pfet half (gate fastb), so Cf follows vgp from a VSG of zero; vgn gets
       packets until M4's copy shows 0.05 Iq (r2), vcn packets while st; blk_startup prints each
       node's charge and its level at the release
     - charge into vgn 0.22 / 0.27 / 0.19 pC and into vcn 0.21 / 0.25 / 0.18 pC; at the release vgn
       0.437 / 0.493 / 0.370 V against 0.473 / 0.516 / 0.416 V final and vgp 0.790 / 0.565 / 1.048 V
       against 0.800 / 0.558 / 1.068 V (blk_startup, ``make blocks`` on the circuit of commit
       7ae1884, doc/blocks.md)
   * - R47
     - a vr pre-charge on a timer is lost, and the release comes late
     - vr held by the follower until the release (not on a timer); the release on the comparator r,
       the same instant for every action
     - vr at the release 50.0 / 39.1 / 58.2 mV against 63.6 / 58.3 / 72.2 mV final (the follower
       holds it from below; M2 carries the forced current there) (blk_startup, ``make blocks`` on
       the circuit of commit 7ae1884, doc/blocks.md)
   * - R48
     - the tail's time constant sets the cost of any overshoot
     - the tail measured on the settle runs: the release leaves every node within a few percent, and
       what remains relaxes with the loop's own time constant; CA kept (2.5 pF): the loop rows hold
     - release at 19 to 30 us, within 2 % at 1.62 V at 46.45 to 66.85 us at tt and ss_cold and at
       40 or 50 us at ff_hot with the time step (settle; doc/design-notes.md); the last 5 % relax
       with about 15 to 20 us (the traces of doc/design-notes.md, Start-up, second design)
   * - power cycle
     - a power-up after a power-down missed the settle row at ff_hot (154 us)
     - a power-up request in ptat_startup; row ``settle_power_cycle`` (65 us off); ``make
       power-cycle`` (2 to 100 us off)
     - 77.75 / 80.0 / 88.5 us at 65 us off (CI's run of commit 7ae1884); 68.5 to 88.5 us over
       2 to 100 us off (doc/power_cycle.md)
   * - power-up conditions
     - the documents stated the power-up peaks for more conditions than were run
     - README, datasheet and signoff/pending name the settle bench's: the three sign-off corners,
       the clock's first edge at the ramp's start
     - documents only; no run
   * - case
     - finding
     - answered by
     - what it gave
   * - 1
     - power-up rows could pass in the wrong state
     - a reference copy of the whole circuit in each power-up deck (``benches/inc/reference.spice``);
       benches/post.py's end-state checks; rows ``settle_state`` and ``startup_state``
       (final_vs_steady_pct)
     - settle_state -0.00041 % tt, -0.00024 % ss_cold, -0.00048 % ff_hot (at 1.62 V);
       startup_state -0.00025 / -0.00020 / -0.00024 % (CI run of commit 2ecff21, limit +/-2 %)
   * - 2
     - the release of fast needs a reference that tracks the target
     - a replica of the core (five long nfet units, source vr, against one at vss) releases fast;
       blk_startup's vr_release_mv against blk_core's VR; row ``settle_ff_cold`` (ff, 0 C, 1.98 V,
       low C1)
     - release at 80 % of VR at tt, 79 % at ss_cold, 86 % at ff_hot (blk_startup, blk_core);
       settle_ff_cold 94.85 us (CI run of commit 2ecff21, limit 150)
   * - 3
     - the boosted loop and the stability bench
     - the amplifier drives only a regulated cascode's gate; the vgp pull-down is a fixed,
       stack-set current while kicking; ``benches/stab_fast.sp`` holds fast high and repeats the
       stability step, row ``stability_fast``
     - stability_fast 0.020 % tt, 0.042 % ss_cold, 0.037 % ff_hot (CI run of commit 2ecff21,
       limit 20)

1. Power-up rows could pass in the wrong state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settle and startup rows compared Iref only with its own final value, and the check that kick
and fast are low applied only to benches started from design values. A power-up that ended with
fast stuck high, or with the loop resting at a lower current with the kick on, would have passed.

Now each power-up deck runs a reference copy of the whole circuit, on a fixed supply and started
from design values, in the same transient (``benches/inc/reference.spice``). ``benches/post.py``
fails the run unless, at the end, kick and fast are low, vr's and Iref's period averages are
steady, the ripple is within 5 %, and Iref is within 2 % of the reference's. The gap is printed as
``final_vs_steady_pct`` and held by the rows ``settle_state`` and ``startup_state``.

2. The release of fast needs a reference that tracks the target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An absolute threshold made from a long-channel device biased from vdd moves about 2x over
process, temperature and supply while Iref moves by 0.8x to 1.2x; set for one end, fast would
release far from target at the other, or never. This held for the plan: in this kit a single
narrow pfet carries about as much as the core's wide unit, and a diode stack from vdd spans
60 pA to 7 nA over the corners (ad-hoc runs, ss to ff, 0 to 70 C, 1.62 to 1.98 V).

Now fast is released by a replica of the core: five long nfet units with gate vn and source vr
against one with source vss. Both follow exp(vn / n UT); the replica wins while
VR < (n/m) UT ln 5, about 77 % of the core's own target (n/m) UT ln 8, whatever the corner
(blk_startup: 80 % at tt, 79 % at ss_cold, 86 % at ff_hot against blk_core's VR). The kick ends on
a ratio of core currents (a PMOS copy of vgp against an NMOS copy of vn). The crossing ff, 0 C,
1.98 V, low C1 is the row ``settle_ff_cold``.

3. The boosted loop and the stability bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the plan the amplifier drives vgp, a weak tail sets the crossover, and a boosted tail during
power-up would push the crossover past the vr pole; the stability bench saw only the unboosted
loop. The design moved away from that topology (doc/design-notes.md): the amplifier now drives
only the gate of a regulated cascode into vd2, so its tail sets a local loop's bandwidth, and the
pull-down on vgp is a fixed, stack-set current that acts only while the kick is on, not a
boosted gm. The boosted state is still a state that power-up passes through, so the deck
``benches/stab_fast.sp`` holds fast high and repeats the stability step; its row is
``stability_fast``.
