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
- `settling_time_to`: the same exponential approach against a given target and band (a tenth of
  the step, analytic time within one grid step), up and down; a target off the data's end moves
  the answer by the analytic amount; a band that the average leaves again at the end, a zero,
  negative or nan band, and a nan target fail.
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
- `time_above`: a trapezoid and a triangle against the analytic time over two levels, with the
  crossings interpolated, and its complement; a sine on a jittered grid (a third of each period
  above 0.5); 0 for a level never passed. Must fail: nan, decreasing time, one sample.
- `first_above`: the exponential approach against the analytic time of its moving average to a
  tenth and to half of the final value, within one grid step, t_ref subtracted; the first crossing
  after t_ref, not an earlier or a later one; one period where the average is over the level a
  period after t_ref. Must fail: a level never exceeded, no whole period after t_ref, a nan or
  infinite level or reference.

`test_post.py` tests the post step of the whole-circuit benches (`benches/post.py`) on files
written as the decks write them, one test group a bench (main, line, ptat, settle and startup,
core). The trim_step group writes both of the deck's files, the stepped run
(`trim_step.dat`, 320 us, the step at 150 us) and the steady run at the destination code
(`trim_step_dest.dat`, 170 us):

- known answer, full scale up and down and one LSB (1.9 %) up and down, each at tau 10 us and
  25 us: `end_vs_dest_pct` and `step_pct` against the analytic mean of the approach over the last
  20 us (signed), `settle_fine_us` against the analytic time of the one-period average to a tenth
  of the step within one grid step, `settle_us` against its analytic 2 % time (the LSB reads one
  period: inside the 2 % band from the start, which is why it no longer judges that case);
- a run that lands 4 % of the step short of the steady run: `settle_fine_us` counts to the band
  around the steady value, not the run's own end;
- a run that lands 3 % above or below the steady run: `end_vs_dest_pct` reads +3 or -3 %, beyond
  trim_step_end's 0.5 %;
- must fail: a step that never moves (post raises "never enters", and the figures printed before
  that break trim_step_end and trim_step_lsb_size); no step between the two runs, or one of 0.1 %
  (raises "no step to settle", no settling time printed); the steady run missing, without out0's
  column or garbled; the steady run still rising or with fast high; the stepped run without a
  column;
- kick and fast after the step are printed once under the rows' names (the steady-state checks
  print theirs as `before_*` and `dest_*`).

The power-up group writes both files of settle.sp and startup.sp, the power-up run (`settle.dat`,
400 us on 20 ns; `startup.dat`, 1.3 ms on 50 ns) and the steady run of the same session
(`settle_steady.dat`, `startup_steady.dat`, 170 us), and the reference-copy file of
case_clock_late.sp (`late.dat`):

- known answers: `settle_us` (tau ln 50 + T/2), `first_current_us` against the analytic time of
  the one-period average to a tenth of the final value (within one grid step), from the ramp's
  start for settle and from the ramp's end for startup (a rise 5 us after it; one period for a
  current already flowing at it), counted from the reference and not from the rise (a rise at
  30 us), and the first crossing (a kick at 5 us before the rise reads 5.25 us);
