"""Loop gain from a probe at one cut, and the margins read from it (the loop bench, benches/loop.py).

The cut: a loop is broken between the node that drives it, x, and the node that it drives, y, by
a series voltage source and a shunt current source (Middlebrook's double injection):

    Vp y x dc 0 ac e        v(y) = v(x) + e
    Ip 0 x dc 0 ac j        j pushed into x

and two AC runs are made, one with e = 1, j = 0 and one with e = 0, j = 1. With ngspice's i(Vp)
(positive from y through the source to x), the current that leaves x towards y is -i(Vp), and

    voltage run     Tv = -v(x) / v(y)
    current run     Ti = -(i(Vp) + 1) / i(Vp)                     (j = 1)
    loop gain       T  = (Tv Ti - 1) / (Tv + Ti + 2)

T is the return ratio, positive at DC for negative feedback: the closed loop's denominator is
1 + T. Both injections together make the result exact for a cut with loading on both sides
(a unilateral loop with driver and load impedances gives T = A Zin/(Zout + Zin); tests/).

Margins, from T on a frequency grid (log spaced, increasing):
- crossover fc: where |T| passes 1, interpolated linearly in log f against dB; every crossing is
  found, fc is the highest;
- phase margin: 180 deg + the phase of T at each crossing, phase unwrapped from its value at the
  lowest frequency (0 deg for negative feedback); the worst over the crossings;
- gain margin: -20 log10 |T| where the unwrapped phase passes -180 deg, the worst over such
  frequencies above the lowest crossing;
- |T| at the lowest frequency (DC), its largest value over the band, and the least |1 + T| (the
  closed loop's denominator; small means a near-oscillation, positive or negative feedback alike).

numpy only. Anything that cannot be read raises LoopError; nothing returns nan or zero for it.
"""

import math

import numpy as np


class LoopError(ValueError):
    """Probe data or a transfer from which the asked-for figure cannot be read."""


def _array(values, name, kind=float):
    try:
        out = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as exc:
        raise LoopError(f"{name}: not numeric") from exc
    if out.ndim != 1 or out.size < 1:
        raise LoopError(f"{name}: need a 1-D array")
    if not np.all(np.isfinite(out)):
        raise LoopError(f"{name}: holds a non-finite value")
    return out


def loop_gain(vx, vy, ivp):
    """T from the two runs of a probe: vx, vy complex node voltages of the voltage run (e = 1),
    ivp the complex i(Vp) of the current run (j = 1). Arrays of one length."""
    vx = _array(vx, "v(x)", complex)
    vy = _array(vy, "v(y)", complex)
    ivp = _array(ivp, "i(Vp)", complex)
    if not vx.shape == vy.shape == ivp.shape:
        raise LoopError("the probe's vectors differ in length")
    if np.any(vy == 0) or np.any(ivp == 0):
        raise LoopError("v(y) or i(Vp) is zero: the probe is not in the loop")
    tv = -vx / vy
    ti = -(ivp + 1.0) / ivp
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise LoopError("Tv + Ti + 2 is zero")
    return (tv * ti - 1.0) / den


def _grid(freq, t):
    freq = _array(freq, "frequency")
    t = _array(t, "T", complex)
    if freq.shape != t.shape:
        raise LoopError("frequency and T differ in length")
    if freq.size < 3:
        raise LoopError("fewer than 3 frequencies")
    if not (freq[0] > 0 and np.all(np.diff(freq) > 0)):
        raise LoopError("frequencies must be positive and increasing")
    if np.any(t == 0):
        raise LoopError("T is zero at some frequency")
    return freq, t


def _crossings(freq, y, level):
    """Frequencies where y passes `level` between grid points (linear in log f), with the index of
    the point before each."""
    out = []
    s = y - level
    for k in range(len(y) - 1):
        if s[k] == 0:
            out.append((float(freq[k]), k))
        elif s[k] * s[k + 1] < 0:
            a = s[k] / (s[k] - s[k + 1])
            lf = math.log10(freq[k]) + a * (math.log10(freq[k + 1]) - math.log10(freq[k]))
            out.append((10.0 ** lf, k))
    return out


def _at(freq, y, f):
    """y at f, linear in log f."""
    return float(np.interp(math.log10(f), np.log10(freq), y))


def phase_deg(t):
    """Phase of T in degrees, unwrapped from its value at the first point."""
    return np.degrees(np.unwrap(np.angle(t)))


def margins(freq, t):
    """The loop's figures from T on the grid: a dict with t0 (|T| at the lowest frequency), t0_db,
    t0_phase_deg, tmax, min_one_plus_t, and, if |T| passes 1, fc_hz, pm_deg (worst crossing),
    n_cross; if the phase then passes -180 deg above the first crossing, gm_db (worst) and f180_hz.
    Keys that do not apply are absent."""
    freq, t = _grid(freq, t)
    mag_db = 20.0 * np.log10(np.abs(t))
    ph = phase_deg(t)
    out = {"t0": float(abs(t[0])), "t0_db": float(mag_db[0]), "t0_phase_deg": float(ph[0]),
           "tmax": float(np.abs(t).max()), "min_one_plus_t": float(np.abs(1.0 + t).min())}
    cross = _crossings(freq, mag_db, 0.0)
    if cross:
        if abs(ph[0]) > 90.0:
            raise LoopError(f"T crosses 1 but starts at {ph[0]:.1f} deg (positive feedback): "
                            "a phase margin is not defined")
        out["n_cross"] = len(cross)
        out["fc_hz"] = max(f for f, _ in cross)
        out["pm_deg"] = min(180.0 + _at(freq, ph, f) for f, _ in cross)
        first = min(f for f, _ in cross)
        lag = [(f, k) for f, k in _crossings(freq, ph, -180.0) if f > first]
        if lag:
            gms = [(-_at(freq, mag_db, f), f) for f, _ in lag]
            out["gm_db"], out["f180_hz"] = min(gms)
    return out
