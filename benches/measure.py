"""Measurements on ngspice transient waveforms for the ptat_bias benches.

A bench deck writes its waveforms with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE vec1 vec2 ...

which gives one header line of vector names (the scale, `time`, first) and then
whitespace-separated numeric rows on the simulator's own, non-uniform time steps.
The functions below read such a file and turn waveforms into figures.

Conventions:
- A waveform is a pair of 1-D arrays (t, x); between samples x is taken as
  linear in t, so integrals, window ends and moving averages are exact for
  that piecewise-linear signal.
- A window [t0, t1] must lie inside the data (a relative slack of 1e-9 of the
  data span is allowed at either end, to absorb rounding in the caller's
  arithmetic) and must not be empty.
- Anything that cannot be measured raises MeasureError. No function returns
  zero or nan in place of a failure.

Use, e.g. in a post script:

    d = read_wrdata(run_dir / "wave.txt", ["time", "v(xdut.vr)", "i(vm0)"])
    t, vr, i = d["time"], d["v(xdut.vr)"], d["i(vm0)"]
    check_steady(t, vr, 1e-6, t[-1])
    iref = mean_over(t, i, t[-1] - 20e-6, t[-1])

numpy only.
"""

import math
import re

import numpy as np


class MeasureError(ValueError):
    """A waveform or window from which the asked-for figure cannot be measured."""


# A decimal number as ngspice writes it: sign, digits, optional fraction and exponent.
# nan, inf and anything else are refused.
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

_WINDOW_SLACK = 1e-9  # relative to the data span


# --------------------------------------------------------------------------- input


def read_wrdata(path, columns):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict mapping each requested name (as the caller spelled it) to a
    numpy array of that column. Header names are matched case-insensitively.
    The first column is the scale (time). Rows whose time equals the previous
    row's time exactly (ngspice repeats a time at breakpoints) are dropped,
    keeping the first of them.

    Raises MeasureError on: a missing or unreadable file, an empty file, a
    requested column that is not in the header or is in it twice, a row whose
    field count differs from the header, a field that is not a finite decimal
    number (nan and inf included), fewer than 3 rows after dropping duplicate
    times, or a time that decreases.
    """
    try:
        with open(path, "r", encoding="ascii", errors="strict") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read waveform file ({exc})") from exc

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    header = lines[0].split()
    lower = [name.lower() for name in header]
    if any(_NUMBER.match(name) for name in header):
        raise MeasureError(f"{path}: first line is not a header of vector names "
                           f"(write the file with `set wr_vecnames`)")

    index = {}
    for name in columns:
        hits = [k for k, h in enumerate(lower) if h == name.lower()]
        if not hits:
            raise MeasureError(f"{path}: column {name!r} not in header {header}")
        if len(hits) > 1:
            raise MeasureError(f"{path}: column {name!r} appears {len(hits)} times in header "
                               f"(write the file with `set wr_singlescale`)")
        index[name] = hits[0]

    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{lineno}: {len(fields)} fields, header has {len(header)}")
        row = []
        for field in fields:
            if not _NUMBER.match(field):
                raise MeasureError(f"{path}:{lineno}: non-numeric field {field!r}")
            value = float(field)
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{lineno}: field {field!r} is not finite")
            row.append(value)
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.array(rows, dtype=float)

    scale = data[:, 0]
    step = np.diff(scale)
    if np.any(step < 0):
        k = int(np.argmax(step < 0)) + 1
        raise MeasureError(f"{path}: {header[0]} decreases at data row {k + 1} "
                           f"({scale[k - 1]!r} -> {scale[k]!r})")
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    if data.shape[0] < 3:
        raise MeasureError(f"{path}: {data.shape[0]} distinct time rows, need at least 3")

    return {name: data[:, k].copy() for name, k in index.items()}


# --------------------------------------------------------------------------- helpers


def _series(t, x):
    """Check and return (t, x) as float arrays: same length >= 2, finite, t strictly increasing."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.ndim != 1 or t.size != x.size:
        raise MeasureError(f"t and x must be 1-D arrays of one length (got {t.shape}, {x.shape})")
    if t.size < 2:
        raise MeasureError("need at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("t or x holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    return t, x


def _window(t, t0, t1):
    """Check that [t0, t1] is non-empty and inside [t[0], t[-1]]; return it clipped to the data."""
    t0 = float(t0)
    t1 = float(t1)
    if not (math.isfinite(t0) and math.isfinite(t1)):
        raise MeasureError(f"window [{t0}, {t1}] is not finite")
    if not t1 > t0:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] is empty")
    slack = _WINDOW_SLACK * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] is not inside the data "
                           f"[{t[0]:.6g}, {t[-1]:.6g}]")
    return max(t0, t[0]), min(t1, t[-1])


