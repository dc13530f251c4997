# ptat_bias

ptat_bias is a clocked PTAT bias-current reference for SKY130 (sky130A: nfet_01v8, pfet_01v8,
cap_mim_m3_1). It sinks four 20 nA currents for subthreshold gm-C filters, so that their corner
frequency stays fixed over temperature. The tens-of-megaohm resistor of a weak-inversion
beta-multiplier is replaced by a capacitor C1 switched at the 1 MHz clock, Iref = VR fclk C1 with
VR = (n/m) UT ln 8. C1 is a base plus five binary groups of one unit cap size on static trim pins
(trim4..trim0, code 14 nominal, about 1.85 % a step at every corner, -26 % to +32 %), so that the
cap corners and mismatch can be trimmed to within 2 % of 20 nA x T/300.15 K. The start-up acts
on clocked charge alone: it forces the core to a current near its own with vr held by a follower
(so the core cannot sprint past VR), brings every slow node up by a bounded clocked charge, and
lets go at once when the mirror reaches the forced level; a rise of the supply requests a start
whatever charge a power-down left on the slow nodes and holds it for at least about 12 clock
periods, by which time its clocked bias is up. After a 10 us ramp to 1.62 V the outputs are within
2 % of final in about 46 to 67 us at tt and ss_cold and in 40 or 50 us at ff_hot (out0's
overshoot there peaks on the band's edge), out0 peaking at most 1.075 x final on the way, at the
three sign-off corners, with the clock's first edge at the ramp's start; the peak depends on the
clock's phase against the ramp and is higher at other process and temperature points (own rows at most 75 us, out0's
peak 1.5 x and vr's 1.1 x; figures in doc/datasheet.md; at 1.98 V and 0 C out0 peaks higher, see
signoff/pending); after a power-down of the running circuit (a 1 us fall, 2 to 100 us at 0 V, the
same ramp) in 68.5 to 88.5 us at the three corners and 45.6 to 95.3 us at four crossings (ff_hot
and ss_cold with typical and with the opposite cap corner), vr peaking at up to 1.26 x final
(doc/power_cycle.md, doc/power_cycle_crossings.md). A stopped clock, low or high, is the IP's
sleep state (under 1 nA at tt): with no clock edges no start-up current can flow, so the outputs
stay at or below their running value however long the clock is away, and settle again when it
returns. The core and its error amplifier are drawn (Magic Tcl scripts
from the kit's device generators; the 1:8 pair and the PMOS mirror in common centroid) and every whole-circuit row is simulated on their extracted
netlists. The amplifier's local loop keeps at least 58 deg of phase margin and 13.7 dB of gain
margin at every corner with fast low or high, and the core's main loop, positive feedback, stays
below 0.34 in magnitude at every frequency (the loop bench, an AC analysis with C1 as its resistor;
the clocked circuit answers a current pulse as those margins predict). Supply 1.62 to 1.98 V, 0 to 70 C. The specification's figures are the locked limits that
the sign-off configurations include (`signoff/ptat_bias.limits.toml`,
`signoff/ptat_core.limits.toml`). Datasheet: `doc/datasheet.md`.

## Block diagram

```
 clk ─> ptat_clkgen ─> phi1 phi1b phi2 phi2b
                            │
   ┌──────────── ptat_core ─┴──────────────────────┐            ptat_output
   │ M3 x2 ─┬─ M4 x2 (diode, vgp), D A B B A D      │   vgp ─[Rf: 7 long nfets, gates at vdd]─ vgpf ── M5 x2 ─> M6
   │ M1 diode (vn)    M2 x8 (drain vd2, source vr)  │   fast ─ bypass of Rf     Cf to vdd          │ cascoded
   │ vr: CA to vss; C1 via S1/S2: 4 base units and  │
   │ five binary groups on trim0..trim4 (static)    │                                               └> out0..out3
   └──┬───────────┬──────────┬──────────┬──────────┘
      vn          vd2        vgp        vr
      │            │          ▲          │
      └─ ptat_amp: OTA on (vn, vd2) drives Mo from vgp into vd2 (regulated cascode: vd2 = vn);
      │            tail mirrored from vn, boosted while fast
      └─ ptat_startup (vn vr vgp vgn vcn vbn, phases): from zero current or on a supply rise, a
                   clocked set; then a forced state (M2 mirrors a replica at a clocked bias, vr
                   held), clocked packets into vn, vgn, vcn, pulls on vgp, the amplifier's tail from
                   the bias, fast; one release when a copy of M4 reaches the forced level (after
                   a supply rise, not before about 12 clock periods)
```

The top cell `cells/ptat_bias.spice` (ports `vdd vss clk trim0 trim1 trim2 trim3 trim4 out0 out1
out2 out3`) only wires the five blocks, one hand-written SPICE subcircuit each in `cells/`, with the reasons for their sizes beside
the devices.

## Results

<!-- results:begin -->
Written by `scripts/results_table.py` from CI's whole run of .ci/run on a clean clone of commit 7ae1884 (wall time 1439 s, 8 cores, empty HOME) (2026-12-26). Each figure is from transistors: the column 'simulated on' says which cells were extracted from their layouts (capacitance only) and which were schematics (junction areas, estimated wire loads); the run of each row is the bench its figure names. Status is the sign-off command's; `open` rows stand in `signoff/pending` with their reason.

`signoff/ptat_bias.toml`, verdict PASS:

| row | figure (bench.name) | limit | tt | ss_cold | ff_hot | simulated on | status |
|---|---|---|---|---|---|---|---|
| iref_tt | main.iref_nA | >= 18 and <= 22 nA | 21.07 | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| iout | main.iout_dev_pct | >= -25 and <= 25 % | 5.327 | 21.14 | -8.599 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| ptat | ptat.ptat_dev_pct | <= 3 % | 0.3544 | 0.3571 | 0.3935 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle | settle.settle_us | <= 150 us | 66.85 (vdd=1.62) | 46.45 (vdd=1.62) | 49.85 (vdd=1.62) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| overshoot | step.overshoot_pct | <= 10 % | 5.374 | 6.07 | 4.752 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| ripple | main.ripple_pct | <= 5 % | 0.9592 | 1.859 | 1.094 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| ripple_stretch | main.ripple_pct | <= 2 (stretch) % | 0.9592 | 1.859 | 1.094 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | stretch: met |
| line | line.line_pct_per_V | <= 3 %/V | 1.855 | 1.904 | 1.766 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| iq | main.iq_nA | <= 500 nA | 207.3 | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| mismatch | mc.iref_nA | sigma/mean <= 0.05, 50 samples  | 0.03509 | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| mismatch_stretch | mc.iref_nA | sigma/mean <= 0.02666, 50 samples (stretch)  | 0.03509 | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | stretch: missed |
| stability | stab.overshoot_pct | <= 20 % | 0.03473 | 0.103 | 0.06542 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| startup | startup.settle_us | <= 150 us | 2.9 | -9.75 | 6.65 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| model | model.iref_err_pct | <= 3 % | 0.1842 | 0.1372 | 0.2102 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle_state | settle.final_vs_steady_pct | >= -2 and <= 2 % | 0.005058 (vdd=1.62) | 0.01496 (vdd=1.62) | 0.005194 (vdd=1.62) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| startup_state | startup.final_vs_steady_pct | >= -2 and <= 2 % | -0.003474 | -0.1222 | -0.02615 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle_ff_cold | settle.settle_us | <= 150 us | not run | not run | 79.45 (temp=0 vdd=1.98) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| stability_fast | stab_fast.overshoot_pct | <= 20 % | 0.04546 | 0.138 | 0.04037 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_err | trim.trim_err_pct | >= -2 and <= 2 % | -0.554 | 0.3051 | -0.1674 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_c1_step_max | trim.c1_step_max_pct | <= 2 % | 1.867 | 1.892 | 1.865 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_c1_step_min | trim.c1_step_min_pct | >= 0.001 % | 1.801 | 1.845 | 1.753 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step | trim_step.settle_us | <= 150 us | 55.7 (trim_case=2), 69.25 (trim_case=3) | 49.45 (trim_case=2), 61.95 (trim_case=3) | 66.55 (trim_case=2), 82.65 (trim_case=3) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_end | trim_step.end_vs_dest_pct | >= -0.5 and <= 0.5 % | -0.006598 (trim_case=1), -0.003205 (trim_case=2), -0.01538 (trim_case=3) | 0.01185 (trim_case=1), 0.009899 (trim_case=2), 0.02562 (trim_case=3) | -0.0358 (trim_case=1), -0.01676 (trim_case=2), -0.09643 (trim_case=3) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_kick | trim_step.kick_max_v | <= 0.2 V | 4.068e-05 (trim_case=2), 4.139e-05 (trim_case=3) | 3.177e-05 (trim_case=2), 3.246e-05 (trim_case=3) | 5.844e-05 (trim_case=2), 5.661e-05 (trim_case=3) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_fast | trim_step.fast_max_v | <= 0.2 V | 5.269e-05 (trim_case=2), 5.402e-05 (trim_case=3) | 2.9e-05 (trim_case=2), 2.216e-05 (trim_case=3) | 7.873e-05 (trim_case=2), 7.364e-05 (trim_case=3) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_lsb | trim_step.settle_fine_us | <= 150 us | 40.95 (trim_case=1) | 11.65 (trim_case=1) | 58.9 (trim_case=1) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_lsb_size | trim_step.step_pct | >= 0.9 % | 1.856 (trim_case=1) | 1.937 (trim_case=1) | 1.701 (trim_case=1) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_lsb_kick | trim_step.kick_max_v | <= 0.2 V | 4.069e-05 (trim_case=1) | 3.191e-05 (trim_case=1) | 5.664e-05 (trim_case=1) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_lsb_fast | trim_step.fast_max_v | <= 0.2 V | 5.257e-05 (trim_case=1) | 2.681e-05 (trim_case=1) | 7.368e-05 (trim_case=1) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle_plan | settle.settle_us | <= 75 us | 66.85 (vdd=1.62) | 46.45 (vdd=1.62) | 49.85 (vdd=1.62) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle_out0_peak | settle.out0_peak_ratio | <= 1.5  | 1.075 (vdd=1.62) | 1.005 (vdd=1.62) | 1.02 (vdd=1.62) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle_vr_peak | settle.vr_peak_ratio | <= 1.1  | 1.084 (vdd=1.62) | 1.062 (vdd=1.62) | 1.065 (vdd=1.62) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle_power_cycle | power_cycle.settle_us | <= 150 us | 77.75 (off_us=65 vdd=1.62) | 80 (off_us=65 vdd=1.62) | 88.5 (off_us=65 vdd=1.62) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| sleep_peak | case_clock_stop.sleep_peak_ratio | <= 1.01  | 1 (stop_level=0), 1 (stop_level=1) | 1 (stop_level=0), 1 (stop_level=1) | 0.9995 (stop_level=0), 0.9995 (stop_level=1) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| sleep_gate | case_clock_stop.gate_max_v | <= 0.2 V | 1.828e-05 (stop_level=0), 5.226e-05 (stop_level=1) | 1.016e-05 (stop_level=0), 3.346e-05 (stop_level=1) | 2.392e-05 (stop_level=0), 7.396e-05 (stop_level=1) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| sleep_wake | case_clock_stop.settle_us | <= 150 us | 79.8 (stop_level=0), 80.75 (stop_level=1) | 70.35 (stop_level=0), 71.75 (stop_level=1) | 96.7 (stop_level=0), 96.2 (stop_level=1) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_op | loop.op_vs_tran_lo_pct | >= -5 and <= 5 % | -0.2206 | 0.03071 | -0.431 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_op_fast | loop.op_vs_tran_hi_pct | >= -5 and <= 5 % | -0.2635 | 0.006536 | -0.5198 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_local_pm | loop.local_pm_lo_deg | >= 45 deg | 70.33 | 71.28 | 70.15 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_local_pm_fast | loop.local_pm_hi_deg | >= 45 deg | 60.73 | 63.72 | 58.4 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_local_gm | loop.local_gm_lo_db | >= 10 dB | 17.77 | 18.96 | 16.68 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_local_gm_fast | loop.local_gm_hi_db | >= 10 dB | 14.7 | 15.89 | 13.74 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_main_t | loop.main_tmax_lo | <= 1  | 0.3382 | 0.3383 | 0.3561 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_main_t_fast | loop.main_tmax_hi | <= 1  | 0.3371 | 0.3402 | 0.3358 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_main_sep | loop.main_min_one_plus_t_lo | >= 0.5  | 0.663 | 0.6617 | 0.6642 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| loop_main_sep_fast | loop.main_min_one_plus_t_hi | >= 0.5  | 0.663 | 0.6617 | 0.6642 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |

`signoff/ptat_core.toml`, verdict PASS:

| row | figure (bench.name) | limit | tt | ss_cold | ff_hot | simulated on | status |
|---|---|---|---|---|---|---|---|
| core_iref | core.iref_dev_pct | >= -25 and <= 25 % | 4.868 | 20.8 | -9.366 | extracted ptat_core, ptat_amp | met |

Other open items of signoff/pending (parts not built yet and figures of the plan not met, under keys with no colon): `mismatch_stretch`: stretch row, gates nothing, missed: sigma/mean of Iref 0.0351 over 50 samples at tt (mc, seed 1, CI run of commit 7ae1884, drawn core extracted, C1 at code 14; limit 0.02666, the locked row's 0.05 is met; 0.0293 in CI's run of 5830f5b, 0.0344 in 2f10cd9's and 0.0304 in 4e5ced8's, each change of the start-up's netlist reordering the draws). Attempts: three on ptat_output alone (best 0.0246, not kept: ripple tripled, 59 nA more iq, tt only; doc/design-notes.md, Mismatch) and one at the core, kept: M3 and M4 two units each in common centroid, M5 two units, which gave 0.0264 (seed 1, before the trim's one-unit redraw), 0.0304 (seed 1) and 0.0261 (seed 2, signoff sim --seed 2) on the final netlist: 0.0284 over those 100 samples, no clear gain on one unit a device (0.0284, CI run of b733cef); every change of a netlist reorders the draws, and a 50-sample sigma carries about 10 % of its own spread. Left: M1/M2 at twice the area and four units a mirror device, each with its cost in gate load, ripple (M5) and settle (doc/design-notes.md, Drawn core, second pass); `ripple_stretch`: stretch row, gates nothing, not taken as met: main's ripple reads 0.96 / 1.86 / 1.09 % (tt / ss_cold / ff_hot; CI run of commit 7ae1884; 0.96 / 1.77 / 1.10 % in 5830f5b's), under the 2 % stretch, against 1.59 / 1.93 / 2.16 % in CI's run of 2f10cd9 on the same core and output stage (2.28 % at ss_cold in 4e5ced8's, 0.28 to 0.42 % before the mirror split). The change between those runs (the start-up's power-up request and its count, two switches on phi1b and phi2b) should not halve the output's ripple, and the figure has not been shown to converge with the time step or the integration method (design review R30), so the best figure is not a met one. Bursts of about 0.3 ns at the clock generator's edges couple through M5's doubled drain capacitance into vgn and the cascode nodes, and the trapezoidal method's step-to-step alternation multiplies them; levers tried by hand are in doc/design-notes.md (Drawn core, second pass); `startup_peak_high_supply`: the plan's out0 peak of at most 1.5 x final is met at 1.62 V at every corner (settle_out0_peak: 1.075 / 1.005 / 1.020, CI run of commit 7ae1884) but not at 1.98 V: out0 peaks at 1.63 x final at ff, 0 C, 1.98 V, cap low (settle_ff_cold, same run, 79.45 us to settle, within its 150 us) and at 1.49 x at tt, 0 C, 1.98 V (settle, signoff sim on the circuit of commit 7ae1884), both with the clock's first edge at the ramp's start (a later clock phase gives a higher peak). The start-up's forced level 4 Ib comes from a clocked bias Iq = Cq vdd fclk, so it grows with the supply against Iref = C1 VR fclk (about 1.0 Iref at 1.62 V, 1.2 at 1.98 V). Attempts: Cq of 3.4 x 3.4 um gave 1.51 x there (scratch deck), but left ff_hot at 1.62 V slower; 3.6 x 3.6 um (kept) gave 1.89 x with a kick of 4.5 x 4.5 um, and gives 1.63 x with the kick of 5 x 5 um (kept). Left: a bias that follows VR rather than vdd (Cq charged to the follower's b, which needs a bootstrap from zero) (doc/design-notes.md, Start-up, second design); `startup_release_mc`: over 50 mismatch samples at tt and at ff_hot (make startup-mc, doc/mismatch_startup.md, blk_startup at the corner's supply, on this circuit) the release comparator lets vgp pass its final level by 14.5 mV mean, sigma 4.7 mV at tt and by 17.3 mV mean, sigma 8.6 mV at ff_hot (1.98 V; the forced level follows the supply, see startup_peak_high_supply), against the 14 mV (M4 at 1.5 x its final current) that 4 sigma should clear: 27 of 50 samples above it at tt and 36 of 50 at ff_hot (the mismatch configuration's own row, sigma at most 3.5 mV, fails, so signoff sim exits 1 on these runs). On the same 50 draws at ff_hot with the power-up request tied to vss (Creq's top plate on vss: scripts/samples.py on a patched copy, outside the repository) each of the 45 samples that released normally in both gave the same release to within 0.53 mV and 0.02 us, so the request moves no release. 4 of the 100 samples (all at ff_hot) show the start state pulse during the supply ramp, before any charge moved (the first release 5.5 to 5.6 us after the ramp's start; the copy with the request tied to vss shows it in 4 samples too, 3 of them the same); each then started again from its zero-current state or on the power-up request and ended steady, but the bench reads the first release, so their release figures are not those of the real one (without them ff_hot reads 19.0 mV mean, sigma 6.5 mV, 36 of 46 above 14 mV). The decision itself keeps its margin: held in the start state M4's copy reaches 3.4 to 3.6 times the release threshold, so no sample failed to release, and all 40 power-up samples settle in at most 71.25 us against the plan's 112 us (make powerup-mc, doc/mismatch_powerup.md, on this circuit). Left: the bias mirror pd8 (W=1 L=2 pfets, about 12 % sigma in current by the kit's Pelgrom figure, estimate) is the largest term; larger units slow the bias's rise (doc/design-notes.md, Start-up, second design).
<!-- results:end -->

## Release

Signed off, not released. CI's run of .ci/run on a clean clone of commit 7ae1884 (1439 s) gave
SIGNOFF PASS on both configurations, `signoff/ptat_bias.toml` and `signoff/ptat_core.toml` (Results
above). `signoff run --release` admits no open item, and `signoff/pending` holds four: two stretch
rows (mismatch, missed; ripple, under its stretch in that run but not shown to converge) and two
figures of the start-up's plan (out0's peak at 1.98 V, the release point over mismatch); the plan's
enable pin and supply-rejection rows are not built yet. It was last run on commit b733cef.

