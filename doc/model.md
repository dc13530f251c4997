# Model of ptat_bias

`model/ptat_model.py` (numpy, scipy) is the model; `model/core_netlist.py` reads C1 and CA out of
the core's netlist; `model/model_bench.py` is the command bench `model` of
`signoff/ptat_bias.toml`, which runs the block simulations at the corner, feeds the model, runs
the whole circuit at the same corner and prints the locked row's figure `model.iref_err_pct`. Its
decks are `model/decks/*.sp` (blocks) and a copy of `benches/main.sp` (the whole circuit). Tests:
`tests/test_model.py`.

## Equations

    Iref = VR_s fclk C1 (1 + eps_inj + eps_off),      VR = (n/m) UT ln 8

The model solves the exact form below; the line above is its first-order reading, and both are
printed (`iref_model_na`, `iref_first_order_na`).

I is the current into vr (M2's and the start-up's VR sensor's), T = 1/fclk, T1 the time per
period that phi1 holds C1 on vr, T2 = T - T1. In steady state, with C1 empty at phi1's start:

    charge per period          C1 v_s (1 + eps_inj) = I T
    phi1 (C1 and CA together)  v_s  = v0 + I T1 / (CA + C1)
    phi2 (CA alone)            v_pk = v_s + I T2 / CA
    the share at phi1's start  vr falls by C1 v_pk / (CA + C1), the sawtooth's peak-to-peak

M2's current follows exp(-a vr), a = ln 8 / VR (the law that gives VR), so the DC value of vr that
the loop holds in the sawtooth is V_eff = -(1/a) ln <exp(-a vr)>, about a var(vr)/2 under the
period average <vr> (`exp_corr_uv`, 80 to 86 uV: 0.13 %). scipy's brentq finds the I at which

    V_eff(I) = VR_loop(I)          and then      Iref = g(I) I

with VR_loop and g from block 3. The first-order terms are VR_s = VR v_s / V_eff,
eps_off = (VR_loop - VR)/VR + (g - 1), and eps_inj as measured by block 2.

For T1 = T2 the sawtooth puts <vr> above v_s by the factor 1 + C1^2/(8 CA (CA + C1)), 0.2 % with
C1 = 0.12 CA, and M2's exponential puts V_eff 0.13 % under <vr>: C1 samples 0.09 % under the
loop's DC value (tt). The sawtooth does not explain why Iref sits about 5 % under <vr> fclk C1.
That is g (block 3): at tt the start-up's VR sensor (Mr, five W=2 L=16
units with their sources on vr) carries 0.98 nA of the 20.55 nA that C1 removes, M2 19.57 nA
(4.8 %, one operating-point run of the block-3 deck at I = 20.55 nA, schematic), and the output
mirror gives back 0.35 % (out0 19.64 nA against M2's 19.57 nA).

Ripple, an estimate (`ripple_est_pct`): the model's sawtooth of vr is taken harmonic by harmonic
(to 8 fclk) through the small-signal transfer out0/vr of the block-3 loop (M2's gm into vd2 and
vgp, the Rf Cf pole, the vgn pole) and rebuilt over one period; its peak-to-peak over Iref.
`ripple_vgp_per_vr` is |vgp/vr| at fclk; `rfcf_pole_khz` and `vgn_pole_khz` are one-pole fits of
vgpf/vgp and out0/vgpf at fclk against 10 Hz.

Noise, an estimate from .noise (`noise_est_rms_na`, `noise_est_rms_pct`): ngspice has no periodic
noise analysis and its devices are silent in transient, so the block-3 loop is run with C1 as its
equivalent resistor 1/(fclk C1) from vr to vss (whose 4kT/R stands in for C1's kT/C) and .noise
gives out0's current noise, integrated from 10 Hz to 500 kHz (fclk/2), rms.

Filter corner drift (`fo_drift_pct`): fo = Iref / (2 pi n UT C) of a subthreshold gm-C stage, n
that of the filter's bias transistor as the benches load each output (pfet_01v8 W=4 L=2,
diode-connected, benches/inc/harness.spice), n = out0 / (gm UT) from the same block-3 sweep.
The model is solved at 0, 27, 50 and 70 C; the figure is 100 (fo(70 C) - fo(0 C)) / fo(27 C).
`ptat_dev_model_pct` is the model's own reading of the ptat row (worst Iref/T against 27 C).

## Parameters and the runs that give them

Every run is written into the bench's run folder and includes $SIGNOFF_HEADER (the corner's
models, temperature and supply) and $SIGNOFF_NETLIST (the cells; the drawn ones as extracted). The
trim code is the one benches/inc/harness.spice ties (`.param trim_code`, 14).

