"""Tests of the pulse-response measurements of benches/measure.py on signals with known answers.

A damped sinusoid exp(-a t) sin(w t) is the impulse response of a two-pole loop: its successive
opposite-sign extremes are pi/w apart with the ratio exp(-pi zeta / sqrt(1 - zeta^2)), so the
measured undershoot gives zeta back exactly. Time grids are non-uniform (fixed-seed jitter), as
ngspice's are. No simulator is run.
"""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import grid as measure_grid  # noqa: E402

US = 1e-6


def grid(t_end, per_us=200, seed=3):
    """Non-uniform time grid on [0, t_end] (test_measure.grid), another seed."""
    return measure_grid(t_end, per_us, seed)


def ring(t, t0, zeta, f_ring=45e3, amp=1e-3):
    """Impulse response of a two-pole loop of damping zeta ringing at f_ring, from t0: amp at
    the sinusoid's scale, zero before t0."""
    u = np.maximum(t - t0, 0.0)
    w = 2 * math.pi * f_ring
    a = zeta * w / math.sqrt(1 - zeta * zeta)
    return amp * np.exp(-a * u) * np.sin(w * u)


def expected_ratio(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


# --------------------------------------------------------------------------- difference


def test_difference_is_exact_point_by_point():
    t = grid(50 * US)
    twin = 0.41 + 3e-3 * np.sin(2 * math.pi * t / US)
    pulse = ring(t, 20 * US, 0.3)
    tt, d = measure.difference(t, twin + pulse, t.copy(), twin)
    np.testing.assert_array_equal(tt, t)
    np.testing.assert_allclose(d, pulse, rtol=0, atol=1e-15)
    _, d = measure.difference(t, twin, t, twin + pulse)   # the other order: the sign flips
    np.testing.assert_allclose(d, -pulse, rtol=0, atol=1e-15)


def test_difference_refuses_two_grids_or_garbled_input():
    t = grid(50 * US)
    x = np.ones_like(t)
    with pytest.raises(MeasureError, match="one time grid"):
        measure.difference(t, x, t * (1 + 1e-12), x)
    with pytest.raises(MeasureError, match="one time grid"):
        measure.difference(t, x, t[:-1], x[:-1])
    bad = x.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.difference(t, bad, t, x)
    with pytest.raises(MeasureError):
        measure.difference(t, x[:-1], t, x)


def test_max_abs_over_both_signs_and_window():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, -5.0, 2.0, 0.0, 9.0])
    assert measure.max_abs_over(t, x, 0.0, 3.0) == pytest.approx(5.0)
    assert measure.max_abs_over(t, -x, 0.0, 3.0) == pytest.approx(5.0)
    assert measure.max_abs_over(t, x, 1.5, 3.5) == pytest.approx(4.5)   # interpolated end
    with pytest.raises(MeasureError, match="not inside"):
        measure.max_abs_over(t, x, 3.0, 5.0)


# --------------------------------------------------------------------------- peak_and_undershoot


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.7])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_damped_sinusoid_gives_back_zeta_and_margin(zeta, sign):
    t0 = 20.0 * US
    t = grid(300 * US)
    y = sign * ring(t, t0, zeta)
    tp, peak, tu, under = measure.peak_and_undershoot(t, y, t0, 300 * US)
    w = 2 * math.pi * 45e3
    a = zeta * w / math.sqrt(1 - zeta * zeta)
    t_first = math.atan(w / a) / w            # first extreme of exp(-a u) sin(w u)
    assert tp - t0 == pytest.approx(t_first, abs=0.02 * US)
    assert tu - tp == pytest.approx(math.pi / w, abs=0.02 * US)
    assert math.copysign(1.0, peak) == sign and math.copysign(1.0, under) == -sign
    ratio = -under / peak
    assert ratio == pytest.approx(expected_ratio(zeta), rel=1e-3)
    assert measure.zeta_from_ratio(ratio) == pytest.approx(zeta, abs=1e-3)
    assert measure.phase_margin_deg(measure.zeta_from_ratio(ratio)) == pytest.approx(
        measure.phase_margin_deg(zeta), abs=0.1)


def test_monotone_decay_has_no_undershoot():
    # A pulse response that returns without crossing: (u / tau) exp(1 - u / tau), peak 1 at tau.
    t0, tau = 20 * US, 8 * US
    t = grid(300 * US)
    u = np.maximum(t - t0, 0.0)
    y = -2e-12 * (u / tau) * np.exp(1 - u / tau)
    tp, peak, tu, under = measure.peak_and_undershoot(t, y, t0, 300 * US)
    assert tp - t0 == pytest.approx(tau, abs=0.05 * US)
    assert peak == pytest.approx(-2e-12, rel=1e-4)
    assert tu is None and under is None


def test_floor_hides_a_residue_but_not_a_lobe():
    # A monotone return with a 0.1 % residue of the other sign at 1 MHz: a lobe without the floor,
    # none with it; a real 20 % undershoot stays one with the same floor.
    t0 = 20 * US
    t = grid(300 * US)
    u = np.maximum(t - t0, 0.0)
    residue = 1e-3 * np.sin(2 * math.pi * t / US) * (t > t0)
    y = (u / (8 * US)) * np.exp(1 - u / (8 * US)) + residue
    _, _, tu, under = measure.peak_and_undershoot(t, y, t0, 300 * US)
    assert under is not None and abs(under) < 2e-3
    _, _, tu, under = measure.peak_and_undershoot(t, y, t0, 300 * US, floor=5e-3)
    assert tu is None and under is None
    y2 = ring(t, t0, zeta=0.456, amp=1.0) + residue
    for floor in (0.0, 5e-3):
        # the residue's wiggles at the zero crossings do not cut the undershoot's lobe short
        _, peak, _, under = measure.peak_and_undershoot(t, y2, t0, 300 * US, floor=floor)
        assert -under / peak == pytest.approx(expected_ratio(0.456), abs=3e-3)


