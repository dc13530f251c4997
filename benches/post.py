"""Post script of the whole-circuit benches: reads the waveforms a deck wrote and prints figures.

    python3 benches/post.py BENCH [RUN_DIR]

RUN_DIR defaults to $SIGNOFF_DIR (the sign-off tool's run folder); the deck wrote BENCH.dat there
(wrdata with wr_singlescale and wr_vecnames). The corner's temperature comes from $SIGNOFF_TEMP.
Figures are printed as `name = number`, under the names the locked rows use. Anything that can't
be measured, and a circuit that is not in the state the figure assumes (kick or fast still high,
the period average of vr or of out0 still moving), exits non-zero with the reason: the run then
fails.

The time constants below (settle-in, steps, plateaus) are the decks' own; each deck names them
in its header comment.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (OVERDAMPED_PM_DEG, MeasureError, check_low, check_steady,  # noqa: E402
                     difference, first_above, max_abs_over, mean_over, moving_average,
                     overshoot_pct, peak_and_undershoot, phase_margin_deg, read_wrdata, ripple_pct,
                     settle_within, settling_time, settling_time_to, step_overshoot_pct, time_above,
                     worst_of, zeta_from_ratio)

T = 1e-6                 # clock period (1 MHz)
I_NOM = 20e-9            # the specification's output current at 300.15 K
LOGIC_LOW = 0.2          # kick and fast count as low below this (V)
LINE_STEADY_REL = 5e-4   # a line plateau's last 20 us against the 20 us before: 0.05 %, 1/20 of
                         # the 1.08 % that the line limit (3 %/V over 0.36 V) allows between plateaus
OUTPUTS = ["i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)"]
STATE = ["v(xdut.vr)", "v(xdut.kick)", "v(xdut.fast)"]
# The reference copy of case_clock_late.sp (benches/inc/reference.spice): a second instance on a
# fixed supply, started from design values, in the same transient.
REF_OUTPUTS = ["i(vm0r)", "i(vm1r)", "i(vm2r)", "i(vm3r)"]
REF_STATE = ["v(xref.vr)", "v(xref.kick)", "v(xref.fast)"]


def say(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def target(temp_c):
    """The specification's output current at temp_c: 20 nA x T / 300.15 K."""
    return I_NOM * (temp_c + 273.15) / 300.15


def whole_end(t):
    """The last whole-period boundary inside the data."""
    return math.floor(t[-1] / T + 1e-6) * T


def steady_state(d, t_end, periods=20, dut="xdut", tag=""):
    """Refuse to measure unless kick and fast are low and the period averages of vr and of out0
    have stopped moving (the last 5 periods against the 5 before, within 0.2 %).

    Returns the window (t0, t1) of the last `periods` whole periods before t_end.
    """
    t = d["time"]
    t0 = t_end - periods * T
    out0 = "i(vm0)" if dut == "xdut" else "i(vm0r)"
    say(f"{tag}kick_max_v", check_low(t, d[f"v({dut}.kick)"], t0, t_end, LOGIC_LOW))
    say(f"{tag}fast_max_v", check_low(t, d[f"v({dut}.fast)"], t0, t_end, LOGIC_LOW))
    say(f"{tag}vr_mv", 1e3 * check_steady(t, d[f"v({dut}.vr)"], T, t_end, n=5, rel_tol=2e-3))
    check_steady(t, d[out0], T, t_end, n=5, rel_tol=2e-3)
    return t0, t_end


def output_figures(d, t0, t1, temp_c):
    """Iref (out0, period-averaged), the worst output against 20 nA x T/300.15 K, and ripple."""
    t = d["time"]
    currents = [mean_over(t, d[name], t0, t1) for name in OUTPUTS]
    for k, value in enumerate(currents):
        say(f"iout{k}_nA", 1e9 * value)
    say("iref_nA", 1e9 * currents[0])
    say("iout_dev_pct", worst_of([100.0 * (value / target(temp_c) - 1.0) for value in currents]))
    say("ripple_pct", ripple_pct(t, d["i(vm0)"], t0, t1))