| parameter | run | what it is |
|---|---|---|
| C1 (`c1_ff`) | netlist reader + `mim` | the MIM units on C1's top plate and on the groups whose trim bit is 1, each size's value from an AC run of one unit at the corner (the cap corner moves it), plus every wire capacitor with one end on those nodes (`c1_wire_ff`; none in the schematic) |
| CA (`ca_pf`) | netlist reader + `mim` | the MIM units from vr to vss plus the wire capacitors on vr |
| VR(I), n/m (`vr_mv`, `n_over_m`) | block 1, `blk1_vr.sp` | the core alone, switches open, mirror off: I into M1, the same I out of M2's sources, M2's drain at vn; DC sweep of I at each temperature |
| VR_loop(I), g(I), n of the load | block 3, `blk3_loop.sp` | ptat_core with static phases (C1 off vr), ptat_amp, ptat_startup and ptat_output as in the top cell, real loads, a sink of I at vr; DC sweep of I at each temperature; kick and fast must be low at the solution |
| eps_inj, T1 (`eps_inj_pct`, `t1_ns`) | block 2, `blk2_inj.sp` | the core's switches driven by ptat_clkgen (clock 0 to the supply, 5 ns edges, 1 kOhm), phases loaded by ptat_startup's pump, vr held at the VR of a first solve, M1 to M4 off: mean current drawn from vr over periods 3 to 8, against fclk C1 VR; phi1's high time at half the supply. Device capacitances on C1's nodes (switch junctions) fall here |
| transfer out0/vr | `ac` (blk3_loop.sp) | the block-3 loop at the solved I with an AC current at vr, at fclk to 8 fclk and at 10 Hz |
| noise | `noise` (blk3_loop.sp) | the loop with C1 as 1/(fclk C1); its operating point must be within 10 % of the model's Iref |

C1's top plate is found by its switches (the node that phi1 joins to vr and phi2 to vss) and
each trim group by its series switch (the node that trimk joins to the top plate), so the reader
takes the schematic and Magic's extracted form alike; it fails on anything it does not follow
(a resistor in the cell, a MIM unit whose size is not a number, a trim pin that switches nothing).

The whole circuit: `benches/main.sp` with its includes made absolute, 170 us from design values;
Iref is out0 over the last 20 whole periods, after benches/post.py's checks that kick and fast are
low and that vr and out0 are steady (printed as `sim_kick_max_v`, `sim_fast_max_v`, `sim_vr_mv`).
The row is `iref_err_pct = 100 |iref_model_na - iref_sim_na| / iref_sim_na`.

The runs share two ngspice processes (the whole circuit in one, the blocks in turn in the other),
one thread each.

## Figures

`signoff sim signoff/ptat_bias.toml model --corner CORNER --schematic --out build/runs/model_CORNER`,
all five cells as schematics (the drawn core of this branch has no trim pins yet, so the default,
extracted run was not made). Wall time 80 s (tt), 70 s (ss_cold), 123 s (ff_hot).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| iref_model_na (model) | 19.636 | 21.205 | 19.021 |
| iref_sim_na (schematic, whole circuit) | 19.718 | 21.190 | 18.977 |
| **iref_err_pct** (row, at most 3) | **0.41** | **0.07** | **0.24** |
| iref_first_order_na | 19.667 | 21.238 | 19.060 |
| c1_ff | 313.9 | 369.3 | 264.4 |
| ca_pf | 2.530 | 2.842 | 2.235 |
| vr_mv (block 1) | 63.37 | 58.21 | 71.75 |
| n_over_m | 1.1782 | 1.1893 | 1.1669 |
| vr_loop_mv (block 3) | 63.37 | 58.15 | 71.86 |
| vr_avg_model_mv / vr_avg_sim_mv | 63.45 / 63.40 | 58.23 / 58.17 | 71.95 / 71.89 |
| vr_step_mv (sawtooth peak-to-peak) | 7.68 | 7.36 | 8.43 |
| vr_s_mv | 63.31 | 58.14 | 71.71 |
| eps_inj_pct | +3.42 | +3.45 | +4.69 |
| gain_out0 | 0.9554 | 0.9557 | 0.9568 |
| eps_off_pct | -4.45 | -4.54 | -4.17 |
| ripple_est_pct (estimate) | 0.0018 | 0.0031 | 0.0008 |
| ripple_sim_pct (schematic, main's measure) | 0.28 | 0.45 | 0.34 |
| rfcf_pole_khz / vgn_pole_khz (fits) | 15.9 / 152 | 20.6 / 164 | 8.7 / 141 |
| noise_est_rms_na (estimate from .noise, 10 Hz to 500 kHz) | 0.075 | 0.079 | 0.073 |
| noise_est_rms_pct | 0.38 | 0.37 | 0.38 |
| n of the filter's pfet at 0 C / 70 C | 2.28 / 2.04 | 2.28 / 2.06 | 2.27 / 2.02 |
| fo_drift_pct (0 to 70 C) | +10.8 | +9.6 | +11.9 |
| ptat_dev_model_pct | 0.26 | 0.29 | 0.24 |

The filter's corner moves by about 10 % from 0 to 70 C although Iref/UT holds within 0.3 %: the
kit's pfet_01v8 W=4 L=2 at 20 nA has n = I/(gm UT) of 2.28 at 0 C and 2.04 at 70 C (the same
figure from the slope of VSG against ln I in a one-device run), so gm = I/(n UT) rises with
temperature. A filter whose transconductor has another n(T) has another drift; the model takes n
from the load the benches give each output.

