# ptat_bias

ptat_bias is a clocked PTAT bias-current reference for SKY130 (sky130A: nfet_01v8, pfet_01v8,
cap_mim_m3_1). It sinks four 20 nA currents for subthreshold gm-C filters, so that their corner
frequency stays fixed over temperature. The tens-of-megaohm resistor of a weak-inversion
beta-multiplier is replaced by a capacitor C1 switched at the 1 MHz clock, Iref = VR fclk C1 with
VR = (n/m) UT ln 8. C1 is a base plus five binary groups of one unit cap size on static trim pins
(trim4..trim0, code 14 nominal, about 1.85 % a step at every corner, -26 % to +32 %), so that the
cap corners and mismatch can be trimmed to within 2 % of 20 nA x T/300.15 K. A current-sensed start-up kicks the loop through a limited current, holds it
in a fast mode while it is far from target, and turns itself off, so that the outputs are back
within 2 % of final in well under 150 us after a 10 us power-up ramp (settle row; figures in
Results). A stopped clock is the IP's sleep state: the kick is enabled only while a clock-present
flag is up, so the outputs stay at or below their steady value however long the clock is away,
and settle again when it returns. The core and its error amplifier are drawn (Magic Tcl scripts
from the kit's device generators; the 1:8 pair and the PMOS mirror in common centroid) and every whole-circuit row is simulated on their extracted
netlists. Supply 1.62 to 1.98 V, 0 to 70 C. The specification's figures are the locked limits that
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
      └─ ptat_startup (vn, vr, vgp, phi1b, phi2b): kick (limited current into vn, stack-set
                   pull-down on vgp) while the mirror carries little of the diode's current and a
                   clock-present flag (pumped by the phases) is up; fast while VR < ~77 % of its
                   target (a replica of M2 against one of M1)
```

The top cell `cells/ptat_bias.spice` (ports `vdd vss clk trim0 trim1 trim2 trim3 trim4 out0 out1
out2 out3`) only wires the five blocks, one hand-written SPICE subcircuit each in `cells/`, with the reasons for their sizes beside
the devices.

## Results

<!-- results:begin -->
Written by `scripts/results_table.py` from CI's whole run of .ci/run on a clean clone of commit b733cef (wall time 1401 s, 8 cores, empty HOME) (2026-12-24). Each figure is from transistors: the column 'simulated on' says which cells were extracted from their layouts (capacitance only) and which were schematics (junction areas, estimated wire loads); the run of each row is the bench its figure names. Status is the sign-off command's; `open` rows stand in `signoff/pending` with their reason.

`signoff/ptat_bias.toml`, verdict PASS:

| row | figure (bench.name) | limit | tt | ss_cold | ff_hot | simulated on | status |
|---|---|---|---|---|---|---|---|
| iref_tt | main.iref_nA | >= 18 and <= 22 nA | 19.96 | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| iout | main.iout_dev_pct | >= -25 and <= 25 % | -0.205 | 15.5 | -13.93 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| ptat | ptat.ptat_dev_pct | <= 3 % | 0.2792 | 0.2763 | 0.2749 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle | settle.settle_us | <= 150 us | 111 (vdd=1.62) | 111.2 (vdd=1.62) | 108.8 (vdd=1.62) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| overshoot | step.overshoot_pct | <= 10 % | 5.343 | 6.037 | 4.828 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| ripple | main.ripple_pct | <= 5 % | 0.2775 | 0.4239 | 0.226 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| ripple_stretch | main.ripple_pct | <= 2 (stretch) % | 0.2775 | 0.4239 | 0.226 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | stretch: met |
| line | line.line_pct_per_V | <= 3 %/V | 1.055 | 1.209 | 0.9518 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| iq | main.iq_nA | <= 500 nA | 197.5 | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| mismatch | mc.iref_nA | sigma/mean <= 0.05, 50 samples  | 0.02839 | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| mismatch_stretch | mc.iref_nA | sigma/mean <= 0.02666, 50 samples (stretch)  | 0.02839 | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | stretch: missed |
| stability | stab.overshoot_pct | <= 20 % | 0.01972 | 0.0539 | 0.01745 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| startup | startup.settle_us | <= 150 us | 3.45 | 14.2 | 5.65 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| model | model.iref_err_pct | <= 3 % | 0.252 | 0.06827 | 0.001304 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle_state | settle.final_vs_steady_pct | >= -2 and <= 2 % | -0.0004118 (vdd=1.62) | -4.032e-05 (vdd=1.62) | -0.0004799 (vdd=1.62) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| startup_state | startup.final_vs_steady_pct | >= -2 and <= 2 % | -0.00025 | -0.0001188 | -0.0002454 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| settle_ff_cold | settle.settle_us | <= 150 us | not run | not run | 94.55 (temp=0 vdd=1.98) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| stability_fast | stab_fast.overshoot_pct | <= 20 % | 0.01515 | 0.06461 | 0.024 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_err | trim.trim_err_pct | >= -2 and <= 2 % | -0.205 | -0.5123 | 0.2459 | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step | trim_step.settle_us | <= 150 us | 58.2 (trim_case=2), 72.4 (trim_case=3) | 53 (trim_case=2), 66.85 (trim_case=3) | 65.65 (trim_case=2), 81.15 (trim_case=3) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_kick | trim_step.kick_max_v | <= 0.2 V | 1.937e-05 (trim_case=2), 1.96e-05 (trim_case=2), 1.942e-05 (trim_case=3), 2.42e-05 (trim_case=3) | 5.73e-06 (trim_case=2), 8.695e-06 (trim_case=2), 5.766e-06 (trim_case=3), 7.137e-06 (trim_case=3) | 3.035e-05 (trim_case=2), 3.808e-05 (trim_case=2), 3.095e-05 (trim_case=3), 3.552e-05 (trim_case=3) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_fast | trim_step.fast_max_v | <= 0.2 V | 5.138e-05 (trim_case=2), 5.152e-05 (trim_case=2), 5.147e-05 (trim_case=3), 5.142e-05 (trim_case=3) | 2.46e-05 (trim_case=2), 2.847e-05 (trim_case=2), 2.47e-05 (trim_case=3), 2.463e-05 (trim_case=3) | 7.246e-05 (trim_case=2), 8.05e-05 (trim_case=2), 7.461e-05 (trim_case=3), 7.318e-05 (trim_case=3) | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_lsb | trim_step.settle_us | <= 150 us | 1 (trim_case=1) | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_lsb_kick | trim_step.kick_max_v | <= 0.2 V | 1.941e-05 (trim_case=1), 2.449e-05 (trim_case=1) | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |
| trim_step_lsb_fast | trim_step.fast_max_v | <= 0.2 V | 5.144e-05 (trim_case=1), 5.142e-05 (trim_case=1) | not run | not run | extracted ptat_core, ptat_amp; schematic ptat_clkgen, ptat_startup, ptat_output | met |

`signoff/ptat_core.toml`, verdict PASS:

| row | figure (bench.name) | limit | tt | ss_cold | ff_hot | simulated on | status |
|---|---|---|---|---|---|---|---|
| core_iref | core.iref_dev_pct | >= -25 and <= 25 % | 4.521 | 20.82 | -10.12 | extracted ptat_core, ptat_amp | met |

Other open items of signoff/pending (parts not built yet and figures of the plan not met, under keys with no colon): `startup_budget`: the start-up draws 17.5 nA at tt after start (blk_startup, istart_na: the copy of vgp, the a*I1 branch, the VR sensor, the clock-present flag's leak and Iw), over the plan's 5 nA budget; iq as a whole is 197.6 nA of its 500 nA (main, tt, drawn core extracted; CI run of commit b733cef); `kick_limit`: the kick current is 19 to 52 nA over the corners (blk_startup: 33 nA at tt, 52 nA at ff_hot), above the plan's limit of Iref at every corner; a longer stack would lower it but delays the kick (doc/design-notes.md); `mismatch_stretch`: stretch row, gates nothing, missed: sigma/mean of Iref 0.0284 over 50 samples at tt with the drawn core extracted, C1 trim at code 14 (CI run of commit b733cef; 0.0350 before the trim's redraw, 0.0333 in the first circuit's; limit 0.02666, the locked row's 0.05 is met). Split by simulation on the first circuit: core 2.13 % (most of it M4, counted twice), output chain 1.79 %, amplifier and start-up 0.03 % each. Best figure 0.0246 (attempt 3 of three recorded, ptat_output only, tt, schematic), not kept: it tripled the ripple (1.34 % against 0.40 %), added 59 nA of iq and was run at tt only; the rest needs M3/M4 and M1/M2 changed in the drawn core (doc/design-notes.md, Mismatch); `powerup_mc_margin`: the plan keeps 25 % margin on the settle figure over mismatch (at most 112 us for every sample); over 20 samples at 1.62 V the worst is 114.3 us at tt and 118.2 us at ss_cold (make powerup-mc, doc/mismatch_powerup.md), within the locked 150 us with 21 % margin; settle is the kick's dead time plus vr's decay through C1 (tau = CA/(fclk C1), about 8 us) and the filter's lag, and no attempt to shorten it has been made yet.
<!-- results:end -->

## Release

`signoff run --release` was run once on each configuration, on a checkout of commit b733cef
(the commit of the CI run above; its product files unchanged since): `signoff/ptat_bias.toml`
gave SIGNOFF PASS (23 of 23 rows, both circuit faults caught, spec 1365 s) and
`signoff/ptat_core.toml` SIGNOFF PASS (DRC, LVS, core_iref, the layout fault caught). The sign-off
command puts nothing in the way of a release. What still stands open is the project's own list in
`signoff/pending`, figures of the plan rather than locked rows: the start-up's 17.5 nA against
its 5 nA budget, the kick current above Iref, the stretch mismatch row (sigma/mean 0.0284 against
0.02666; a stretch row gates nothing) and the power-up margin over mismatch (worst 118.2 us
against the plan's 112 us, within the locked 150 us).

## Use

Set up, then run the main job (the unit tests, the whole sign-off on each configuration in
`signoff/`, and the list of open items):

```
python3 -m pip install -r requirements.txt
make test
```

Other targets: `make sim` (the main bench at tt: Iref, the four outputs, ripple and iq),
`make layout` (the drawn cells into `build/gds`), `make blocks` (block benches at every corner,
written to `doc/blocks.md`), `make cases` (the clock-late run and the 3 ms clock-stop run at every
corner, written to `doc/cases.md`), `make crossings` (`doc/crossings.md`), `make startup-mc` (the
start-up's sensors over 50 mismatch samples at tt and ff_hot, `doc/mismatch_startup.md`) and
`make powerup-mc` (power-up at 1.62 V over 20 mismatch samples at tt and ss_cold,
`doc/mismatch_powerup.md`), `make trim-sweep` (the whole circuit at each of the 32 trim codes at
tt, `doc/trim_sweep.md`) and `make trim-mc` (the trim search over 10 mismatch samples at tt,
ff_hot and ss_cold, with each sample's C1 steps, `doc/mismatch_trim.md`). `.ci/run` installs what
CI needs and runs `make test`. Every one of these records is of the current design (the split
mirror and the one-unit trim) except `doc/mismatch_powerup.md`, which is of the design at commit
9379094 (before the C1 trim and the mirror split) and was not run again: its comparison with a
reference copy that is another die is still to be replaced (signoff/pending, powerup_mc_margin).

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
  conditions and the power-up reference copy; `benches/measure.py` and `benches/post.py` are the
  measurements (period average, ripple, settling, overshoot, steadiness), tested in `tests/`;
  `benches/whole.py` runs the whole circuit from a command bench, and `benches/trim.py` is the trim
  search (the row `trim_err`) and the 32-code sweep.
- `layout/`: Magic Tcl scripts of the drawn cells ptat_core and ptat_amp, from the kit's device
  generators, built by `make layout` into `build/gds` (git-ignored: no GDS is committed);
  `layout/plot_layout.py` draws their PNGs in `doc/img`.
- `signoff/`: the configurations (`ptat_bias.toml`, the whole circuit; `ptat_core.toml`, the drawn
  core with its amplifier), their locked limits (copies, not edited here) and `pending`.
- `model/`: the Python model (`ptat_model.py`, numpy and scipy), its reader of C1 and CA in the
  core's netlist (`core_netlist.py`) and its command bench (`model_bench.py`, the row `model`, with
  its block decks in `model/decks/`); `doc/model.md` gives its equations and figures.
- `crossings/`: the corners outside CI that `make crossings` runs.
- `mismatch/`: the configuration of the mismatch runs outside CI (`make startup-mc`,
  `make powerup-mc`, `make trim-mc`).
- `scripts/`: `record.py` (the block, case and crossing tables), `samples.py` (the mismatch
  tables, every sample listed), `results_table.py` (the README's results) and `plots.py` (the
  datasheet's curves).
- `tests/`: unit tests of the measurements (`tests/cases/` holds their inputs) and the planted
  faults (`tests/faults/`).
- `doc/`: the one documentation folder: `datasheet.md` (its curves in `doc/img`),
  `design-notes.md` (each failure met: what, cause, fix), `design_review.rst` (the review table:
  each finding of the design review and each case of the second review, with the run that answers
  it), `cells.md` (notes on the cells: structure, itemised charge and runs), `model.md` (the
  model's equations, the block runs that feed it and its figures), and the generated
  `blocks.md`, `cases.md`, `crossings.md`, `trim_sweep.md` and the `mismatch_*.md` tables (their
  make targets);
  `doc/img` holds the datasheet's curves (`scripts/plots.py`) and the layout plots.