def main_bench(run, temp_c):
    d = read(run / "main.dat", OUTPUTS + STATE + ["i(vsup)"])
    t0, t1 = steady_state(d, whole_end(d["time"]))
    output_figures(d, t0, t1, temp_c)
    say("iq_nA", -1e9 * mean_over(d["time"], d["i(vsup)"], t0, t1))


def ptat_bench(run, _temp_c):
    """Four temperatures, each a steady state as main: the worst of (Iref/T)/(Iref/T at 27 C) - 1."""
    per_kelvin = {}
    for temp in (0, 27, 50, 70):
        d = read(run / f"ptat_{temp}.dat", OUTPUTS + STATE)
        t0, t1 = steady_state(d, whole_end(d["time"]))
        iref = mean_over(d["time"], d["i(vm0)"], t0, t1)
        say(f"iref_{temp}c_nA", 1e9 * iref)
        per_kelvin[temp] = iref / (temp + 273.15)
    say("ptat_dev_pct", worst_of([100.0 * (per_kelvin[temp] / per_kelvin[27] - 1.0) for temp in (0, 50, 70)]))


POWER_UP = OUTPUTS + STATE
FIRST_SHARE = 0.1        # first_current_us: the share of out0's final value it first exceeds


def steady_run(path):
    """Iref of a deck's steady run (path): the same circuit in the same ngspice session, so the
    same die under mismatch, from design values on a fixed supply, read as main reads it: kick
    and fast low, vr and out0 steady (steady_state, printed as ref_*), then out0's mean over the
    last 20 periods."""
    d = read(path, OUTPUTS + STATE)
    t0, t1 = steady_state(d, whole_end(d["time"]), tag="ref_")
    iref = mean_over(d["time"], d["i(vm0)"], t0, t1)
    if not iref > 0:
        raise MeasureError(f"{path.name}: the steady run's Iref {iref:.6g} is not positive")
    return iref


def power_up(d, name, t_ref, judge_ripple=True, steady=None, steady_file=None):
    """Power-up figures from t_ref, then the checks that the run ends in the steady state.

    out0's final value is the mean over the last 20 periods, vr's likewise. Figures: settle_us,
    from t_ref until out0's one-period average stays within 2 % of its final value;
    first_current_us, until that average first exceeds FIRST_SHARE of it (first_above);
    vr_peak_mv, vr's highest value after t_ref, and vr_peak_ratio, that over vr's final value;
    out0_peak_nA, the average's highest value after t_ref, and out0_peak_ratio, that over out0's
    final value. Then the circuit must be in the state that main measures (kick and fast low, vr
    and out0 steady), its Iref within 2 % of the steady state's and (where the deck resolves it,
    judge_ripple) its ripple within the 5 % limit. The steady state's Iref is that of the deck's
    steady run in steady_file (steady_run, read once the figures above are printed), or steady.
    d holds the POWER_UP columns."""
    if (steady is None) == (steady_file is None):
        raise TypeError("power_up: give steady or steady_file")
    t, i, vr = d["time"], d["i(vm0)"], d["v(xdut.vr)"]
    t_end = whole_end(t)
    say("settle_us", 1e6 * settling_time(t, i, T, t_ref, final_window=20e-6, tol=0.02))
    final = mean_over(t, i, t_end - 20 * T, t_end)
    vr_final = mean_over(t, vr, t_end - 20 * T, t_end)
    if not (final > 0 and vr_final > 0):
        raise MeasureError(f"{name}: out0 ({final * 1e9:.4g} nA) or vr ({vr_final * 1e3:.4g} mV) "
                           f"over the last 20 periods is not positive")
    say("first_current_us", 1e6 * first_above(t, i, T, t_ref, FIRST_SHARE * final))
    vr_peak = float(vr[t >= t_ref].max())
    say("vr_peak_mv", 1e3 * vr_peak)
    say("vr_peak_ratio", vr_peak / vr_final)
    tk, m = moving_average(t, i, T)
    out0_peak = float(m[tk >= t_ref + T].max())
    say("out0_peak_nA", 1e9 * out0_peak)
    say("out0_peak_ratio", out0_peak / final)
    t0, t1 = steady_state(d, t_end)
    say("final_nA", 1e9 * final)
    if steady_file is not None:
        steady = steady_run(steady_file)
    say("steady_nA", 1e9 * steady)
    gap = 100.0 * (final / steady - 1.0)
    say("final_vs_steady_pct", gap)
    if abs(gap) > 2.0:
        raise MeasureError(f"{name}: the run ends at {final * 1e9:.4g} nA, {gap:+.2f} % from the "
                           f"steady state {steady * 1e9:.4g} nA: not the same state")
    if judge_ripple:
        ripple = ripple_pct(t, i, t0, t1)
        say("final_ripple_pct", ripple)
        if ripple > 5.0:
            raise MeasureError(f"{name}: ripple after power-up {ripple:.3g} % exceeds 5 %")