@pytest.mark.parametrize("first, second", [(0.3, 1.0), (1.0, 0.3)])
def test_peak_is_the_larger_lobe_in_either_order(first, second):
    # Two separate positive bumps of unequal height with a negative dip after each: the peak is the
    # larger bump, and the undershoot is the dip that follows it.
    t = grid(100 * US)
    bump = lambda c: np.exp(-(((t - c) / (2 * US)) ** 2))   # noqa: E731
    y = first * (bump(20 * US) - 0.5 * bump(26 * US)) + second * (bump(50 * US) - 0.2 * bump(56 * US))
    tp, peak, tu, under = measure.peak_and_undershoot(t, y, 10 * US, 100 * US)
    big_at, dip = (20 * US, 0.5) if first > second else (50 * US, 0.2)
    assert tp == pytest.approx(big_at, abs=0.05 * US)
    assert peak == pytest.approx(1.0, rel=1e-3)
    assert tu == pytest.approx(big_at + 6 * US, abs=0.1 * US)
    assert -under == pytest.approx(dip, rel=1e-2)


def test_peak_and_undershoot_refuses_no_response_bad_floor_or_window():
    t = grid(100 * US)
    with pytest.raises(MeasureError, match="no response"):
        measure.peak_and_undershoot(t, np.zeros_like(t), 10 * US, 90 * US)
    with pytest.raises(MeasureError, match="no response"):
        measure.peak_and_undershoot(t, 1e-9 * np.ones_like(t), 10 * US, 90 * US, floor=1e-8)
    y = ring(t, 10 * US, 0.3)
    with pytest.raises(MeasureError, match="floor"):
        measure.peak_and_undershoot(t, y, 10 * US, 90 * US, floor=-1.0)
    with pytest.raises(MeasureError, match="not inside"):
        measure.peak_and_undershoot(t, y, 10 * US, 120 * US)
    with pytest.raises(MeasureError, match="empty"):
        measure.peak_and_undershoot(t, y, 90 * US, 10 * US)
    bad = y.copy()
    bad[100] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        measure.peak_and_undershoot(t, bad, 10 * US, 90 * US)


# --------------------------------------------------------------------------- settle_within


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_within_exponential_known_answer(sign):
    # y = sign * exp(-(t - t0) / tau) after t0: |y| <= 0.1 from tau ln 10 after t0.
    t0, tau = 20 * US, 5 * US
    t = grid(200 * US)
    y = sign * np.where(t >= t0, np.exp(-(t - t0) / tau), 0.0)
    assert measure.settle_within(t, y, t0, 0.1) == pytest.approx(tau * math.log(10), abs=0.01 * US)


def test_settle_within_counts_the_last_exit_of_a_ring():
    # The ring's envelope drops to 10 % of the first peak after its last lobe above 10 %; the
    # answer lies after that lobe, not at the first entry into the band.
    zeta, t0 = 0.2, 20 * US
    t = grid(400 * US)
    y = ring(t, t0, zeta, amp=1.0)
    _, peak, _, _ = measure.peak_and_undershoot(t, y, t0, 400 * US)
    got = measure.settle_within(t, y, t0, 0.1 * abs(peak))
    inside_after = np.abs(y[t >= t0 + got + 1e-9]) <= 0.1 * abs(peak) + 1e-12
    assert inside_after.all()
    assert abs(np.interp(t0 + got, t, y)) == pytest.approx(0.1 * abs(peak), rel=1e-3)
    first_entry = t[np.nonzero((t > t0 + 3 * US) & (np.abs(y) < 0.1 * abs(peak)))[0][0]] - t0
    assert got > first_entry + 10 * US


def test_settle_within_refuses_a_response_that_never_settles_or_a_bad_band():
    t = grid(100 * US)
    y = ring(t, 10 * US, -0.05, amp=1.0)     # a growing ring
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_within(t, y, 10 * US, 0.1)
    with pytest.raises(MeasureError, match="band"):
        measure.settle_within(t, ring(t, 10 * US, 0.3), 10 * US, 0.0)
    with pytest.raises(MeasureError, match="not inside"):
        measure.settle_within(t, ring(t, 10 * US, 0.3), 150 * US, 0.1)


# --------------------------------------------------------------------------- zeta and margin


@pytest.mark.parametrize("zeta, pm", [(0.1, 11.42), (0.5, 51.83), (0.7, 65.16), (1.0, 76.35)])
def test_phase_margin_known_values(zeta, pm):
    assert measure.phase_margin_deg(zeta) == pytest.approx(pm, abs=0.01)


def test_zeta_from_ratio_inverts_the_ratio_and_orders_the_margin():
    for zeta in (0.05, 0.3, 0.6, 0.9):
        assert measure.zeta_from_ratio(expected_ratio(zeta)) == pytest.approx(zeta, abs=1e-12)
    # less undershoot, more damping, more margin; a growing ring is negative damping
    assert measure.zeta_from_ratio(0.1) > measure.zeta_from_ratio(0.5)
    assert measure.zeta_from_ratio(2.0) < 0
    assert measure.OVERDAMPED_PM_DEG == pytest.approx(76.35, abs=0.01)


@pytest.mark.parametrize("r", [0.0, -0.2, float("nan"), float("inf")])
def test_zeta_from_ratio_refuses_no_or_bad_ratio(r):
    with pytest.raises(MeasureError, match="ratio"):
        measure.zeta_from_ratio(r)


def test_phase_margin_refuses_non_finite_damping():
    with pytest.raises(MeasureError, match="finite"):
        measure.phase_margin_deg(float("nan"))
