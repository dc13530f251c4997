# Review table

Each finding of the design review of the plan (design-review.md, R1 to R7) with the run or test
that answers it and what that run gave. Runs are `signoff sim signoff/ptat_bias.toml BENCH
--corner CORNER` on the schematics (junction areas, estimated wire loads) unless named otherwise;
the sign-off run of CI repeats every row at every corner (README, Results). Figures here are from
the runs named beside them; where a corner's run is not listed, it was not run outside CI.

| id | finding | answered by | what it gave |
|---|---|---|---|
| R1 | a Miller Cc from vgp to vd2 cannot stabilise the loop | the topology changed (docs/design-notes.md, Loop topology): the amplifier drives a regulated cascode into vd2, M4 is a diode, no capacitor bridges the loop; `stability` row (stab bench, 5 % clock step) and `stability_fast` (the same with fast held high); `settle` row | @R1@ |
| R2 | the same Cc ties vdd-referred vgp to vss-referred vd2 | no Cc across the loop; vgp and vgpf carry only capacitance to vdd (Cf, gates, wire loads drawn to vdd), vn, vd2 and the output gates only to vss; `overshoot` row (step bench, 100 mV up and down), which also prints the highest kick and fast after the first step | @R2@ |
| R3 | Rf as a pfet with its gate at vss | Rf is seven nfet W=0.5 L=20 in series with gates at vdd (VGS = VSG of the mirror) and an nfet bypass; blk_output prints Rf and tau_f at every corner (`make blocks`, docs/blocks.md); crossings run once by hand | @R3@ |
| R4 | VR is not UT ln 8 in the kit | blk_core prints VR/(UT ln 8) at every corner; C1 (four 6.22 x 6.22 um MIM units) sized from it for 20 nA at tt; `iref_tt` and `iout` rows | @R4@ |
| R5 | the start-up senses its own kick and over-charges vr | kick of a limited current (16 long pfets) into vn, ended on a ratio of core currents; a stack-set vgp pull-down only while kicking; fast released from a replica of M2 (VR < ~77 % of target); `settle` and `startup` rows with the end-state checks (`settle_state`, `startup_state`), `settle_ff_cold`; clock-late (50 us) and clock-stop (100 us) runs (`make cases`, docs/cases.md) | @R5@ |
| R6 | benches "from the operating point" measure a start-up | every steady-state deck starts from design values (.ic without uic, vcg included) and benches/post.py refuses to measure unless kick and fast are low and the period averages of vr and out0 are steady (5 periods against 5, 0.2 %); tests: tests/test_measure.py::test_check_steady_still_rising_ramp_fails, tests/test_post.py::test_main_refuses_a_still_rising_vr_or_current, ::test_main_refuses_kick_or_fast_high | @R6@ |
| R7 | clock generator current and CI time do not close | clock generator with a current-limited input stage and long pull-ups for the gap, its current itemised in cells/ptat_clkgen.spice; `iq` row at tt; blk_clkgen at every corner; CI's wall time printed by .ci/run | @R7@ |
