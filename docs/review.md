# Review table

Each finding of the design review of the plan (design-review.md, R1 to R7) with the run or test
that answers it and what that run gave. Runs are `signoff sim signoff/ptat_bias.toml BENCH
--corner CORNER` on the schematics (junction areas, estimated wire loads) unless named otherwise;
the sign-off run of CI repeats every row at every corner (README, Results: the run of commit
2ecff21). Figures here are from the runs named beside them; where a corner's run is not listed,
it was not run outside CI. mismatch (50 samples, tt): sigma/mean 0.033, met (limit 0.05), the
stretch 0.0267 missed (CI run).

| id | finding | answered by | what it gave |
|---|---|---|---|
| R1 | a Miller Cc from vgp to vd2 cannot stabilise the loop | the topology changed (docs/design-notes.md, Loop topology): the amplifier drives a regulated cascode into vd2, M4 is a diode, no capacitor bridges the loop; `stability` row (stab bench, 5 % clock step) and `stability_fast` (the same with fast held high); `settle` row | stability (overshoot of vgp's period average past its new level, share of the step): 0.026 % tt, 0.058 % ss_cold, 0.036 % ff_hot; stability_fast: 0.020 % tt, 0.030 % ss_cold, 0.038 % ff_hot (stab, stab_fast); settle at 1.62 V: 109.5 us tt, 113.4 us ss_cold, 107.9 us ff_hot (settle); CI run: stability 0.027 / 0.062 / 0.022 %, stability_fast 0.020 / 0.042 / 0.037 % |
| R2 | the same Cc ties vdd-referred vgp to vss-referred vd2 | no Cc across the loop; vgp and vgpf carry only capacitance to vdd (Cf, gates, wire loads drawn to vdd), vn, vd2 and the output gates only to vss; `overshoot` row (step bench, 100 mV up and down), which also prints the highest kick and fast after the first step | overshoot_pct 5.4 % tt, 6.1 % ss_cold, 4.9 % ff_hot (limit 10); highest kick after the steps 4.5e-5 V (tt), 3.2e-5 V (ss_cold), 6.1e-5 V (ff_hot), highest fast 1.1e-4 V, 1.1e-4 V, 1.2e-4 V: neither rose (step) |
| R3 | Rf as a pfet with its gate at vss | Rf is seven nfet W=0.5 L=20 in series with gates at vdd (VGS = VSG of the mirror) and an nfet bypass; blk_output prints Rf and tau_f at every corner (`make blocks`, docs/blocks.md); crossings run once by hand | tau_f 6.0 us tt, 5.3 us ss_cold, 7.9 us ff_hot, Rf 3.8 / 3.1 / 5.6 MOhm, with fast high 0.03 us; crossings, ad hoc by the block's first cut (M6 and outputs then at L=20): 3.7 to 11.6 us (blk_output, docs/blocks.md; cells/ptat_output.spice) |
| R4 | VR is not UT ln 8 in the kit | blk_core prints VR/(UT ln 8) at every corner; C1 (four 6.22 x 6.22 um MIM units) sized from it for 20 nA at tt; `iref_tt` and `iout` rows | VR/(UT ln 8) 1.180 tt, 1.189 ss_cold, 1.170 ff_hot (VR 63.5, 58.2, 72.0 mV); C1 = 4 x 6.22 x 6.22 um gives Iref 19.99 nA at tt; iout -0.05 % tt, +15.4 % ss_cold, -14.0 % ff_hot (blk_core, main) |
| R5 | the start-up senses its own kick and over-charges vr | kick of a limited current (16 long pfets) into vn, ended on a ratio of core currents; a stack-set vgp pull-down only while kicking; fast released from a replica of M2 (VR < ~77 % of target); `settle` and `startup` rows with the end-state checks (`settle_state`, `startup_state`), `settle_ff_cold`; clock-late (50 us) and clock-stop (100 us) runs (`make cases`, docs/cases.md) | settle 109.5 / 113.4 / 107.9 us at 1.62 V (tt / ss_cold / ff_hot), settle_ff_cold 94.9 us, startup 4.8 us after the 1 ms ramp's end at tt; every end state within 0.001 % of its reference copy with kick and fast low; clock late: settled 93 / 49 / 111 us after the clock's first edge, but out0 peaked at 95 / 31 / 160 nA before it (the plan wanted at or below target: not met, listed in signoff/pending); clock stopped for 100 us: out0 fell to 2.6 / 2.5 / 2.9 nA, never above its steady value, and settled 146 / 139 / 157 us after the clock's return (docs/cases.md) |
| R6 | benches "from the operating point" measure a start-up | every steady-state deck starts from design values (.ic without uic, vcg included) and benches/post.py refuses to measure unless kick and fast are low and the period averages of vr and out0 are steady (5 periods against 5, 0.2 %); tests: tests/test_measure.py::test_check_steady_still_rising_ramp_fails, tests/test_post.py::test_main_refuses_a_still_rising_vr_or_current, ::test_main_refuses_kick_or_fast_high | every steady-state run printed kick_max_v, fast_max_v and vr_mv and passed the check; the line bench's first 100 us plateaus failed it (vr moved 0.42 % between windows) and became 150 us (docs/design-notes.md); the tests named pass (pytest) |
| R7 | clock generator current and CI time do not close | clock generator with a current-limited input stage and long pull-ups for the gap, its current itemised in cells/ptat_clkgen.spice; `iq` row at tt; blk_clkgen at every corner; CI's wall time printed by .ci/run | iq 172 nA at tt (main, limit 500); clock generator 106 nA at tt, 88 nA ss_cold, 143 nA ff_hot, gap 3.9 / 6.8 / 2.6 ns (blk_clkgen); the start-up draws 12.4 nA at tt, over its 5 nA budget (blk_startup); CI's wall time: 1944 s for the whole .ci/run on a clean clone of commit 2ecff21, 8 cores (its sign-off spec check 1860 s; the long poles are the startup bench, 1.3 ms of two circuits, run at reltol 1e-3 after a first try at 1e-4 passed `signoff sim`'s 30-minute limit, and the 50 mismatch samples) |