## Use

Set up, then run the main job (the unit tests, the whole sign-off on each configuration in
`signoff/`, and the list of open items):

```
python3 -m pip install -r requirements.txt
make test
```

Other targets: `make sim` (the main bench at tt: Iref, the four outputs, ripple and iq),
`make layout` (the drawn cells into `build/gds`), `make loops` (the clocked pulse cross-check at the three corners,
`doc/pulse.md`, and the loop-gain bench and the pulse at the crossings outside CI, `doc/loops.md`), `make blocks` (block benches at every corner,
written to `doc/blocks.md`), `make cases` (the clock-late run at every corner, written to
`doc/cases.md`), `make crossings` (`doc/crossings.md`), `make sleep` (the clock
stopped for 1 ms low and high, then the wake, at the three corners and at the four crossings of
ff_hot and ss_cold with typical and with their own cap corners, `doc/sleep.md`), `make power-cycle`
(power-up after a power-down: the running circuit falls to 0 V in 1 us, stays off for 2 to 100 us
and ramps back with the clock running, at the three corners, `doc/power_cycle.md`, and four of those
off times at the same four crossings, `doc/power_cycle_crossings.md`), `make startup-mc` (the
start-up in place, blk_startup, over 50 mismatch samples at tt and ff_hot, `doc/mismatch_startup.md`) and
`make powerup-mc` (power-up at 1.62 V over 20 mismatch samples at tt and ss_cold,
`doc/mismatch_powerup.md`), `make trim-sweep` (the whole circuit at each of the 32 trim codes at
tt, `doc/trim_sweep.md`) and `make trim-mc` (the trim search over 10 mismatch samples at tt,
ff_hot and ss_cold, with each sample's C1 steps, `doc/mismatch_trim.md`). `.ci/run` installs what
CI needs and runs `make test`. `doc/blocks.md`, `doc/cases.md`, `doc/crossings.md`,
`doc/sleep.md`, the two power-cycle records and the two power-up and start-up mismatch records
are of this circuit (the start-up's second design with its power-up request and least duration);
`doc/loops.md`, `doc/pulse.md`, `doc/trim_sweep.md` and `doc/mismatch_trim.md` are of the
first start-up design and were not run again (that design's VR sensor took about 1 nA from vr,
so their Iref figures sit about 5 % under today's).

The IP holds no synthesisable logic: the trim code is static (each pin tied to 0 or vdd, or set
once by the system), its switches and their inverters are transistors in ptat_core, and the clock
generator and the start-up's gates are transistors of their cells; so it has no logic bench and no
OpenROAD flow.

Required tools: GNU make; Python 3.11 with the packages of `requirements.txt`; ngspice 45; Magic
(the layouts; the sign-off's DRC and LVS also use KLayout and netgen); the sky130A kit under
`$PDK_ROOT`; and `signoff`, the machine's sign-off command, which runs every
bench at the corners and judges each figure against the locked limits. Its last line is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list of open items, `signoff/pending`, which `make test` prints; `SIGNOFF FAIL` fails CI.

## Layout of the repository

- `cells/`: the five blocks and the top cell (hand-written SPICE).
- `benches/`: plain ngspice decks; `benches/inc/` holds the shared rig (supply through 10 Ohm, clock
  through 1 kOhm with 5 ns edges, diode-connected pfet loads), the design-value initial
  conditions (as .ic, and as a hold at the operating point of the power-up decks' steady run)
  and the clock-late case's reference copy; `benches/measure.py` and `benches/post.py` are the
  measurements (period average, ripple, settling, overshoot, steadiness), tested in `tests/`;
  `benches/whole.py` runs the whole circuit from a command bench, and `benches/trim.py` is the trim
  search (the row `trim_err`) and the 32-code sweep; `benches/loop.py` is the loop-gain bench (AC at
  the running operating point, C1 as 1/(fclk C1), Middlebrook's double injection at Mo's gate and at
  M3's gate; margins in `benches/loopgain.py`) and `benches/pulse.sp` the clocked pulse cross-check.
- `layout/`: Magic Tcl scripts of the drawn cells ptat_core and ptat_amp, from the kit's device
  generators, built by `make layout` into `build/gds` (git-ignored: no GDS is committed);
  `layout/plot_layout.py` draws their PNGs in `doc/img`.
- `signoff/`: the configurations (`ptat_bias.toml`, the whole circuit; `ptat_core.toml`, the drawn
  core with its amplifier), their locked limits (copies, not edited here) and `pending`.
- `model/`: the Python model (`ptat_model.py`, numpy and scipy), its reader of C1 and CA in the
  core's netlist (`core_netlist.py`) and its command bench (`model_bench.py`, the row `model`, with
  its block decks in `model/decks/`: each parameter from a run of one block, the assembled loop
  only as a cross-check); `doc/model.md` gives its equations and figures.
- `crossings/`: the corners outside CI that `make crossings`, `make loops`, `make sleep` and
  `make power-cycle` run.
- `mismatch/`: the configuration of the mismatch runs outside CI (`make startup-mc`,
  `make powerup-mc`, `make trim-mc`).
- `scripts/`: `record.py` (the block, case, crossing, loop, sleep and power-cycle tables), `samples.py` (the mismatch
  tables, every sample listed), `results_table.py` (the README's results) and `plots.py` (the
  datasheet's curves).
- `tests/`: unit tests of the measurements (`tests/cases/` holds their inputs) and the planted
  faults (`tests/faults/`).
- `doc/`: the one documentation folder: `datasheet.md` (its curves in `doc/img`),
  `design-notes.md` (each failure met: what, cause, fix), `design_review.rst` (the review table:
  each finding of the design review and each case of the second review, with the run that answers
  it), `cells.md` (notes on the cells: structure, itemised charge and runs), `model.md` (the
  model's equations, the block runs that feed it and its figures), and the generated
  `blocks.md`, `cases.md`, `crossings.md`, `loops.md`, `pulse.md`, `sleep.md`,
  `power_cycle.md`, `power_cycle_crossings.md`, `trim_sweep.md` and the `mismatch_*.md` tables
  (their make targets);
  `doc/img` holds the datasheet's curves (`scripts/plots.py`) and the layout plots.