- peaks: two bumps of unequal height in both orders; `vr_peak_mv` and `vr_peak_ratio` (over this
  run's vr over the last 20 periods, which carries a sawtooth, not its last sample and not the
  steady run's vr), `out0_peak_nA` and `out0_peak_ratio` against the highest one-period average
  integrated apart on a 1 ns grid;
- the steady state is the steady run's: `steady_nA` from its own file, `final_vs_steady_pct` with
  its sign (1.5 % each way), its checks printed as `ref_*`; a run 3 % away either way fails;
- must fail: the steady run missing (after the power-up figures are printed), without out0's
  column, with a non-numeric field or empty (settle and startup); the steady run with kick or fast
  high, out0 or vr still rising, or a negative Iref; ripple over 5 % at the end; power_up given
  no steady state or two;
- case_clock_late: out0 before the clock, settling and first current from the clock, the end
  against its reference copy, and a copy 3 % away failing;
- the steady run's hold (`benches/inc/ic_hold.spice`) holds the nodes and values of
  `benches/inc/ic.spice`, at 1.62 V and 1.98 V, each scaled by at_steady.

The power-cycle group writes the file of `benches/power_cycle.sp` (the supply 0 to 1.62 V in
10 us, down in 1 us at 200 us, 0 V to 266 us, up again in 10 us; 566 us on 20 ns):

- the fall and the second ramp are found from the supply (`supply_cycle`) at 200 us and 266 us,
  and at 202 us for a shorter off time and another level; a supply that never falls, never
  returns, starts at its level, falls twice, returns to a lower level or never rises fails;
- known answers: `settle_us` counted from the second ramp (tau ln 50 + T/2), `down_us` 66 us, the
  start state's time high after the second ramp (12 us, not the 12 us of the first power-up as
  well), 0 with no start state; an end 1.5 % from the value before the fall, each way, keeps its
  sign, and 3 % fails ("not the same state");
- must fail: out0 still rising or kick high before the fall, a missing file, no supply column, a
  garbled file.

`test_sleep.py` tests the sleep bench's post step (`benches/post.py stop`, `clock_stop`) on
files written as `benches/case_clock_stop.sp` writes them (the clock stopped for 1 ms at 150 us,
a 10 us fall while stopped and rise from the clock's return, on a 25 ns grid):

- the stop is found at the clock's last edge before it and its first edge after it, held low and
  held high; a clock that never stops, stops twice, has not returned by the end, starts late or
  has no edges fails;
- known answers at either level: out0 before the stop, its lowest average while stopped, its
  highest (the first one-period average wholly inside the stop, analytic) and that over the value
  before; iq over the 20 periods before the stop and over the stop's second half (the supply's
  current differs before, in the first half and in the second half); the wake's 2 % settling
  time from the clock's return (analytic, within one grid step);
- a stop that kicks (kick 540 us into the stop, out0 raised 1.5 times) is printed, not failed:
  gate_max_v, kick_max_v and sleep_peak_ratio report it; kick and fast of unequal levels in both
  orders (gate_max_v the higher, each under its own name); two bumps of unequal height in both
  orders; kick and fast at the wake are not counted as the sleep's;
- must fail: a wake that ends 4 % away from the value before, a supply current of the wrong
  sign, vr still rising when the clock stops, a missing column (i(vsup), v(ck01), fast, out0), a
  missing or garbled file, and (through `post.run`) exit 1 on a clock that never stops.

`test_record.py` tests `scripts/record.py`: result lines of its own bench and corner, and with
conditions (`--at`) only those asked, values compared as numbers; every combination of --at,
garbled ones failing; the table with the conditions as columns and two configurations; the run
folder of a shortened result line (exactly one); the figures read from the logs and their count,
an ngspice measure printed with its window (`from= to=`) read by its first number, and a garbled
window refused.

`test_model.py` tests the model (`model/ptat_model.py`), its netlist reader
(`model/core_netlist.py`) and the command bench's own readings (`model/model_bench.py`):

- the model: CA -> infinity with no corrections gives exactly VR fclk C1; a sawtooth by hand
  (T1 = T2, C1 = 0.3 pF, CA = 1.2 pF: Iref = 18 nA / 1.00625) and its step C1 v_pk/(CA + C1);
  M2's exponential correction against a var/2; signs (eps_inj, g and VR_loop raise Iref, by their
  own share); unequal phases in both orders against the hand formula; the ripple of a pure
  sawtooth's fundamental (2 h A / pi); fo = I/(2 pi n UT C). Must fail: every garbled or missing
  parameter, a garbled table, a current outside a table, no operating point in the tables, a
  transfer at the wrong frequencies.