def settle_bench(run, _temp_c):
    # Ramp 0 to vdd over 0..10 us; from the ramp's start. The steady run follows in the session.
    power_up(read(run / "settle.dat", POWER_UP), "settle", 0.0,
             steady_file=run / "settle_steady.dat")


def startup_bench(run, _temp_c):
    # Ramp 0 to vdd over 0..1 ms; from the ramp's end. The deck runs at reltol 1e-3, which keeps
    # period averages but not the ripple's shape, so the ripple is judged by settle and main only.
    power_up(read(run / "startup.dat", POWER_UP), "startup", 1e-3, judge_ripple=False,
             steady_file=run / "startup_steady.dat")


SUPPLY = "v(vsrc)"        # power_cycle: the supply source's own level, before the 10 Ohm
SUPPLY_EDGE = 1e-6        # power_cycle: a share of the supply's level that marks an edge's ends
                          # (the source's PWL corners are time steps of the run, exact there)


def supply_cycle(t, v):
    """(fall, ramp) of one power-down and return of the supply v: fall, the last sample at its
    level (within SUPPLY_EDGE of its highest value) before it first falls through half of it;
    ramp, the last sample at 0 V (within SUPPLY_EDGE of that level) before it rises through half
    of it again. Fails unless the supply starts low, rises, falls and rises exactly once each
    (three crossings of half its level) and ends at its level."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError(f"power_cycle: no supply waveform ({SUPPLY})")
    level = float(v.max())
    if not level > 0:
        raise MeasureError(f"power_cycle: the supply never rises ({level:.4g} V)")
    high = v >= 0.5 * level
    k = np.nonzero(high[1:] != high[:-1])[0]
    if high[0] or k.size != 3:
        raise MeasureError(f"power_cycle: the supply crosses half its level {k.size} times "
                           f"(starting {'high' if high[0] else 'low'}), not up, down and up once each")
    if v[-1] < (1.0 - SUPPLY_EDGE) * level:
        raise MeasureError(f"power_cycle: the supply ends at {v[-1]:.4g} V, not at its level {level:.4g} V")
    at_level = np.nonzero(v[:k[1] + 1] >= (1.0 - SUPPLY_EDGE) * level)[0]
    at_zero = np.nonzero(v[:k[2] + 1] <= SUPPLY_EDGE * level)[0]
    at_zero = at_zero[at_zero > k[1]]
    if at_level.size == 0 or at_zero.size == 0:
        raise MeasureError("power_cycle: the supply neither reaches its level before the fall nor "
                           "0 V between the fall and the return")
    return float(t[at_level[-1]]), float(t[at_zero[-1]])


def power_cycle_bench(run, _temp_c):
    """A power-down of the running circuit and its return (benches/power_cycle.sp), found from the
    supply (supply_cycle): before the fall, the steady state (printed as pre_*) and out0's mean
    over its last 20 periods (before_nA); down_us, the time from the fall's start to the ramp's
    start; from the ramp's start, the start state's (kick's) highest level and the time it spends
    above half the supply's level (start_state_us: 0 if the start-up never ran); then the power-up
    figures from the ramp's start, against the value before the fall (the run must end in the
    state it started from), with the ripple."""
    d = read(run / "power_cycle.dat", POWER_UP + [SUPPLY])
    t = d["time"]
    fall, ramp = supply_cycle(t, d[SUPPLY])
    t0, t1 = steady_state(d, fall, tag="pre_")
    before = mean_over(t, d["i(vm0)"], t0, t1)
    if not before > 0:
        raise MeasureError(f"power_cycle: out0 before the fall ({before * 1e9:.4g} nA) is not positive")
    say("before_nA", 1e9 * before)
    say("down_us", 1e6 * (ramp - fall))
    after = t >= ramp
    kick = d["v(xdut.kick)"][after]
    say("start_kick_max_v", float(kick.max()))
    say("start_state_us", 1e6 * time_above(t[after], kick, 0.5 * float(d[SUPPLY][after].max())))
    power_up(d, "power_cycle", ramp, steady=before)


LATE = POWER_UP + REF_OUTPUTS + REF_STATE


def late_case(run, temp_c):
    """Clock's first edge at 60 us, 50 us after the ramp's end: out0's highest one-period average
    between the ramp's end and the clock, against the target; then the power-up figures from the
    clock, against the steady Iref of the deck's reference copy (steady_state, printed as ref_*)."""
    d = read(run / "late.dat", LATE)
    tk, m = moving_average(d["time"], d["i(vm0)"], T)
    before = m[(tk >= 10e-6 + T) & (tk <= 60e-6)]
    if before.size == 0:
        raise MeasureError("late: no one-period average between the ramp's end and the clock")
    say("noclock_max_nA", 1e9 * float(before.max()))
    say("target_nA", 1e9 * target(temp_c))
    r0, r1 = steady_state(d, whole_end(d["time"]), dut="xref", tag="ref_")
    power_up(d, "late", 60e-6, steady=mean_over(d["time"], d["i(vm0r)"], r0, r1))


