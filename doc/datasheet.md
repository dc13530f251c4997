# ptat_bias datasheet

Clocked PTAT bias-current reference, SKY130 (sky130A), four 20 nA sinks, with a 5-bit static trim
of its switched capacitor. Every figure names the run that made it and says what it comes from:
the model (model/ptat_model.py, fed from block runs), schematics (junction areas, estimated wire
loads) or the drawn core (ptat_core and ptat_amp drawn by layout/CELL.tcl and simulated as
extracted, capacitance only; the clock generator, the start-up and the output stage stay
schematics). The sign-off runs of every row at every corner are the table under Rows.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, the substrate (all NMOS bulks) |
| clk | input | 1 MHz, 0 to vdd; the benches drive it through 1 kOhm with 5 ns edges |
| trim0..trim4 | input, static | the code of C1, trim4 the MSB, each 0 or vdd (gates only: no current while the code stands); 14 (01110) is nominal; each pin is a gate of an inverter and of a series switch in ptat_core |
| out0..out3 | output | current sinks, 20 nA x T/300.15 K nominal, from 0.4 V to vdd at the pin |

## Operation

Iref = VR_s fclk C1 (1 + eps_inj + eps_off), VR = (n/m) UT ln 8 (doc/model.md): n/m is 1.18 in
this kit (model, block 1 at tt: VR 63.39 mV against UT ln 8 = 53.8 mV), eps_inj is the charge the
switches add (+9.2 % at tt on the drawn core with the trim, most of it the trim switches' channels
and junctions), eps_off the loop's offset and gain (doc/model.md; the first start-up's VR sensor
fed about 1 nA into vr and took 4.5 % off Iref, the second design puts nothing into vr once
started: Iref at tt, 1.8 V is 21.07 nA at code 14, main, CI's run of e7334d5). Iref is PTAT and linear in fclk and in C1:

- **Clock frequency off nominal:** Iref scales with fclk, so a clock 5 % fast gives outputs 5 %
  higher. The stab bench steps the clock from 1.00 to 1.05 MHz; the loop follows with 0.028 to
  0.040 % overshoot (of the step) at the three corners (CI run of e7334d5).
- **C1 spread:** the cap_mim_m3_1 corners move C1, and so Iref, by about +/-15 % (main, CI run of
  e7334d5, code 14: +5.3 % at tt, +21.1 % at ss_cold with cap high, -8.6 % at ff_hot with cap
  low, against 20 nA x T/300.15 K; crossings with the cap corner swapped: -7.9 % at ss, 0 C,
  1.62 V, cap low and +20.3 % at ff, 70 C, 1.98 V, cap high, `make crossings`, doc/crossings.md,
  on this circuit). The trim
  takes this out (Trim, below).