The transistors' ripple figure (main's `ripple_pct`, the instantaneous out0) is not what the
ripple estimate models. At ff_hot the same deck with `.options method=gear` gave 0.18 % against
0.34 % (trapezoidal, the configuration's default): half of the figure is the integration's
step-to-step alternation of i(vm0); the rest lies within 40 ns of the clock edges (0.03 % away
from them, at the level of reltol). The sawtooth through M2, vgp, Rf Cf and vgn leaves about
0.002 % (`ripple_est_pct`).

## What the model leaves out

- The block runs are at nominal mismatch: the row has no samples, and a mismatch sample of the
  command would draw the blocks and the whole circuit apart.
- eps_inj, T1, C1 and CA are taken at the corner's temperature for the drift and
  ptat_dev_model figures; only blocks 1 and 3 are run at 0, 27, 50 and 70 C.
- The sawtooth is drawn with a constant current into vr; M2's exponential enters only through
  V_eff. Device capacitances on vr (M2's and the sensor's sources, the switches) are not in CA
  (about 1 % of it; the sawtooth term is 0.2 %).
- The ripple estimate covers the sawtooth's path only, not the clock edges' feedthrough into the
  output nor the integration's alternation, which set the transistors' figure.
- The noise estimate is a DC .noise of the loop with a resistor for C1: no sampled-noise folding,
  no switch noise, no clock jitter.
- fclk is the benches' 1 MHz; the trim code is the harness's.
- Not run: the model on the extracted core with trim pins (the redrawn layout is not on this
  branch). Its blocks were run once, outside the bench, on the extracted netlists of the previous
  drawn core (no trim pins, C1 of four 6.22 um units, 6.98 fF of wiring on c1t) at tt: Iref
  20.17 nA from the model, eps_inj +0.46 %, C1 331.6 fF; no whole-circuit run was made with that
  netlist here.

## The planted fault that moves the model

`tests/faults/startup_flag_leak_on_vr.patch` (the [[fault]] startup_flag_leak_on_vr of
signoff/ptat_bias.toml, which must fail spec:iref_tt) types the drain of ptat_startup's flag leak
Mlk as vr instead of cp. Run once by hand on a copy with the patch applied, all cells as
schematics, tt (`signoff sim signoff/ptat_bias.toml main --corner tt --schematic` and the same
with `model`): out0 24.90 nA (iref_tt fails); the model's loop gain gain_out0 went from 0.955 to
1.161, eps_off_pct from -4.46 to +16.61, iref_model_na from 20.29 to 24.82, and the model still
agreed with the whole circuit (0.31 %), since block 3 carries the start-up as drawn in the
schematic.

## The model on the drawn core with the trim

`signoff sim signoff/ptat_bias.toml model --corner tt` (ptat_core and ptat_amp extracted, trim
drawn, code 14): iref_model_na 19.909, c1_ff 301.3 (265.3 fF of MIM and 36.1 fF of wire),
eps_inj_pct +9.16 (the trim switches' channels and junctions fall here), gain_out0 0.955,
iref_err_pct 0.25. In CI's run of commit b733cef (the command bench `model`, drawn core
extracted, trim at code 14):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| iref_model_na (model) | 19.909 | 21.008 | 19.681 |
| iref_sim_na (whole circuit) | 19.959 | 21.022 | 19.681 |
| **iref_err_pct** (row, at most 3) | **0.25** | **0.068** | **0.0013** |
| c1_ff | 301.3 | 349.2 | 258.9 |
| eps_inj_pct | +9.16 | +8.41 | +10.54 |
| eps_off_pct | -4.46 | -4.54 | -4.19 |
| noise_est_rms_pct (estimate from .noise) | 0.37 | 0.36 | 0.36 |
| fo_drift_pct (0 to 70 C) | +10.7 | +9.6 | +11.7 |