CLOCK = "v(ck01)"        # case_clock_stop: the deck's clock shape, 0 to 1 V
STOP_GAP = 2 * T         # case_clock_stop: a gap between clock edges longer than this is the stop
SLEEP = ["i(vm0)", "i(vsup)"] + STATE + [CLOCK]


def clock_stop(t, clock):
    """(start, end) of the clock's one stop: its last edge (a crossing of 0.5, interpolated) before
    a gap of more than STOP_GAP between edges, and its first edge after the gap. Fails unless the
    clock runs from the start, stops exactly once and runs again to the data's end."""
    t, clock = np.asarray(t, dtype=float), np.asarray(clock, dtype=float)
    high = clock >= 0.5
    k = np.nonzero(high[1:] != high[:-1])[0]
    if k.size < 2:
        raise MeasureError(f"stop: the clock ({CLOCK}) has {k.size} edges")
    edges = t[k] + (0.5 - clock[k]) * (t[k + 1] - t[k]) / (clock[k + 1] - clock[k])
    if edges[0] - t[0] > STOP_GAP:
        raise MeasureError(f"stop: the clock's first edge is at {edges[0] * 1e6:.4g} us, not at the start")
    if t[-1] - edges[-1] > STOP_GAP:
        raise MeasureError(f"stop: the clock has not returned by the end ({edges[-1] * 1e6:.4g} us)")
    gaps = np.nonzero(np.diff(edges) > STOP_GAP)[0]
    if gaps.size != 1:
        raise MeasureError(f"stop: the clock stops {gaps.size} times, not once")
    return float(edges[gaps[0]]), float(edges[gaps[0] + 1])