- the reader, on netlists written for it in `cases/`: the schematic form (`model_core_schematic.spice`,
  every code's units), Magic's extracted form with C1's top plate under another name
  (`model_core_extracted.spice`), and the committed cell. Must fail: no .ends, a size that is an
  expression, no phi2 switch, a trim pin that switches nothing, an empty or binary file, a file of
  another kind, a missing file, a garbled code, a subcircuit defined twice, garbled numbers.
- the bench: printed values (missing, twice, nan fail), the one-pole fit, block 2's mean current
  and phi1's high time on a synthetic waveform (a waveform with no phase fails), the whole-circuit
  deck made from benches/main.sp, the template filler and the trim pins.

`test_pulse.py` tests the pulse-response measurements of `benches/measure.py` (the clocked pulse
bench and the loop bench's equivalent-circuit pulses), on non-uniform jittered grids:

- `difference`: exact point by point on one grid; two grids, unequal lengths or garbled input fail;
- `max_abs_over`: both signs, interpolated window ends;
- `peak_and_undershoot`: damped sinusoids (the impulse response of a two-pole loop) of known zeta,
  both signs, give back the ratio, zeta and the margin; a monotone decay has no undershoot; a floor
  hides a clock residue but not a lobe; the larger lobe is the peak in either order; no response,
  a negative or nan floor or a window outside the data fail;
- `settle_within`: exponential known answer (both signs); the last exit of a ring counts; a
  response that never settles and a bad band fail;
- `zeta_from_ratio` and `phase_margin_deg`: known values (51.8 deg at zeta 0.5, 76.3 at 1), the
  inverse of the ratio, larger ratio -> smaller margin; no, zero, negative or nan ratio and
  non-finite damping fail.

`test_post.py`'s pulse group writes the deck's three copies (a twin and two pulsed, with the same
clock ripple): known rings and humps per copy and signal (a swapped copy or signal shows), the
margin printed only on the local loop's own signals (vd2 - vn, vcg), vd2's undershoot deeper than
vd2 - vn's when vn moves; must fail: twins that differ before the pulse, no response, no
settling, a copy not steady before the pulse, a missing column, a garbled file.

`test_loopgain.py` tests the loop bench's probe and margins (`benches/loopgain.py`) and its cut of
the cells (`benches/loop.py`):

- the probe, on a real ngspice run (`cases/loop_probe.sp`, its output `cases/loop_probe_v.txt` and
  `cases/loop_probe_i.txt`): a loop of known return ratio T = 666.67 / (1 + j f / 100 kHz), loaded
  on both sides of the cut (Ro/Rin = 0.5), is read back within 1e-4 at every frequency, where the
  voltage injection alone reads 1.5 T + 0.5; fc and the 90 deg margin of one pole, no gain margin;
  on synthetic probe vectors, loading on either side (Zout/Zin 0.5 and 3) is undone to 1e-9;
- margins against exact answers: two-pole loops (fc and phase margin by bisection on the exact
  magnitude, 66 and 84 deg), three-pole loops (the phase passes -180 deg at p tan 60 deg, where
  |T| = a/8: 6.02 and 12.04 dB); the worst of two unity crossings (phase margins 30 and 60 deg)
  and of two phase crossings (gain margins 6 and 12 dB), each in both orders; a positive-feedback
  loop below 1 (no crossover; |T| at DC, its phase 180 deg, least |1 + T| = 1 - |T|) and its
  negative-feedback twin (least |1 + T| near 1). Must fail: a positive-feedback loop that passes
  1, nan, decreasing frequencies, unequal lengths, fewer than 3 points, T = 0, v(y) = 0, a
  non-numeric or short vector, a missing probe file;
- the cut: M3's two units (drain or source on vn) take their gate from m3g, M4's diode and the
  wiring capacitors keep vgp; Mo takes its gate from mog and vcg becomes a port. Must fail: no M3,
  one M3, no Mo, no ptat_core, a cell defined twice, a cell without .ends.

Known misses: none (no test is marked xfail).