def _cut(t, x, t0, t1):
    """Samples of the piecewise-linear x on [t0, t1]: interpolated ends plus the samples between."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return tw, xw


def _integral_at(t, x, tau):
    """Exact integral of the piecewise-linear x from t[0] to each tau (t[0] <= tau <= t[-1])."""
    h = np.diff(t)
    cum = np.concatenate(([0.0], np.cumsum(0.5 * h * (x[1:] + x[:-1]))))
    tau = np.asarray(tau, dtype=float)
    k = np.clip(np.searchsorted(t, tau, side="right") - 1, 0, t.size - 2)
    u = tau - t[k]
    slope = (x[k + 1] - x[k]) / h[k]
    return cum[k] + x[k] * u + 0.5 * slope * u * u


# --------------------------------------------------------------------------- figures


def mean_over(t, x, t0, t1):
    """Time average of x over [t0, t1]: (1/(t1-t0)) * integral of x dt.

    The integral is the trapezoid rule on the samples inside the window, with x
    interpolated linearly at t0 and t1 (exact for piecewise-linear x).
    Raises MeasureError if the window is empty or not inside the data.
    """
    t, x = _series(t, x)
    t0, t1 = _window(t, t0, t1)
    tw, xw = _cut(t, x, t0, t1)
    return float(np.sum(0.5 * np.diff(tw) * (xw[1:] + xw[:-1])) / (t1 - t0))


def moving_average(t, x, period, dt=None):
    """One-period moving average m(tk) = (1/T) * integral of x over [tk - T, tk].

    tk is the uniform grid t[0] + T + k*dt, k = 0, 1, ..., up to t[-1]; dt
    defaults to T/20. The integral is the cumulative trapezoid integral of x,
    evaluated exactly between samples (x linear between samples), so m is exact
    for piecewise-linear x. Returns (tk, m).
    Raises MeasureError if T or dt is not positive, or if the data are shorter
    than one period plus one grid step (fewer than 2 grid points).
    """
    t, x = _series(t, x)
    period = float(period)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive (got {period})")
    dt = period / 20.0 if dt is None else float(dt)
    if not (math.isfinite(dt) and dt > 0):
        raise MeasureError(f"grid step must be positive (got {dt})")
    span = t[-1] - t[0] - period
    if span < 0:
        raise MeasureError(f"data span {t[-1] - t[0]:.6g} is shorter than one period {period:.6g}")
    count = int(math.floor(span / dt * (1.0 + 1e-12))) + 1
    if count < 2:
        raise MeasureError("data too short for a moving average on at least 2 grid points")
    tk = t[0] + period + dt * np.arange(count)
    tk = np.minimum(tk, t[-1])
    m = (_integral_at(t, x, tk) - _integral_at(t, x, tk - period)) / period
    return tk, m


def ripple_pct(t, x, t0, t1):
    """Peak-to-peak ripple in percent of mean: 100 * (max x - min x) / mean_over(t, x, t0, t1).

    Max and min are taken over [t0, t1] including the interpolated window ends.
    The window should span whole periods (the caller chooses it).
    Raises MeasureError if the window is not valid or the mean is <= 0.
    """
    t, x = _series(t, x)
    t0, t1 = _window(t, t0, t1)
    mean = mean_over(t, x, t0, t1)
    if not mean > 0:
        raise MeasureError(f"mean {mean:.6g} over [{t0:.6g}, {t1:.6g}] is not positive")
    _, xw = _cut(t, x, t0, t1)
    return float(100.0 * (np.max(xw) - np.min(xw)) / mean)


def settling_time(t, x, period, t_ref, final_window, tol=0.02):
    """Time for the one-period moving average to stay within tol of final, from t_ref.

    final = mean_over(t, x, t[-1] - final_window, t[-1]); m = moving_average(t, x, period).
    Returns ts - t_ref, where ts is the earliest grid time such that
    |m(tk) - final| <= tol * |final| for every grid point tk >= ts. If the band
    holds from the first grid point (t[0] + period), ts is that grid time.
    The answer is resolved to one grid step (period/20).

    Raises MeasureError if final <= 0; if the signal is still moving, i.e. the
    range (max - min) of m over the grid points in the final window exceeds
    tol/4 * |final|; or if m is outside the band at the last grid point (never
    enters it).
    """
    t, x = _series(t, x)
    final_window = float(final_window)
    if not tol > 0:
        raise MeasureError(f"tolerance must be positive (got {tol})")
    if not final_window > 0:
        raise MeasureError(f"final window must be positive (got {final_window})")
    final = mean_over(t, x, t[-1] - final_window, t[-1])
    if not final > 0:
        raise MeasureError(f"final value {final:.6g} is not positive")
    tk, m = moving_average(t, x, period)

    late = tk >= t[-1] - final_window
    if np.count_nonzero(late) < 2:
        raise MeasureError("final window holds fewer than 2 moving-average points")
    drift = float(np.max(m[late]) - np.min(m[late]))
    if drift > 0.25 * tol * abs(final):
        raise MeasureError(f"still moving: moving average changes by {drift:.6g} over the final "
                           f"window, limit {0.25 * tol * abs(final):.6g}")

    return _last_exit(tk, m, t_ref, final, tol * abs(final))


def settling_time_to(t, x, period, t_ref, target, band):
    """Time for the one-period moving average to stay within band of a given target, from t_ref.

    As settling_time, with the value to settle to given (e.g. a steady run's) instead of taken
    from the data's end, and the band's half-width given in x's unit: m = moving_average(t, x,
    period); returns ts - t_ref, where ts is the earliest grid time such that
    |m(tk) - target| <= band for every grid point tk >= ts (the first grid point, t[0] + period,
    if the band holds from there). Resolved to one grid step (period/20).

    Raises MeasureError if target or band is not finite, if band is not positive, or if m is
    outside the band at the last grid point (never enters it, or has left it again).
    """
    t, x = _series(t, x)
    target = float(target)
    band = float(band)
    if not (math.isfinite(target) and math.isfinite(band)):
        raise MeasureError(f"target {target} or band {band} is not finite")
    if not band > 0:
        raise MeasureError(f"band must be positive (got {band:.6g})")
    tk, m = moving_average(t, x, period)
    return _last_exit(tk, m, t_ref, target, band)


def _last_exit(tk, m, t_ref, target, band):
    """The grid time after m's last point outside target +/- band, less t_ref (settling_time)."""
    outside = np.abs(m - target) > band
    if outside[-1]:
        raise MeasureError(f"moving average never enters the settling band {target:.6g} +/- "
                           f"{band:.6g} (last value {m[-1]:.6g})")
    if not np.any(outside):
        return float(tk[0] - t_ref)
    last_out = int(np.nonzero(outside)[0][-1])
    return float(tk[last_out + 1] - t_ref)