def stop_case(run, temp_c):
    """The clock stopped once (the sleep state; benches/case_clock_stop.sp), found from its edges:
    before the stop, the steady state (printed as run_*), out0 and iq over its last 20 periods;
    while stopped, out0's highest and lowest one-period average (and the highest against the value
    before), the highest kick and fast and the higher of the two (gate_max_v), iq over the stop's
    second half; then the power-up figures from the clock's return, against the value before the
    stop (the run must end in the state it started from), without the ripple."""
    d = read(run / "stop.dat", SLEEP)
    t, out0 = d["time"], d["i(vm0)"]
    stop, back = clock_stop(t, d[CLOCK])
    t0, t1 = steady_state(d, stop, tag="run_")
    before = mean_over(t, out0, t0, t1)
    iq_run = -mean_over(t, d["i(vsup)"], t0, t1)
    if not before > 0 or not iq_run > 0:
        raise MeasureError(f"stop: out0 {before * 1e9:.4g} nA or iq {iq_run * 1e9:.4g} nA before "
                           f"the stop is not positive")
    tk, m = moving_average(t, out0, T)
    during = m[(tk >= stop + T) & (tk <= back)]
    if during.size == 0:
        raise MeasureError("stop: no one-period average while the clock is stopped")
    # the highest level over the stop, interpolated ends included (check_low with no limit)
    kick = check_low(t, d["v(xdut.kick)"], stop, back, math.inf)
    fast = check_low(t, d["v(xdut.fast)"], stop, back, math.inf)
    say("before_nA", 1e9 * before)
    say("target_nA", 1e9 * target(temp_c))
    say("stopped_max_nA", 1e9 * float(during.max()))
    say("stopped_min_nA", 1e9 * float(during.min()))
    say("sleep_peak_ratio", float(during.max()) / before)
    say("kick_max_v", kick)
    say("fast_max_v", fast)
    say("gate_max_v", max(kick, fast))
    say("iq_run_nA", 1e9 * iq_run)
    say("iq_sleep_nA", -1e9 * mean_over(t, d["i(vsup)"], 0.5 * (stop + back), back))
    # the deck runs at reltol 1e-3, which keeps period averages but not the ripple's shape, so the
    # ripple is judged by main
    power_up(d, "stop", back, judge_ripple=False, steady=before)


def step_bench(run, _temp_c):
    """Supply steps of +100 mV at 150 us and -100 mV at 300 us (100 ns edges); each settled value is
    the mean over the last 20 us before the next event; the worst excursion of the moving average."""
    d = read(run / "step.dat", OUTPUTS + STATE)
    t, i = d["time"], d["i(vm0)"]
    steady_state(d, 150e-6)
    up = overshoot_pct(t, i, T, 150e-6, 280e-6, 300e-6)
    down = overshoot_pct(t, i, T, 300e-6, 430e-6, 450e-6)
    say("overshoot_up_pct", up)
    say("overshoot_down_pct", down)
    say("overshoot_pct", worst_of([up, down]))
    say("kick_max_v", float(d["v(xdut.kick)"][t >= 150e-6].max()))
    say("fast_max_v", float(d["v(xdut.fast)"][t >= 150e-6].max()))


TRIM_STEP_AT = 150e-6    # trim_step: the code changes here (benches/trim_step.sp)
END_WINDOW = 20e-6       # trim_step: the stepped run's end value is its mean over its last 20 us
FINE = 0.1               # trim_step: settle_fine_us's band, as a share of the step
MIN_STEP = 0.005         # trim_step: the least step (of the steady value) that defines that band:
                         # the steady-state checks hold each end only to 0.2 %