- **Start-up:** every start-up action is clocked (doc/cells.md, ptat_startup). From the zero-current
  state, or on any rise of the supply, a clocked set puts the start-up in its start state; the core
  is then forced to a current near its own (M2 mirrors a replica held at a clocked bias, vr held by a
  follower, so the core cannot sprint past VR), vn, vgp with Cf, vgn, vcn and the amplifier's vcg
  are brought up by bounded clocked charges, and everything stops at once when a copy of the
  mirror's current reaches the forced level; a start that a supply rise requested is not released
  before about 12 clock periods, by which time the clocked bias is up. After a 10 us ramp to 1.62 V
  out0 first passes 10 % of its final value at 26.2 / 27.85 / 23.65 us and is within 2 % at 66.85 /
  46.45 / 49.85 us, with out0 at most 1.075 / 1.005 / 1.020 times and vr at most 1.084 / 1.062 /
  1.065 times their final values (tt / ss_cold / ff_hot; settle, CI's run of commit 7ae1884; vr's
  figure includes its clock sawtooth, about 5 %), with the clock's first edge at the ramp's start
  (a later clock phase gives a higher peak). At ff_hot out0 enters the 2 % band at about
  40 us and its overshoot then peaks at 1.020 times final, on the band's edge, so that figure reads
  about 40 or about 50 us with the time step and the integration method, at most 50.7 us; the tt
  figure moves by under 0.5 us at 5 ns and with gear (doc/design-notes.md, Start-up after a
  power-down). At 1.98 V the forced level is about 1.2 times Iref (it follows the supply, doc/design-notes.md): at ff, 0 C, 1.98 V,
  cap low out0 peaks at 1.63 times final with the clock's first edge at the ramp's start (a later
  clock phase gives a higher peak) and settles in 79.45 us (settle_ff_cold, same run); that
  peak is over the plan's 1.5 and is listed in signoff/pending. After a power-down of the running
  circuit (the supply falls to 0 V in 1 us, stays there 2 to 100 us and ramps back in 10 us, the clock running) out0 is within 2 % 75.7 to
  83.6 / 78.4 to 82.4 / 68.5 to 88.5 us after the ramp's start (power_cycle, `make power-cycle`,
  doc/power_cycle.md, on this circuit; at ff_hot with 65 us off 88.5 us at the deck's 20 ns step,
  87.1 us at 10 ns and 87.0 us with gear, ngspice on copies of the deck of CI's run of commit
  7ae1884), and 45.6 to 95.3 us at ff_hot and ss_cold with typical and with the opposite cap corner (2, 20, 65 and 100 us
  off, doc/power_cycle_crossings.md); the charge a power-down leaves lifts vr's peak to up to 1.23
  times final at the three corners and 1.26 at ss, 0 C, cap low, and out0 rises without
  overshoot. Once started the start-up draws 1.4 / 1.2 / 1.8 nA (blk_startup, istart_na,
  `make blocks`, doc/blocks.md); the count's two switches load the clock phases, which adds about
  4 nA to the supply current (main at tt: 207.3 nA, CI's run of commit 7ae1884, against 203.2 nA
  in CI's run of e7334d5, before the request).
- **Sleep state (clock stopped) and wake:** a stopped clock stops every start-up current (each is
  a clocked packet or a mirror of the clocked bias), and the start state can only be set by a clocked
  packet, so nothing fires however long the clock is away, stopped low or high. The outputs fall as
  the current collapses and never rise above their running value; when the clock returns the
  start-up runs as at power-up. Figures in the modes table below.
- **Clock late:** a clock that starts 50 us after the supply holds the outputs near zero until it
  comes, then they settle as at power-up (case_clock_late, `make cases`, doc/cases.md).

### Modes

Supply current averaged from transients (case_clock_stop: running over the 20 periods before the
stop; asleep over the second half of a 1 ms stop), the clock driver's own current excluded; wake
from the clock's return to out0 within 2 % of its value before the stop. case_clock_stop on the
circuit of commit 7ae1884 (`make sleep`, doc/sleep.md; tt / ss_cold / ff_hot).

| mode | entered by | supply current (tt / ss_cold / ff_hot) | outputs | wake |
|---|---|---|---|---|
| run | clock running | 209.2 / 193.0 / 246.5 nA | 20 nA x T/300.15 K each (trimmed) | - |
| sleep, clock held low | clock stopped low | 0.79 / 0.77 / 5.10 nA | fall to 0.19 / 0.18 / 0.28 nA within 1 ms, never above their running value | 79.8 / 70.3 / 96.7 us |
| sleep, clock held high | clock stopped high | 0.75 / 0.77 / 3.13 nA | as above | 80.7 / 71.7 / 96.2 us |
| power-up | supply ramp, clock running | - | at most 1.075 x final (1.62 V, the three sign-off corners, the clock's first edge at the ramp's start) | 66.85 / 46.45 / 49.85 us (10 us ramp to 1.62 V; CI's run of commit 7ae1884); after a power-down (1 us fall, 2 to 100 us at 0 V) at most 83.6 / 82.4 / 88.5 us (doc/power_cycle.md) |

## Trim

C1 is a base of four MIM units plus five binary groups (group k: 2^k units of one size, 1.16 um,
each group on its own series switch and pull-down, both W = 0.42 x 2^k, with its wiring evened to
2^k times group 0's), so that every LSB carries the same share of MIM, wiring and switch at every
cap corner. A group that is off has its top plate held at vss; the code is static and may be
changed while running.

- **Transfer at tt** (the whole circuit at each code, drawn core; `make trim-sweep`,
  doc/trim_sweep.md): monotonic, steps 1.84 to 1.92 % of Iref at code 14, Iref from -26.1 %
  (code 0) to +32.0 % (code 31) of its value at code 14.
- **C1's steps at every corner** (the block run of ptat_core alone, c1_codes, inside the trim
  search; rows trim_c1_step_max and trim_c1_step_min): 1.80 to 1.87 % of C1 at code 14 at tt,
  1.84 to 1.89 % at ss_cold (cap high), 1.76 to 1.85 % at ff_hot (cap low); C1 from -25.7 % to
  +31.1 % of code 14 at tt (`signoff sim signoff/ptat_bias.toml trim --corner CORNER`). At the
  crossings that pair a process with the other cap setting: 1.79 to 1.84 % at ff, 70 C, 1.62 V,
  cap low; 1.83 to 1.88 % at ff, 70 C, 1.98 V, cap high; 1.80 to 1.86 % at ss, 0 C, 1.62 V, cap
  low, the trim search landing within -0.15 to +0.85 % of 20 nA x T/300.15 K there (`make
  crossings`, doc/crossings.md).
- **How to trim** (the trim search, `benches/trim.py search`, the row trim_err): measure Iref at
  code 14; Iref is linear in C1, so the code is the one whose C1 (the block run of ptat_core at
  each code, or, without it, 14 + round((Itarget / I14 - 1) / 0.0187)) gives 20 nA x T/300.15 K;
  a second run confirms it. Trimmed and untrimmed errors at the three corners are the rows
  trim_err and iout in Rows below.
- **Over mismatch** (the search on each of 10 fixed-seed samples at tt, ff_hot and ss_cold, so on
  the lowest and highest of them, each sample's C1 steps from its own block run; `make trim-mc`,
  doc/mismatch_trim.md, this circuit): untrimmed +1.4 to +9.0 % (tt), -11.6 to -5.8 % (ff_hot),
  +16.2 to +25.7 % (ss_cold) against 20 nA x T/300.15 K; codes 10 to 13, 17 to 21 and 3 to 7;
  trimmed -0.51 to +0.85 %, -0.62 to +0.82 % and -1.60 to +0.62 %; every sample's C1 steps 1.73
  to 1.92 % of C1 at code 14, none above 2 %. Code 0 takes Iref 26.1 % under code 14 (trim
  sweep), which covers an untrimmed error up to +35 %; ss_cold's mean plus 3 sigma of these 10
  samples is +32.8 %.
- **Code steps while running** (trim_step: 15 to 16, one LSB with every bit switching, and 0 to
  31 and 31 to 0, at every corner; rows trim_step, trim_step_end, trim_step_lsb,
  trim_step_lsb_size and their kick and fast rows): out0 ends within 0.5 % of a steady run at the
  new code in the same session, a one-LSB step moves it by at least 0.9 % and settles to a tenth
  of its step, a full-scale step settles to within 2 %, and kick and fast stay low (figures in
  Rows).

## Loop stability

The IP has two feedback loops. The loop bench (`benches/loop.py`, rows `loop_*`) breaks each one
at one cut with Middlebrook's double injection, in an AC analysis at the running operating point
with C1 and its switches as their resistor 1/(fclk C1) (C1 measured at the corner; the operating
point held to the clocked circuit's Iref within 5 %), fast low (running) and high (power-up):

- **the amplifier's local loop** (vd2 -> OTA -> vcg -> Mo -> vd2, cut at Mo's gate): one
  integrating node, vcg with Ccg; no sampled node, so the clock does not bound its crossover;
- **the core's main loop** (cut at M3's gate, the kick off): positive feedback of about -9.4 dB
  (|T| 0.34) at DC, falling with frequency, with no crossover: it cannot oscillate, and the
  distance from oscillation |1 + T| stays at 0.66 or more.

| corner | fast | local fc | local phase margin | local gain margin | main T(0) | main max abs(T) | main min abs(1 + T) |
|---|---|---|---|---|---|---|---|
| tt | low / high | 45.3 / 141.5 kHz | 70.3 / 60.7 deg | 17.8 / 14.7 dB | -9.45 dB | 0.339 / 0.337 | 0.663 |
| ss_cold | low / high | 42.4 / 135.7 kHz | 71.3 / 63.7 deg | 19.0 / 15.9 dB | -9.41 dB | 0.339 / 0.340 | 0.662 |
| ff_hot | low / high | 47.6 / 144.8 kHz | 70.1 / 58.4 deg | 16.7 / 13.7 dB | -9.48 dB | 0.357 / 0.336 | 0.664 |

Rows: local phase margin at least 45 deg and gain margin at least 10 dB, fast low and high; main
loop max abs(T) at most 1 and min abs(1 + T) at least 0.5. Figures from the loop bench of CI's run
of e7334d5 (Rows), ptat_core and ptat_amp extracted. At the three crossings outside CI (ff 70 C
1.62 V; ff 70 C 1.98 V cap high; ss 0 C 1.62 V cap low) the local loop kept 58.2 to 72.6 deg and
13.8 to 18.1 dB and the main loop's max abs(T) was 0.336 to 0.337 (`make loops`, doc/loops.md);
those runs, doc/pulse.md and the pulse figures below are of the first start-up design, which the
loop benches hold off (kick low), and `make loops` was not run again. The local loop's gain and
phase: doc/img/loop_gain_local.png (Curves).

The clocked circuit answers a 1 nA, 1 us current pulse as the AC margins predict
(`benches/pulse.sp`, read against an unpulsed twin copy, `make loops`, doc/pulse.md; the loop
bench runs the same pulse on its resistor equivalent): into vd2 at tt, vd2 - vn peaks at +1.52 mV and swings back once by
0.094 of that, within 10 % after 1.5 us (resistor equivalent: +1.55 mV, 0.095, 1.5 us); out0
dips 57 pA and recovers without ringing. Into vr, out0 dips 34 pA at 16 us and recovers without
ringing in 60 us, clocked and equivalent alike.

## Model, noise and filter-corner drift

The model (doc/model.md) is held against the transistors at each corner by the row model
(`model.iref_err_pct`, at most 3 %). It takes every parameter from a run of one block at the
corner (the core alone in its loop, ptat_amp, ptat_startup and ptat_output alone, the switches'
injection) and solves the loop itself: 0.18 / 0.13 / 0.22 % from the whole circuit at tt /
ss_cold / ff_hot (`signoff sim ... model`, drawn core; doc/model.md). The noise of out0 is an
**estimate from .noise** (ngspice has no periodic noise analysis and its devices are silent in
transient; the assembled loop with C1 as its resistor 1/(fclk C1), 10 Hz to 500 kHz): about
0.074 nA rms, 0.35 % of Iref at tt (CI's run of e7334d5).

The corner of a subthreshold gm-C filter biased by an output, fo = Iref / (2 pi n_eff UT C),
moves with its own transconductor's n_eff = ID / (gm UT), since Iref/T holds within 0.4 %. The
model runs two transconductors alone at Iref over 0 to 70 C (model at each corner, CI's run of
e7334d5):

| transconductor at Iref | inversion coefficient, 0 / 70 C | n_eff, 0 / 70 C | fo drift, 0 to 70 C |
|---|---|---|---|
| pfet_01v8 W=4 L=2, diode (the benches' load) | 1.41 / 0.96 (moderate) | 2.28 / 2.05 | +9.8 % tt, +8.9 % ss_cold, +10.8 % ff_hot |
| nfet_01v8 pair W=10 L=2 each side, Iref/2 a side | 0.20 / 0.18 (weak) | 1.42 / 1.41 | +0.10 % tt, +0.14 % ss_cold, +0.05 % ff_hot |

A weak-inversion transconductor keeps the corner within 0.2 % over temperature; one in moderate
inversion drifts with its falling n_eff.

## Rows

Every row of the sign-off configurations at every corner, as the sign-off command judged it; the
column 'simulated on' gives the source of each figure (extracted cells and schematics; the model
row compares the model with the transistors). Written by scripts/results_table.py, as the
README's Results.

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

## Figures

Further figures:

| figure | value | run |
|---|---|---|
| core's branch current against 20 nA x T/300.15 K, core and amplifier alone, extracted | +4.9 % (tt), +20.8 % (ss_cold), -9.4 % (ff_hot) | core (CI run of 7ae1884, signoff/ptat_core.toml) |
| Iref at tt, 1.8 V, 27 C, code 14 | 21.07 nA | main, tt (CI run of 7ae1884) |
| quiescent current at tt (clock generator included, outputs excluded) | 207.3 nA | main, tt (CI run of 7ae1884) |
| trimmed accuracy (trim search) against untrimmed (code 14) | -0.55 / +0.31 / -0.17 % against +5.3 / +21.1 / -8.6 % (tt / ss_cold / ff_hot) | trim and main (CI run of 7ae1884) |
| model against transistors (mean Iref), every parameter from a single-block run | 0.18 / 0.14 / 0.21 % (tt / ss_cold / ff_hot) | model (CI run of 7ae1884) |
| local loop: crossover, phase margin, gain margin, fast low / high | 42.4 to 47.6 / 135.7 to 144.8 kHz, 70.1 to 71.3 / 58.4 to 63.7 deg, 16.7 to 19.0 / 13.7 to 15.9 dB over the three corners | loop (CI run of e7334d5) |
| main loop: largest abs(T), least abs(1 + T) | 0.336 to 0.357, 0.662 to 0.664 (no crossover) | loop (CI run of e7334d5) |
| start-up's own current after start | 1.4 nA (tt), 1.2 nA (ss_cold), 1.8 nA (ff_hot) | blk_startup (`make blocks` on the circuit of commit 7ae1884, doc/blocks.md) |
| clock generator: non-overlap gap, current | 3.9 ns, 106 nA (tt); 2.6 ns, 143 nA (ff_hot) | blk_clkgen (doc/blocks.md) |
| output filter tau_f | 7.6 us (tt), 6.5 us (ss_cold), 11.0 us (ff_hot) | blk_output (doc/blocks.md) |
| output compliance, 0.4 V to vdd | 0.17 to 0.33 % change | blk_output (doc/blocks.md) |
| settling after a 10 us ramp to 1.62 V, the clock's first edge at the ramp's start | 66.85 us (tt), 46.45 us (ss_cold), 49.85 us (ff_hot, on the band's edge, see Start-up); first current 26.2 / 27.85 / 23.65 us | settle (CI run of 7ae1884) |
| supply current asleep (clock stopped 1 ms, low / high) | 0.79 / 0.75 nA (tt), 0.77 / 0.77 nA (ss_cold), 5.10 / 3.13 nA (ff_hot) | case_clock_stop (`make sleep` on the circuit of commit 7ae1884, doc/sleep.md) |
| layout area | ptat_core 7020 um^2 (92.2 x 76.2 um, C1 trim included), ptat_amp 967 um^2 (32.5 x 29.7 um) | signoff run signoff/ptat_core.toml |
| noise of out0, estimate from .noise | about 0.074 nA rms, 0.35 % of Iref, 10 Hz to 500 kHz (model) | model, tt, drawn core (CI run of e7334d5) |

## Curves

The first three curves and the loop gain were written by `scripts/plots.py` from the waveforms of
CI's whole run of .ci/run on a clean clone of commit 7ae1884, ptat_core and ptat_amp extracted,
the other blocks schematics. The trim transfer is from `make trim-sweep` (doc/trim_sweep.md, run on
the circuit of commit 2030d01; the core, the amplifier, the clock generator and the output stage
are unchanged since, the start-up not), the layout plots from `layout/plot_layout.py CELL` after `make layout`.

![Iref against temperature](img/iref_vs_temperature.png)

![Power-up](img/power_up.png)

![Output current over five periods](img/ripple_tt.png)

![Trim transfer at tt](img/trim_transfer.png)

![Local loop gain and phase](img/loop_gain_local.png)

![Layout of ptat_core](img/ptat_core_layout.png)

![Layout of ptat_amp](img/ptat_amp_layout.png)
