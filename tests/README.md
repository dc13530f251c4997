# tests

`test_measure.py` tests the waveform measurements in `benches/measure.py` (numpy only, no
simulator). Run: `python3 -m pytest -q tests/test_measure.py` from the project root.

What the tests cover, each on a signal with a known answer and on non-uniform (fixed-seed
jittered) time grids:

- `read_wrdata`: columns matched case-insensitively; repeated time rows dropped; a real ngspice-45
  `wrdata` file (`cases/rc_probe.txt`, written by `cases/rc_probe.sp`) read and checked by charge
  balance, C1 * v(c) = integral of i(vm0), to 0.1 %. Must fail: missing file, missing column,
  empty file, header only, non-numeric field, truncated last row, nan, inf, non-ASCII bytes,
  decreasing time, fewer than 3 distinct times, no header line, a column named twice (file
  written without `wr_singlescale`).
- `mean_over`: exact on a piecewise-linear signal with window ends between samples; sine plus
  offset over whole periods and over a part period (analytic mean); windows outside the data or
  empty must fail; decreasing time must fail.
- `moving_average`: exact on a ramp (m = x(tk - T/2)), grid start, step and end; a sine at twice
  the period (analytic); removal of clock-period ripple; too-short data and bad period or step fail.
- `ripple_pct`: sine plus offset (20 %); window selection; zero or negative mean fails.
- `settling_time`: exponential approach with clock ripple against the analytic 2 % and 5 %
  settling time of its moving average, within one grid step; t_ref subtracted; the last exit from
  the band counts, not the first entry; already settled returns the first grid point; a still
  rising ramp, a value that never enters the band and a negative final value fail.
- `overshoot_pct`: exponential overshoot and undershoot after a step, against the analytic mean of
  the first full period after the step, with a pre-step level that would show if any window
  reached before the step; a settled window beyond the data fails.
- `worst_of`: unequal values with both signs, in both orders; step up and step down overshoots in
  both orders; empty list or nan fails.
- `step_overshoot_pct`: second-order step response (zeta = 0.3, analytic 37.2 %) upward and
  downward; overdamped response near 0; flat settle exactly 0 in both directions; a step below
  1e-3 relative fails.
- `check_steady`: steady signal with ripple passes; a ramp just under and just over the default
  limit (2e-3 over 5 periods); a rising ramp fails; a slow ramp inside the default limit passes at
  n = 5 and fails at n = 25 (by its definition, n = 5 does not see drifts below 2e-3 per 5
  periods); too-short data fails.
- `check_low`: a kick outside and inside the window; the interpolated window end counts.

`test_c1_caps.py` tests `scripts/c1_caps.py` on a hand-written netlist with known answers: MIM
capacitance from w and l (a dummy with both plates on vss is not counted), wiring summed per net,
nfet junctions from ad and pd, and C1 at a code counting only the capacitance that leaves the
nets switched on (coupling between two groups that are both on drops out).

Known misses: none (no test is marked xfail).