def first_above(t, x, period, t_ref, level):
    """Time from t_ref until the one-period moving average first exceeds level.

    m = moving_average(t, x, period); returns tk - t_ref for the first grid point tk at or after
    t_ref + period (a window wholly after t_ref) where m(tk) > level: one period if m is above
    level from there on. Resolved to one grid step (period/20).
    Raises MeasureError if level is not finite, if no grid point lies at or after t_ref + period,
    or if m stays at or under level at every such point.
    """
    t, x = _series(t, x)
    level = float(level)
    t_ref = float(t_ref)
    if not (math.isfinite(level) and math.isfinite(t_ref)):
        raise MeasureError(f"level {level} or reference time {t_ref} is not finite")
    tk, m = moving_average(t, x, period)
    after = tk >= t_ref + period - 1e-6 * (tk[1] - tk[0])
    if not np.any(after):
        raise MeasureError(f"no moving-average point a period after {t_ref:.6g}")
    above = np.nonzero(m[after] > level)[0]
    if above.size == 0:
        raise MeasureError(f"moving average never exceeds {level:.6g} after {t_ref:.6g} "
                           f"(highest {float(np.max(m[after])):.6g})")
    return float(tk[after][above[0]] - t_ref)


def overshoot_pct(t, x, period, t_step, t_settled0, t_settled1):
    """Largest deviation of the moving average from the settled value after a step, in percent.

    s = mean_over(t, x, t_settled0, t_settled1) (a late window); m = moving_average(t, x, period).
    Returns max over grid points t_step + period <= tk <= t_settled1 of
    100 * |m(tk) - s| / s. The first point averages the first full period after
    the step; nothing from before the step enters.
    Raises MeasureError if s <= 0 or if no grid point lies in that range.
    """
    t, x = _series(t, x)
    settled = mean_over(t, x, t_settled0, t_settled1)
    if not settled > 0:
        raise MeasureError(f"settled value {settled:.6g} is not positive")
    tk, m = moving_average(t, x, period)
    slack = _WINDOW_SLACK * (t[-1] - t[0])
    sel = (tk >= t_step + period - slack) & (tk <= t_settled1 + slack)
    if not np.any(sel):
        raise MeasureError(f"no moving-average point between t_step + period "
                           f"({t_step + period:.6g}) and {t_settled1:.6g}")
    return float(100.0 * np.max(np.abs(m[sel] - settled)) / settled)