def trim_step_bench(run, _temp_c):
    """The trim code stepped at TRIM_STEP_AT (trim_step.dat), and a steady run at the destination
    code from design values in the same session (trim_step_dest.dat, the same die under mismatch).

    Both must be steady where they are read: the stepped run before the step and the steady run
    over its last 20 periods (kick and fast low, vr and out0 steady, as main; printed as before_*
    and dest_*). Then: the end of the stepped run (out0's mean over its last 20 us) against the
    steady run's Iref (end_vs_dest_pct); the step's size against the value before it (step_pct,
    signed); the settling of out0's one-period average from the step to within 2 % of the run's
    own end (settle_us) and to within a tenth of the step of the steady run's Iref
    (settle_fine_us); how far it has moved toward its end value 150 us after the step, its
    overshoot beyond it, and the highest kick and fast after the step. A step under MIN_STEP of
    the steady value leaves no band to settle into, and fails."""
    d = read(run / "trim_step.dat", OUTPUTS + STATE)
    dest_run = read(run / "trim_step_dest.dat", OUTPUTS + STATE)
    t, i = d["time"], d["i(vm0)"]
    t0, t1 = steady_state(d, TRIM_STEP_AT, tag="before_")
    before = mean_over(t, i, t0, t1)
    r0, r1 = steady_state(dest_run, whole_end(dest_run["time"]), tag="dest_")
    dest = mean_over(dest_run["time"], dest_run["i(vm0)"], r0, r1)
    if not dest > 0:
        raise MeasureError(f"trim_step: the steady run's Iref {dest:.6g} is not positive")
    after = t >= TRIM_STEP_AT
    final = mean_over(t, i, t[-1] - END_WINDOW, t[-1])
    say("before_nA", 1e9 * before)
    say("final_nA", 1e9 * final)
    say("dest_nA", 1e9 * dest)
    say("end_vs_dest_pct", 100.0 * (final / dest - 1.0))
    say("step_pct", 100.0 * (final / before - 1.0))
    say("settle_us", 1e6 * settling_time(t[after], i[after], T, TRIM_STEP_AT, final_window=END_WINDOW, tol=0.02))
    if not abs(dest - before) >= MIN_STEP * dest:
        raise MeasureError(f"trim_step: the steady run at the new code ({dest * 1e9:.6g} nA) lies "
                           f"{100.0 * (dest / before - 1.0):+.3g} % from the value before the step "
                           f"({before * 1e9:.6g} nA), under {100 * MIN_STEP:g} %: no step to settle")
    band = FINE * abs(dest - before)
    say("settle_fine_us", 1e6 * settling_time_to(t[after], i[after], T, TRIM_STEP_AT, dest, band))
    tk, m = moving_average(t, i, T)
    at_150 = m[tk >= TRIM_STEP_AT + 150e-6]
    if at_150.size == 0:
        raise MeasureError("trim_step: the run ends before 150 us after the step")
    say("moved_pct", 100.0 * (at_150[0] - before) / (final - before))
    # beyond the final value in the step's direction (negative: it never passed it)
    sign = 1.0 if final > before else -1.0
    later = m[tk >= TRIM_STEP_AT + T]
    say("overshoot_pct", 100.0 * float(np.max(sign * (later - final))) / final)
    say("kick_max_v", float(d["v(xdut.kick)"][after].max()))
    say("fast_max_v", float(d["v(xdut.fast)"][after].max()))


def line_bench(run, _temp_c):
    """Plateaus at 1.62 V (to 300 us), 1.80 V (to 450 us), 1.98 V (to 600 us): Iref over the last
    20 us of each; |I(1.98) - I(1.62)| / I(1.80) / 0.36 V.

    Each plateau passes steady_state and, as the figure is a difference of about 1 % between
    plateaus, a tighter test: its last 20 us of out0 within LINE_STEADY_REL of the 20 us before."""
    d = read(run / "line.dat", OUTPUTS + STATE)
    t, i = d["time"], d["i(vm0)"]
    levels = []
    for volts, end in ((1.62, 300e-6), (1.80, 450e-6), (1.98, 600e-6)):
        steady_state(d, end)
        levels.append(check_steady(t, i, T, end, n=20, rel_tol=LINE_STEADY_REL))
        say(f"iref_{int(round(volts * 100))}_nA", 1e9 * levels[-1])
    say("line_pct_per_V", 100.0 * abs(levels[2] - levels[0]) / levels[1] / 0.36)


def stab_bench(run, _temp_c, name="stab"):
    """Clock 1.00 MHz to 1.05 MHz at 150 us: overshoot of the period-averaged vgp beyond its new
    level, as a share of the step; the moving average spans one new period."""
    d = read(run / f"{name}.dat", STATE + ["v(xdut.vgp)", "i(vm0)"])
    t = d["time"]
    steady_state(d, 150e-6)
    new_period = 1.0 / 1.05e6
    before, after = (130e-6, 150e-6), (t[-1] - 40 * new_period, t[-1])
    say("overshoot_pct", step_overshoot_pct(t, d["v(xdut.vgp)"], new_period, 150e-6, before, after))
    say("iout_overshoot_pct", step_overshoot_pct(t, d["i(vm0)"], new_period, 150e-6, before, after))


def stab_fast_bench(run, temp_c):
    """As stab, on the deck that holds the amplifier's and the output's fast inputs high."""
    stab_bench(run, temp_c, name="stab_fast")


def mc_bench(run, temp_c):
    d = read(run / "mc.dat", OUTPUTS + STATE)
    t0, t1 = steady_state(d, whole_end(d["time"]), periods=10)
    say("iref_nA", 1e9 * mean_over(d["time"], d["i(vm0)"], t0, t1))


