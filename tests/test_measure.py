"""Tests of benches/measure.py on signals with known answers. No simulator is run.

Time grids are non-uniform (fixed-seed jitter), as ngspice's are. Tolerances are
set well inside a factor of 2, a swapped window edge or a sign error.
"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

US = 1e-6
T = 1 * US  # clock period, 1 MHz


def grid(t_end, per_us=200, seed=1):
    """Non-uniform time grid on [0, t_end]: about per_us samples per microsecond, jittered +/-40 %."""
    n = int(round(t_end / US * per_us))
    h = t_end / n
    rng = np.random.default_rng(seed)
    t = h * (np.arange(n + 1) + rng.uniform(-0.4, 0.4, n + 1))
    t[0] = 0.0
    t[-1] = t_end
    return t


def case(name):
    return os.path.join(CASES, name)


# --------------------------------------------------------------------------- read_wrdata


def test_read_wrdata_columns_case_insensitive_and_duplicate_time_dropped():
    d = measure.read_wrdata(case("good.txt"), ["time", "V(XDUT.VR)", "i(vm0)"])
    assert set(d) == {"time", "V(XDUT.VR)", "i(vm0)"}
    np.testing.assert_array_equal(d["time"], [0.0, 1e-9, 3e-9, 7e-9])
    np.testing.assert_array_equal(d["V(XDUT.VR)"], [0.0, 0.01, 0.03, 0.07])
    np.testing.assert_array_equal(d["i(vm0)"], [0.0, -2e-8, -2.1e-8, -1.9e-8])


def test_read_wrdata_real_ngspice_file_charge_balance():
    # rc_probe.txt is ngspice's wrdata output of rc_probe.sp: C1 = 1 nF charged through Vm0,
    # so C1 * v(c)(t1) equals the integral of i(vm0) from 0 to t1.
    d = measure.read_wrdata(case("rc_probe.txt"), ["time", "v(c)", "i(vm0)"])
    t, vc, i = d["time"], d["v(c)"], d["i(vm0)"]
    assert len(t) > 300 and t[0] == 0.0 and t[-1] == pytest.approx(3 * US)
    for t1 in (1.2 * US, 1.5 * US, 2.5 * US, 3.0 * US):
        charge = measure.mean_over(t, i, 0.0, t1) * t1
        assert charge == pytest.approx(1e-9 * np.interp(t1, t, vc), rel=1e-3)


def test_read_wrdata_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(case("no_such_file.txt"), ["time"])


def test_read_wrdata_missing_column_fails():
    with pytest.raises(MeasureError, match="not in header"):
        measure.read_wrdata(case("good.txt"), ["time", "v(xdut.vx)"])


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("garbled_field.txt", "non-numeric"),
    ("truncated.txt", "fields"),
    ("nan_field.txt", "non-numeric"),
    ("binary_junk.txt", "cannot read"),
    ("decreasing_time.txt", "decreases"),
    ("two_distinct_times.txt", "need at least 3"),
    ("no_header.txt", "not a header"),
])
def test_read_wrdata_bad_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(case(name), ["time", "v(xdut.vr)"])


def test_read_wrdata_ambiguous_column_fails():
    # Written without wr_singlescale: one time column per vector.
    with pytest.raises(MeasureError, match="appears 2 times"):
        measure.read_wrdata(case("multi_scale.txt"), ["time", "v(xdut.vr)"])


def test_read_wrdata_inf_fails(tmp_path):
    path = tmp_path / "inf.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1e999\n2e-9 0\n3e-9 0\n")
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_wrdata(str(path), ["time", "v(a)"])


# --------------------------------------------------------------------------- mean_over


def test_mean_over_piecewise_linear_exact_with_interpolated_ends():
    t = np.array([0.0, 1.0, 3.0])
    x = np.array([0.0, 2.0, 0.0])
    # x(0.5) = 1, x(1) = 2, x(2) = 1: integral 0.75 + 1.5 = 2.25 over 1.5
    assert measure.mean_over(t, x, 0.5, 2.0) == pytest.approx(1.5, rel=1e-12)
    assert measure.mean_over(t, x, 0.0, 3.0) == pytest.approx(1.0, rel=1e-12)


def test_mean_over_sine_plus_offset_on_nonuniform_grid():
    t = grid(20 * US)
    w = 2 * math.pi / T
    x = 3.0 + 2.0 * np.sin(w * t)
    assert measure.mean_over(t, x, 2 * US, 12 * US) == pytest.approx(3.0, abs=1e-4)
    # A part-period window: mean of sin over [t0, t1] = (cos w t0 - cos w t1) / (w (t1 - t0)).
    t0, t1 = 2.1 * US, 2.4 * US
    expect = 3.0 + 2.0 * (math.cos(w * t0) - math.cos(w * t1)) / (w * (t1 - t0))
    assert measure.mean_over(t, x, t0, t1) == pytest.approx(expect, abs=2e-4)
    assert abs(expect - 3.0) > 0.5  # the part-period answer is far from the offset


@pytest.mark.parametrize("t0, t1", [(-1.0, 2.0), (1.0, 4.0), (2.0, 2.0), (2.5, 1.0)])
def test_mean_over_window_outside_or_empty_fails(t0, t1):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        measure.mean_over(t, t * 0 + 1.0, t0, t1)


def test_decreasing_time_array_fails():
    t = np.array([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.mean_over(t, np.ones(4), 0.0, 3.0)


# --------------------------------------------------------------------------- moving_average


def test_moving_average_ramp_exact_and_grid():
    t = grid(10 * US, per_us=13)
    tk, m = measure.moving_average(t, 5.0 * t / US, T)
    assert tk[0] == pytest.approx(T, rel=1e-12)
    assert np.allclose(np.diff(tk), T / 20, rtol=1e-9)
    assert tk[-1] <= t[-1] and tk[-1] > t[-1] - T / 20
    np.testing.assert_allclose(m, 5.0 * (tk - T / 2) / US, rtol=1e-10)


def test_moving_average_sine_of_two_periods():
    # x = sin(w t) with w = pi / T: m(tk) = (cos w (tk - T) - cos w tk) / (w T) = -2 cos(w tk) / pi
    t = grid(8 * US)
    w = math.pi / T
    tk, m = measure.moving_average(t, np.sin(w * t), T, dt=T / 7)
    assert np.allclose(np.diff(tk), T / 7, rtol=1e-9)
    np.testing.assert_allclose(m, -2 * np.cos(w * tk) / math.pi, atol=1e-4)


def test_moving_average_removes_clock_ripple():
    t = grid(8 * US)
    x = 20e-9 * (1 + 0.3 * np.sin(2 * math.pi * t / T))
    _, m = measure.moving_average(t, x, T)
    np.testing.assert_allclose(m, 20e-9, rtol=1e-4)


def test_moving_average_too_short_or_bad_period_fails():
    t = grid(1 * US)
    with pytest.raises(MeasureError):
        measure.moving_average(t, np.ones_like(t), 2 * US)
    with pytest.raises(MeasureError):
        measure.moving_average(t, np.ones_like(t), 0.0)
    with pytest.raises(MeasureError):
        measure.moving_average(t, np.ones_like(t), 0.5 * US, dt=-1.0)


# --------------------------------------------------------------------------- ripple_pct


def test_ripple_pct_sine_plus_offset():
    t = grid(20 * US, per_us=400)
    x = 5.0 + 0.5 * np.sin(2 * math.pi * t / T + 0.3)
    # peak-to-peak 1.0 on mean 5.0: 20 %
    assert measure.ripple_pct(t, x, 5 * US, 15 * US) == pytest.approx(20.0, rel=1e-3)


def test_ripple_pct_uses_window_only():
    t = grid(20 * US)
    x = np.where(t < 4 * US, 10.0, 1.0) + 0.01 * np.sin(2 * math.pi * t / T)
    assert measure.ripple_pct(t, x, 5 * US, 15 * US) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("offset", [0.0, -5.0])
def test_ripple_pct_nonpositive_mean_fails(offset):
    t = grid(4 * US)
    x = offset + 0.5 * np.sin(2 * math.pi * t / T)
    with pytest.raises(MeasureError, match="not positive"):
        measure.ripple_pct(t, x, 1 * US, 3 * US)


# --------------------------------------------------------------------------- settling_time


def exp_approach(t, t0, tau, final=20e-9, ripple=0.1):
    """0 before t0, then final*(1 - exp(-(t-t0)/tau)), plus clock ripple of relative size `ripple`."""
    u = np.maximum(t - t0, 0.0)
    return final * (1 - np.exp(-u / tau)) + ripple * final * np.sin(2 * math.pi * t / T)


def test_settling_time_exponential_known_answer():
    # The moving average of final*(1 - exp(-u/tau)) for u >= T is
    # final*(1 - (tau/T)(exp(T/tau) - 1) exp(-u/tau)); it stays within 2 % from
    # u_s = tau * ln((tau/T)(exp(T/tau) - 1) / 0.02). With tau = 20 us, u_s = 78.7 us.
    t0, tau = 10 * US, 20 * US
    t = grid(400 * US)
    x = exp_approach(t, t0, tau)
    u_s = tau * math.log((tau / T) * math.expm1(T / tau) / 0.02)
    got = measure.settling_time(t, x, T, t0, 50 * US)
    dt = T / 20
    assert u_s - 1e-12 <= got <= u_s + dt + 1e-12
    # t_ref is subtracted: from t = 0 the same edge is 10 us later.
    got0 = measure.settling_time(t, x, T, 0.0, 50 * US)
    assert got0 == pytest.approx(got + t0, abs=1e-12)
    # A wider band settles earlier, by the analytic amount.
    u_s5 = tau * math.log((tau / T) * math.expm1(T / tau) / 0.05)
    got5 = measure.settling_time(t, x, T, t0, 50 * US, tol=0.05)
    assert u_s5 - 1e-12 <= got5 <= u_s5 + dt + 1e-12


def test_settling_time_counts_the_last_exit_not_the_first_entry():
    # 1.5 until 20 us, then 1.0 with a 10 % bump on [60 us, 70.01 us] (1 ns edges).
    # m > 1.02 while the window overlaps the bump by more than 0.2 T, i.e. up to tk = 70.81 us;
    # the next grid point (T + k*T/20) is 70.85 us.
    t = grid(200 * US)
    x = np.interp(t, [0, 20 * US, 20.001 * US, 60 * US, 60.001 * US, 70.009 * US, 70.01 * US, 200 * US],
                  [1.5, 1.5, 1.0, 1.0, 1.1, 1.1, 1.0, 1.0])
    got = measure.settling_time(t, x, T, 5 * US, 50 * US)
    assert got == pytest.approx(70.85 * US - 5 * US, abs=1e-12)


def test_settling_time_already_settled_returns_first_grid_point():
    t = grid(50 * US)
    x = 20e-9 * (1 + 0.1 * np.sin(2 * math.pi * t / T))
    assert measure.settling_time(t, x, T, 0.25 * US, 10 * US) == pytest.approx(0.75 * US, abs=1e-12)


def test_settling_time_still_rising_ramp_fails():
    # 1 % rise per 50 us: within a 2 % band of the final mean at the end, but still moving
    # (change over the final window 1 % > tol/4 = 0.5 %).
    t = grid(400 * US)
    x = 20e-9 * (1 + 0.01 * t / (50 * US))
    with pytest.raises(MeasureError, match="still moving"):
        measure.settling_time(t, x, T, 0.0, 50 * US)


def test_settling_time_never_in_band_fails():
    # A final window of a quarter period sees only the top of the ripple: the flat moving
    # average sits far from that "final" value and never enters the band.
    t = grid(50 * US)
    x = 1.0 + 0.5 * np.sin(2 * math.pi * t / T)
    with pytest.raises(MeasureError, match="never enters"):
        measure.settling_time(t, x, T, 0.0, 0.25 * US)


def test_settling_time_nonpositive_final_fails():
    t = grid(400 * US)
    x = -exp_approach(t, 10 * US, 20 * US)
    with pytest.raises(MeasureError, match="not positive"):
        measure.settling_time(t, x, T, 0.0, 50 * US)


# --------------------------------------------------------------------------- settling_time_to


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_to_tenth_of_a_step_known_answer_up_and_down(sign):
    # 20 nA, then from 10 us an exponential move by sign x 2 nA (tau 20 us): the moving average
    # is within a tenth of the step (0.2 nA) of the new value from
    # u_s = tau ln((tau/T)(exp(T/tau) - 1) / 0.1) = 46.5 us after the step.
    t0, tau, step = 10 * US, 20 * US, sign * 2e-9
    t = grid(300 * US)
    x = 20e-9 + step * (1 - np.exp(-np.maximum(t - t0, 0.0) / tau)) + 1e-9 * np.sin(2 * math.pi * t / T)
    u_s = tau * math.log((tau / T) * math.expm1(T / tau) / 0.1)
    got = measure.settling_time_to(t, x, T, t0, 20e-9 + step, 0.1 * abs(step))
    assert u_s - 1e-12 <= got <= u_s + T / 20 + 1e-12
    # a target 0.05 nA toward the start: the band's edge on the start's side lies 0.25 nA from the
    # new value, so the approach enters it earlier, at a remaining 0.125 of the step
    nearer = 20e-9 + step - sign * 0.05e-9
    u_n = tau * math.log((tau / T) * math.expm1(T / tau) / 0.125)
    got_n = measure.settling_time_to(t, x, T, t0, nearer, 0.1 * abs(step))
    assert u_n - 1e-12 <= got_n <= u_n + T / 20 + 1e-12


def test_settling_time_to_fails_outside_the_band_at_the_end():
    # settled on 20 nA, asked for 21 nA within 0.5 nA: never enters
    t = grid(100 * US)
    x = 20e-9 + 1e-9 * np.sin(2 * math.pi * t / T)
    with pytest.raises(MeasureError, match="never enters"):
        measure.settling_time_to(t, x, T, 0.0, 21e-9, 0.5e-9)
    # in the band once, then out again at the end
    x = np.interp(t, [0, 50 * US, 50.001 * US, 100 * US], [21e-9, 21e-9, 22e-9, 22e-9])
    with pytest.raises(MeasureError, match="never enters"):
        measure.settling_time_to(t, x, T, 0.0, 21e-9, 0.5e-9)


@pytest.mark.parametrize("target, band", [(20e-9, 0.0), (20e-9, -1e-10), (20e-9, float("nan")),
                                          (float("nan"), 1e-10)])
def test_settling_time_to_refuses_a_missing_band_or_target(target, band):
    t = grid(50 * US)
    x = np.full_like(t, 20e-9)
    with pytest.raises(MeasureError):
        measure.settling_time_to(t, x, T, 0.0, target, band)


# --------------------------------------------------------------------------- first_above


def test_first_above_exponential_known_answer_from_t_ref():
    # The moving average of final*(1 - exp(-u/tau)) exceeds a tenth of final from
    # u_1 = tau * ln((tau/T)(exp(T/tau) - 1) / 0.9) = 2.61 us after the rise (tau = 20 us), on
    # the grid: at most one step later. The rise starts at 10 us; t_ref is subtracted.
    t0, tau = 10 * US, 20 * US
    t = grid(200 * US)
    x = exp_approach(t, t0, tau)
    u_1 = tau * math.log((tau / T) * math.expm1(T / tau) / 0.9)
    got = measure.first_above(t, x, T, t0, 2e-9)
    assert u_1 - 1e-12 <= got <= u_1 + T / 20 + 1e-12
    assert measure.first_above(t, x, T, 0.0, 2e-9) == pytest.approx(got + t0, abs=1e-12)
    # half the final value: u = tau ln((tau/T)(exp(T/tau) - 1) / 0.5) = 14.4 us
    u_5 = tau * math.log((tau / T) * math.expm1(T / tau) / 0.5)
    assert u_5 - 1e-12 <= measure.first_above(t, x, T, t0, 10e-9) <= u_5 + T / 20 + 1e-12


def test_first_above_takes_the_first_crossing_after_t_ref():
    # 2 from 20 us to 30 us (1 ns edges), 0 again, then 1 from 100 us: over 0.45 first at
    # tk = 20.2255 us (grid 20.25 us); from t_ref = 40 us the next crossing, the step at 100 us,
    # at 100.4505 us (grid 100.5 us); from 20.1 us (a whole period after it, 21.1 us, the
    # average is already over) the first point, one period.
    t = grid(200 * US)
    x = np.interp(t, [0, 20 * US, 20.001 * US, 30 * US, 30.001 * US, 100 * US, 100.001 * US,
                      200 * US], [0, 0, 2, 2, 0, 0, 1, 1])
    assert measure.first_above(t, x, T, 0.0, 0.45) == pytest.approx(20.25 * US, abs=1e-12)
    assert measure.first_above(t, x, T, 40 * US, 0.45) == pytest.approx(60.5 * US, abs=1e-12)
    assert measure.first_above(t, x, T, 20.1 * US, 0.45) == pytest.approx(T, abs=1e-12)


def test_first_above_never_reached_or_bad_input_fails():
    t = grid(50 * US)
    x = exp_approach(t, 10 * US, 20 * US)
    with pytest.raises(MeasureError, match="never exceeds"):
        measure.first_above(t, x, T, 0.0, 20e-9)          # the final value, never reached
    with pytest.raises(MeasureError, match="no moving-average point"):
        measure.first_above(t, x, T, 49.5 * US, 1e-9)     # no whole period after t_ref
    for level, t_ref in ((math.nan, 0.0), (math.inf, 0.0), (1e-9, math.nan)):
        with pytest.raises(MeasureError, match="not finite"):
            measure.first_above(t, x, T, t_ref, level)


# --------------------------------------------------------------------------- overshoot_pct and worst_of


def supply_step(t, t_step, sign, amp, s=2.0, tau=5 * US, before=0.5):
    """`before` until t_step, then s*(1 + sign*amp*exp(-(t - t_step)/tau)), plus clock ripple."""
    u = t - t_step
    x = np.where(u < 0, before, s * (1 + sign * amp * np.exp(-np.maximum(u, 0) / tau)))
    return x + 0.05 * s * np.sin(2 * math.pi * t / T)


def expected_overshoot(amp, tau, first):
    """100 * amp * mean of exp(-u/tau) over [first - T, first]: the first full window after the step."""
    return 100 * amp * (tau / T) * (math.exp(-(first - T) / tau) - math.exp(-first / tau))


def test_overshoot_pct_step_up_known_answer_and_pre_step_excluded():
    # The step is at 50.02 us; the first grid point at or after t_step + T is 51.05 us
    # (grid T + k*T/20), 1.03 us after the step. The pre-step level 0.5 is 75 % from s, so
    # any window reaching before the step would show.
    t = grid(200 * US)
    t_step, tau = 50.02 * US, 5 * US
    x = supply_step(t, t_step, +1, 0.3, tau=tau)
    got = measure.overshoot_pct(t, x, T, t_step, 150 * US, 200 * US)
    assert got == pytest.approx(expected_overshoot(0.3, tau, 1.03 * US), rel=2e-3)
    assert 25 < got < 30


def test_overshoot_pct_step_down_is_a_magnitude():
    t = grid(200 * US)
    t_step, tau = 50.02 * US, 5 * US
    x = supply_step(t, t_step, -1, 0.2, tau=tau)
    got = measure.overshoot_pct(t, x, T, t_step, 150 * US, 200 * US)
    assert got == pytest.approx(expected_overshoot(0.2, tau, 1.03 * US), rel=2e-3)


def test_overshoot_pct_window_after_data_fails():
    t = grid(20 * US)
    x = supply_step(t, 5 * US, +1, 0.3)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(t, x, T, 5 * US, 15 * US, 25 * US)


@pytest.mark.parametrize("values, worst", [
    ([3.0, -5.0], -5.0),
    ([-5.0, 3.0], -5.0),
    ([5.0, -3.0], 5.0),
    ([-3.0, 5.0], 5.0),
    ([1.0, 2.0, 0.5], 2.0),
    ([0.5, 2.0, 1.0], 2.0),
])
def test_worst_of_both_orders(values, worst):
    assert measure.worst_of(values) == worst


def test_worst_of_step_up_and_down_in_both_orders():
    t = grid(200 * US)
    up = measure.overshoot_pct(t, supply_step(t, 50.02 * US, +1, 0.3), T, 50.02 * US, 150 * US, 200 * US)
    down = measure.overshoot_pct(t, supply_step(t, 50.02 * US, -1, 0.1), T, 50.02 * US, 150 * US, 200 * US)
    assert up > 2 * down
    assert measure.worst_of([up, down]) == up
    assert measure.worst_of([down, up]) == up


def test_worst_of_empty_or_nan_fails():
    with pytest.raises(MeasureError):
        measure.worst_of([])
    with pytest.raises(MeasureError):
        measure.worst_of([1.0, float("nan")])


# --------------------------------------------------------------------------- step_overshoot_pct


def second_order(t, t_step, x0, x1, zeta, period_ring=50 * US):
    """Under- or over-damped second-order step response from x0 to x1 at t_step, plus clock ripple."""
    u = np.maximum(t - t_step, 0.0)
    wn = (2 * math.pi / period_ring) / math.sqrt(abs(1 - zeta * zeta)) if zeta != 1 else 2 * math.pi / period_ring
    a = zeta * wn
    if zeta < 1:
        w = wn * math.sqrt(1 - zeta * zeta)
        y = 1 - np.exp(-a * u) * (np.cos(w * u) + (a / w) * np.sin(w * u))
    else:
        s1 = -wn * (zeta - math.sqrt(zeta * zeta - 1))
        s2 = -wn * (zeta + math.sqrt(zeta * zeta - 1))
        y = 1 - (s2 * np.exp(s1 * u) - s1 * np.exp(s2 * u)) / (s2 - s1)
    return x0 + (x1 - x0) * y + 0.02 * x0 * np.sin(2 * math.pi * t / T)


@pytest.mark.parametrize("x0, x1", [(20e-9, 22e-9), (22e-9, 20e-9)])
def test_step_overshoot_pct_second_order_known_answer(x0, x1):
    # Overshoot of the underdamped step response: exp(-pi zeta / sqrt(1 - zeta^2)) = 37.2 %
    # at zeta = 0.3. The one-period average lowers the peak by about (w T)^2 / 24 = 7e-4 relative.
    zeta = 0.3
    t = grid(600 * US)
    x = second_order(t, 100.02 * US, x0, x1, zeta)
    got = measure.step_overshoot_pct(t, x, T, 100.02 * US, (10 * US, 100 * US), (500 * US, 600 * US))
    expect = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    assert got == pytest.approx(expect, rel=3e-3)


def test_step_overshoot_pct_overdamped_is_near_zero():
    # Monotone approach: no overshoot. What remains is the discretisation of the averaged
    # clock ripple (about 1e-4 % of the step), far below the 37 % of the underdamped case.
    t = grid(600 * US)
    x = second_order(t, 100.02 * US, 20e-9, 22e-9, 1.5)
    got = measure.step_overshoot_pct(t, x, T, 100.02 * US, (10 * US, 100 * US), (500 * US, 600 * US))
    assert 0.0 <= got < 1e-2


@pytest.mark.parametrize("x0, x1", [(1.0, 1.2), (1.2, 1.0)])
def test_step_overshoot_pct_flat_after_step_is_zero(x0, x1):
    # A 5 us linear ramp to a flat x1: the moving average never passes x1.
    t = grid(100 * US)
    x = np.interp(t, [0, 40 * US, 45 * US, 100 * US], [x0, x0, x1, x1])
    got = measure.step_overshoot_pct(t, x, T, 40 * US, (5 * US, 40 * US), (60 * US, 100 * US))
    assert got == pytest.approx(0.0, abs=1e-9)


def test_step_overshoot_pct_no_step_fails():
    t = grid(600 * US)
    x = second_order(t, 100.02 * US, 20e-9, 20.01e-9, 0.3)  # 0.05 % step, below 1e-3
    with pytest.raises(MeasureError, match="no step"):
        measure.step_overshoot_pct(t, x, T, 100.02 * US, (10 * US, 100 * US), (500 * US, 600 * US))


# --------------------------------------------------------------------------- check_steady and check_low


def test_check_steady_passes_steady_signal_with_ripple():
    t = grid(100 * US)
    x = 0.12 + 0.01 * np.sin(2 * math.pi * t / T)
    assert measure.check_steady(t, x, T, 100 * US) == pytest.approx(0.12, rel=1e-4)


@pytest.mark.parametrize("rel_change, steady", [(1.5e-3, True), (2.5e-3, False)])
def test_check_steady_ramp_threshold(rel_change, steady):
    # x = 1 + k t: the last 5 periods average k*5T more than the 5 before them.
    t = grid(100 * US)
    k = rel_change / (5 * T)
    x = 1.0 + k * (t - 100 * US) + 0.01 * np.sin(2 * math.pi * t / T)
    if steady:
        measure.check_steady(t, x, T, 100 * US)
    else:
        with pytest.raises(MeasureError, match="not steady"):
            measure.check_steady(t, x, T, 100 * US)


def test_check_steady_still_rising_ramp_fails():
    # 1 % per 10 us: the last 5 periods average 0.5 % above the 5 before them.
    t = grid(400 * US)
    x = 20e-9 * (1 + 0.01 * t / (10 * US))
    with pytest.raises(MeasureError, match="not steady"):
        measure.check_steady(t, x, T, 400 * US)


def test_check_steady_slow_ramp_needs_longer_windows():
    # 1 % per 50 us moves 1e-3 per 5 periods, inside the default 2e-3 over n = 5;
    # over n = 25 periods it moves 5e-3 and is refused.
    t = grid(400 * US)
    x = 20e-9 * (1 + 0.01 * t / (50 * US))
    measure.check_steady(t, x, T, 400 * US)
    with pytest.raises(MeasureError, match="not steady"):
        measure.check_steady(t, x, T, 400 * US, n=25)


def test_check_steady_too_short_fails():
    t = grid(8 * US)
    with pytest.raises(MeasureError):
        measure.check_steady(t, np.ones_like(t), T, 8 * US)


def test_check_low_window():
    t = grid(100 * US)
    v = np.where((t > 10 * US) & (t < 12 * US), 0.5, 0.05)
    assert measure.check_low(t, v, 20 * US, 100 * US, 0.1) == pytest.approx(0.05)
    with pytest.raises(MeasureError, match="not low"):
        measure.check_low(t, v, 5 * US, 100 * US, 0.1)


def test_check_low_interpolates_window_end():
    t = np.array([0.0, 50.0, 100.0])
    v = t / 100.0
    assert measure.check_low(t, v, 0.0, 50.0, 0.5) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="not low"):
        measure.check_low(t, v, 0.0, 50.5, 0.5)  # v(50.5) = 0.505


# --------------------------------------------------------------------------- time above


def test_time_above_known_answer_with_interpolated_crossings():
    # a trapezoid 0 -> 2 over 1 us, 2 for 3 us, 2 -> 0 over 1 us, and a triangle of 2 us base
    # later: above 1.0 for 0.5 + 3 + 0.5 us and 1 us of the triangle's 2
    t = np.array([0, 1, 2, 5, 6, 10, 11, 12, 20]) * US
    x = np.array([0, 0, 2, 2, 0, 0, 2, 0, 0.0])
    assert measure.time_above(t, x, 1.0) == pytest.approx(5.0 * US, rel=1e-12)
    assert measure.time_above(t, x, 1.5) == pytest.approx((3.5 + 0.5) * US, rel=1e-12)
    assert measure.time_above(t, -x, -1.0) == pytest.approx(15.0 * US, rel=1e-12)   # the complement
    assert measure.time_above(t, x, 2.0) == 0.0                                      # never above


def test_time_above_on_a_jittered_grid_of_a_sine():
    # sin above 0.5 for a third of each period
    t = grid(20 * US)
    x = np.sin(2 * math.pi * t / T)
    assert measure.time_above(t, x, 0.5) == pytest.approx(20 * US / 3, rel=2e-3)


def test_time_above_bad_input_fails():
    with pytest.raises(MeasureError):
        measure.time_above([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        measure.time_above([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.time_above([0.0], [1.0], 0.5)