def worst_of(values):
    """The value of largest magnitude, with its sign. Raises MeasureError on an empty or non-finite list."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no values to pick a worst from")
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"non-finite value among {values}")
    return max(values, key=abs)


def step_overshoot_pct(t, x, period, t_step, before, after_window):
    """Overshoot of the moving average past its new level after an input step, in percent of the step.

    x0 = mean_over the window `before` = (ta, tb); x1 = mean_over after_window
    (late); d = x1 - x0; m = moving_average(t, x, period). Returns
    100 * max(0, max over grid points t_step < tk <= after_window[1] of
    sign(d) * (m(tk) - x1)) / |d|: the largest excursion beyond x1 in the
    direction of travel, 0 if m never passes x1.
    Raises MeasureError if |d| <= 1e-3 * |x0| (no step to judge) or if no grid
    point lies after the step.
    """
    t, x = _series(t, x)
    x0 = mean_over(t, x, before[0], before[1])
    x1 = mean_over(t, x, after_window[0], after_window[1])
    d = x1 - x0
    if not abs(d) > 1e-3 * abs(x0):
        raise MeasureError(f"no step to judge: before {x0:.6g}, after {x1:.6g}")
    tk, m = moving_average(t, x, period)
    sel = (tk > t_step) & (tk <= after_window[1] + _WINDOW_SLACK * (t[-1] - t[0]))
    if not np.any(sel):
        raise MeasureError(f"no moving-average point after the step at {t_step:.6g}")
    excursion = float(np.max(np.sign(d) * (m[sel] - x1)))
    return 100.0 * max(0.0, excursion) / abs(d)


def check_steady(t, x, period, t_end, n=5, rel_tol=2e-3):
    """Refuse a still-moving signal: compare the last n periods before t_end with the n before them.

    a = mean_over(t, x, t_end - n*T, t_end), b = mean_over(t, x, t_end - 2n*T, t_end - n*T).
    Returns a if |a - b| <= rel_tol * |a|, else raises MeasureError("not steady ...").
    Also raises if the 2n periods before t_end are not inside the data.
    """
    t, x = _series(t, x)
    if not (period > 0 and int(n) == n and n >= 1):
        raise MeasureError(f"need period > 0 and a whole n >= 1 (got {period}, {n})")
    span = n * period
    recent = mean_over(t, x, t_end - span, t_end)
    earlier = mean_over(t, x, t_end - 2 * span, t_end - span)
    if abs(recent - earlier) > rel_tol * abs(recent):
        raise MeasureError(f"not steady: mean over the last {n} periods {recent:.6g}, over the "
                           f"{n} before {earlier:.6g} (relative change "
                           f"{abs(recent - earlier) / max(abs(recent), 1e-300):.3g}, "
                           f"limit {rel_tol:.3g})")
    return recent


def check_low(t, v, t0, t1, level):
    """Require v to stay at or below level over [t0, t1] (interpolated ends included).

    Returns max v over the window; raises MeasureError if it exceeds level or
    the window is not valid.
    """
    t, v = _series(t, v)
    t0, t1 = _window(t, t0, t1)
    _, vw = _cut(t, v, t0, t1)
    peak = float(np.max(vw))
    if peak > level:
        raise MeasureError(f"not low: max {peak:.6g} over [{t0:.6g}, {t1:.6g}] exceeds {level:.6g}")
    return peak


def time_above(t, x, level):
    """Total time over which x lies above level, x linear between samples (each crossing
    interpolated). 0 if x never rises above level.

    Raises MeasureError if t, x is not a valid series.
    """
    t, x = _series(t, x)
    dt = np.diff(t)
    a, b = x[:-1] - level, x[1:] - level
    both = (a > 0) & (b > 0)
    total = float(np.sum(dt[both]))
    cross = (a > 0) != (b > 0)
    # the share of a crossing segment on the high side, from the interpolated crossing
    share = np.where(a[cross] > 0, a[cross], b[cross]) / np.abs(a[cross] - b[cross])
    return total + float(np.sum(dt[cross] * share))


# --------------------------------------------------------------------------- pulse response


def difference(t, x, t_twin, twin):
    """x - twin, point by point, for two waveforms on one common time grid.

    The pulsed copy and its twin run in one deck, so their samples fall at the same times and the
    difference is exact at every sample (no interpolation). Returns (t, x - twin).
    Raises MeasureError if either waveform is not a valid series, or if the two grids are not the
    same times (another length or any time that differs): the difference would not be exact.
    """
    t, x = _series(t, x)
    t_twin, twin = _series(t_twin, twin)
    if t.size != t_twin.size or not np.array_equal(t, t_twin):
        raise MeasureError(f"the two waveforms are not on one time grid ({t.size} and "
                           f"{t_twin.size} samples)")
    return t, x - twin


def max_abs_over(t, x, t0, t1):
    """Largest |x| over [t0, t1], interpolated window ends included.

    Raises MeasureError if the window is empty or not inside the data.
    """
    t, x = _series(t, x)
    t0, t1 = _window(t, t0, t1)
    _, xw = _cut(t, x, t0, t1)
    return float(np.max(np.abs(xw)))


def peak_and_undershoot(t, y, t0, t1, floor=0.0):
    """The peak of a response y (e.g. a pulse response, zero before t0) and the first opposite-sign
    extreme after it, over [t0, t1].

    The peak is the sample of largest |y| in the window (interpolated ends included), with its
    sign s; for a decaying response that is its first peak. The undershoot is the sample of
    largest -s*y after the peak, with its sign: for a decaying response (each lobe smaller than
    the one before) that is the first opposite-sign extreme, and taking the largest rather than
    the first local one keeps a residue of the clock near a zero crossing from being read as a
    lobe of its own (a growing ring gives its largest, and a ratio above 1). It counts only if
    -s*y exceeds floor (>= 0, in y's unit), which keeps the residue of the clock or of the
    simulator's tolerance from counting as an undershoot.

    Returns (t_peak, peak, t_under, under), with t_under and under None when y never passes
    floor on the other side after the peak (no undershoot: a monotone return).
    Raises MeasureError if the window is not valid, floor is negative or not finite, or the peak
    is zero or not above floor (no response to read).
    """
    t, y = _series(t, y)
    floor = float(floor)
    if not (math.isfinite(floor) and floor >= 0):
        raise MeasureError(f"floor must be finite and >= 0 (got {floor})")
    t0, t1 = _window(t, t0, t1)
    tw, yw = _cut(t, y, t0, t1)
    k = int(np.argmax(np.abs(yw)))
    peak = float(yw[k])
    if not abs(peak) > floor:
        raise MeasureError(f"no response: the largest |y| over [{t0:.6g}, {t1:.6g}] is "
                           f"{abs(peak):.6g}, not above the floor {floor:.6g}")
    s = 1.0 if peak > 0 else -1.0
    after = -s * yw[k + 1:]
    if after.size == 0 or not np.max(after) > floor:
        return float(tw[k]), peak, None, None
    j = k + 1 + int(np.argmax(after))
    return float(tw[k]), peak, float(tw[j]), float(yw[j])


def settle_within(t, y, t_ref, band):
    """Time from t_ref until |y| stays within band (y returning to 0, e.g. a pulse response).

    The last sample with |y| > band and the next one bound the last exit; the time is where the
    linear segment between them crosses |y| = band. Returns that time less t_ref (0 if |y| is
    within band at every sample from t_ref on).
    Raises MeasureError if band is not positive and finite, t_ref is not inside the data, or
    |y| > band at the last sample (it never settles in the data).
    """
    t, y = _series(t, y)
    band = float(band)
    if not (math.isfinite(band) and band > 0):
        raise MeasureError(f"band must be positive (got {band})")
    t_ref = float(t_ref)
    if not (math.isfinite(t_ref) and t[0] <= t_ref < t[-1]):
        raise MeasureError(f"t_ref {t_ref:.6g} is not inside the data [{t[0]:.6g}, {t[-1]:.6g}]")
    outside = np.abs(y) > band
    if outside[-1]:
        raise MeasureError(f"never settles: |y| = {abs(y[-1]):.6g} at the data's end, band "
                           f"{band:.6g}")
    idx = np.nonzero(outside & (t >= t_ref))[0]
    if idx.size == 0:
        return 0.0
    k = int(idx[-1])
    a, b = abs(y[k]), abs(y[k + 1])
    # |y| is linear on the segment unless y changes sign inside it; then the crossing of the
    # outside sample's side is the one that counts.
    if y[k] * y[k + 1] < 0:
        b = -b
    t_cross = t[k] + (t[k + 1] - t[k]) * (a - band) / (a - b)
    return float(t_cross - t_ref)


def zeta_from_ratio(r):
    """Damping ratio of a second-order response whose successive opposite-sign extremes have the
    magnitude ratio r: r = exp(-pi zeta / sqrt(1 - zeta^2)), so zeta = L / sqrt(pi^2 + L^2) with
    L = -ln r (exact for the impulse response exp(-a t) sin(w t), whose extremes are pi/w apart).
    r > 1 (a growing ring) gives a negative zeta.
    Raises MeasureError unless r is finite and > 0 (r = 0 is no undershoot: over-damped, no zeta
    to read).
    """
    r = float(r)
    if not (math.isfinite(r) and r > 0):
        raise MeasureError(f"undershoot ratio must be finite and > 0 (got {r})")
    big_l = -math.log(r)
    return big_l / math.sqrt(math.pi ** 2 + big_l ** 2)


def phase_margin_deg(zeta):
    """Phase margin of the two-pole unity-feedback loop whose closed loop has damping zeta:
    PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), in degrees (51.8 at 0.5, 76.3 at 1).
    Raises MeasureError unless zeta is finite.
    """
    zeta = float(zeta)
    if not math.isfinite(zeta):
        raise MeasureError(f"damping must be finite (got {zeta})")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# The phase margin at zeta = 1 (critical damping): a response with no undershoot has at least this.
OVERDAMPED_PM_DEG = phase_margin_deg(1.0)