def core_bench(run, temp_c):
    """The core with its amplifier alone: the branch current (half the core's supply current),
    period-averaged over the last 20 whole periods once it and vr are steady, against the target."""
    d = read(run / "core.dat", ["i(vddc)", "v(vr)"])
    t = d["time"]
    t1 = whole_end(t)
    t0 = t1 - 20 * T
    say("vr_mv", 1e3 * check_steady(t, d["v(vr)"], T, t1, n=5, rel_tol=2e-3))
    check_steady(t, d["i(vddc)"], T, t1, n=5, rel_tol=2e-3)
    branch = -0.5 * mean_over(t, d["i(vddc)"], t0, t1)
    say("iref_nA", 1e9 * branch)
    say("target_nA", 1e9 * target(temp_c))
    say("iref_dev_pct", 100.0 * (branch / target(temp_c) - 1.0))


PULSE_AT = 150e-6     # pulse: both pulses start here, a period boundary (benches/pulse.sp)
TWIN_WINDOW = 10e-6   # pulse: the twins are compared over this long before the pulse and must
TWIN_SHARE = 1e-3     # agree to within this share of each response's peak
FLOOR_TWIN = 10.0     # pulse: an undershoot counts only beyond 10 times the twins' gap and beyond
FLOOR_SHARE = 1e-3    # 1e-3 of the peak (a ratio under 1e-3 means zeta > 0.91, PM > 73.8 deg: no
                      # different from the over-damped bound)
SETTLE_SHARE = 0.1    # pulse: settled once within 10 % of the peak for good
# copy of the deck -> name of its pulse; the unpulsed twin is copy a
PULSES = {"b": "vd2pulse", "c": "vrpulse"}
# the (pulse, signal) pairs that are one loop's own error, whose ratio reads as a margin: the local
# loop's (vd2 - vn and the amplifier's output after the pulse into vd2); the main loop, through vr,
# has no crossover (the loop bench), so no margin is read off the vr pulse
PULSE_MARGIN = {("vd2pulse", "vd2vn"), ("vd2pulse", "vcg")}
# name, scale and unit of the printed figures of each signal read (pulse_signals)
PULSE_SIGNALS = (("vd2", 1e3, "mv"), ("vd2vn", 1e3, "mv"), ("vcg", 1e3, "mv"), ("out0", 1e12, "pa"))


def pulse_columns(copy):
    return [f"v(vd2{copy})", f"v(x{copy}.vn)", f"v(x{copy}.xamp.vcg)", f"i(vm0{copy})",
            f"v(vr{copy})", f"v(x{copy}.kick)", f"v(x{copy}.fast)"]


def pulse_signals(d, copy):
    """The signals read on one copy: vd2; vd2 - vn, the local loop's own error (vd2 also follows
    vn, which the main loop moves); the amplifier's output vcg; out0's current."""
    return {"vd2": d[f"v(vd2{copy})"], "vd2vn": d[f"v(vd2{copy})"] - d[f"v(x{copy}.vn)"],
            "vcg": d[f"v(x{copy}.xamp.vcg)"], "out0": d[f"i(vm0{copy})"]}


def pulse_response(t, pulsed, twin, name, scale, unit, margin=False):
    """One signal's answer to one pulse, read as the pulsed copy less its twin.

    The difference is read unaveraged: the twin carries the same clock ripple on the same time
    grid, so the difference holds only what the pulse changed, its modulation of the ripple
    included (at tt the extremes differ from those of the one-period average by up to 2.5 % on
    vd2 and 0.3 % on out0), while a one-period moving average would spread the 1 us pulse over
    the response itself (vd2's peak comes at the pulse's end, about 1 us wide, and averaged it
    loses 15 %). zeta and the margin are those of a two-pole loop with the same ratio; they are
    printed only where `margin` is set, the signals that are one loop's own error (PULSE_MARGIN):
    elsewhere two lobes of opposite sign come from two paths (vd2 follows vn, which the main loop
    moves, and after the vr pulse vd2 first rises against vr, then follows vn's fall), and their
    ratio is a shape, not a margin.
    Prints the twins' largest gap over the TWIN_WINDOW before the pulse; the peak (signed) and
    its time after the pulse; the undershoot as the ratio |undershoot| / |peak| and its time;
    the time after the pulse to stay within SETTLE_SHARE of the peak; and, with `margin`, the
    damping and phase margin of the equivalent two-pole loop. With no undershoot the ratio prints
    as 0 and, with `margin`, zeta as 1 and the margin as the over-damped bound OVERDAMPED_PM_DEG
    (at least that much), with NAME_overdamped = 1. Fails if the twins disagree before the pulse by more than TWIN_SHARE
    of the peak, or if the response does not settle within the data.
    """
    _, y = difference(t, pulsed, t, twin)
    gap = max_abs_over(t, y, PULSE_AT - TWIN_WINDOW, PULSE_AT)
    largest = max_abs_over(t, y, PULSE_AT, t[-1])
    say(f"{name}_twin_gap_{unit}", scale * gap)
    if not gap <= TWIN_SHARE * largest:
        raise MeasureError(f"{name}: the twins differ by {gap:.3g} before the pulse, over "
                           f"{TWIN_SHARE:g} of the response's peak {largest:.3g}")
    floor = max(FLOOR_TWIN * gap, FLOOR_SHARE * largest)
    t_peak, peak, t_under, under = peak_and_undershoot(t, y, PULSE_AT, t[-1], floor=floor)
    say(f"{name}_peak_{unit}", scale * peak)
    say(f"{name}_peak_us", 1e6 * (t_peak - PULSE_AT))
    if under is None:
        ratio, zeta, pm = 0.0, 1.0, OVERDAMPED_PM_DEG
    else:
        ratio = -under / peak
        say(f"{name}_undershoot_us", 1e6 * (t_under - PULSE_AT))
    say(f"{name}_undershoot", ratio)
    say(f"{name}_settle_us", 1e6 * settle_within(t, y, PULSE_AT, SETTLE_SHARE * abs(peak)))
    if not margin:
        return
    if under is not None:
        zeta = zeta_from_ratio(ratio)
        pm = phase_margin_deg(zeta)
    say(f"{name}_zeta", zeta)
    say(f"{name}_pm_deg", pm)
    say(f"{name}_overdamped", 1.0 if under is None else 0.0)


def pulse_bench(run, _temp_c):
    """Three copies in one deck (benches/pulse.sp): a, the twin; b, 1 nA for 1 us into vd2 at
    PULSE_AT; c, the same into vr. Each copy must be steady before the pulse (kick and fast low,
    vr and out0 steady, as main; printed as a_*, b_*, c_*); then for each pulse, on each signal of
    pulse_signals, the figures of pulse_response (names vd2pulse_vd2_*, vrpulse_out0_*, ...)."""
    d = read(run / "pulse.dat", [name for copy in "abc" for name in pulse_columns(copy)])
    t = d["time"]
    for copy in "abc":
        view = {"time": t, "v(xdut.kick)": d[f"v(x{copy}.kick)"], "v(xdut.fast)": d[f"v(x{copy}.fast)"],
                "v(xdut.vr)": d[f"v(vr{copy})"], "i(vm0)": d[f"i(vm0{copy})"]}
        steady_state(view, PULSE_AT, tag=f"{copy}_")
    twin = pulse_signals(d, "a")
    for copy, pulse in PULSES.items():
        pulsed = pulse_signals(d, copy)
        for signal, scale, unit in PULSE_SIGNALS:
            pulse_response(t, pulsed[signal], twin[signal], f"{pulse}_{signal}", scale, unit,
                           margin=(pulse, signal) in PULSE_MARGIN)


def read(path, columns):
    return read_wrdata(path, ["time"] + columns)


BENCHES = {"main": main_bench, "ptat": ptat_bench, "settle": settle_bench, "startup": startup_bench,
           "step": step_bench, "line": line_bench, "stab": stab_bench, "stab_fast": stab_fast_bench, "mc": mc_bench,
           "late": late_case, "stop": stop_case, "core": core_bench,
           "trim_step": trim_step_bench, "pulse": pulse_bench, "power_cycle": power_cycle_bench}


def run(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{'|'.join(BENCHES)}}} [RUN_DIR]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post.py: no run folder (give RUN_DIR or set SIGNOFF_DIR)")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise SystemExit("post.py: SIGNOFF_TEMP is not set")
    try:
        BENCHES[argv[1]](Path(folder), float(temp))
    except MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    run(sys.argv)
