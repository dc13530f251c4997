"""Model of ptat_bias: the clocked PTAT bias-current reference, written as its equations.

    Iref = VR_s fclk C1 (1 + eps_inj + eps_off),      VR = (n/m) UT ln 8

VR is the core's DC voltage with M1 and M2 at equal currents (block 1). C1, switched at fclk
between vr and vss, is the resistor 1/(fclk C1); CA holds vr between transfers. Every parameter
comes from a block simulation at the corner (model/model_bench.py); none is fitted to the whole
circuit. The equations solved (I is the current into vr, from M2 and the start-up's VR sensor):

Sawtooth of vr, period T = 1/fclk, phi1 (C1 joined to vr) lasting T1, then T2 = T - T1:
    charge per period (C1 leaves with v_s):  C1 v_s (1 + eps_inj) = I T
    during phi1 (C1 and CA together):         v_s  = v0 + I T1 / (CA + C1)
    during phi2 (CA alone):                   v_pk = v_s + I T2 / CA
The share at phi1's start, (CA + C1) v0 = CA v_pk + (C1's charge), then holds by the balance:
vr drops there by C1 v_pk / (CA + C1) (with eps_inj = 0), its whole peak-to-peak.
The loop (block 3) holds M2's mean current at I. M2 follows exp(-a vr) with a = ln 8 / VR (the
same exponential law that gives VR), so the DC value that the loop sees in the sawtooth is
    V_eff = -(1/a) ln < exp(-a vr) >          (<> the period average; V_eff < <vr> by ~ a var/2)
and the operating point is the I at which V_eff(I) = VR_loop(I), VR_loop from block 3 (the core
loop at DC with ptat_amp, ptat_startup and ptat_output, C1 replaced by a current sink). Then
    Iref = g(I) I,        g = out0 / I from block 3.
To first order this is the line at the top, with
    VR_s    = VR v_s / V_eff                 (the core's VR, as sampled by C1)
    eps_off = (VR_loop - VR) / VR + (g - 1)  (mirror and amplifier offset, the sensor's share of
                                             I, the output mirror's ratio)
    eps_inj = I_avg / (fclk C1 VR) - 1       (block 2: charge per period drawn from vr held at VR)

Ripple (an estimate): the sawtooth's harmonics through the small-signal transfer from vr to
out0 of the block-3 loop at k fclk (M2's gm into vd2 and vgp, the Rf Cf pole, the vgn pole).
Filter corner drift: fo = Iref / (2 pi n UT C), n of the filter's subthreshold transistor.

numpy and scipy only. Anything missing, non-finite or out of a table's range raises ModelError.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

K_B = 1.380649e-23        # J/K
Q_E = 1.602176634e-19     # C
P_RATIO = 8               # M2 : M1


class ModelError(ValueError):
    """Parameters from which the model cannot give a figure."""


def ut(temp_c):
    """Thermal voltage kT/q at temp_c (degrees C)."""
    temp_c = _finite(temp_c, "temperature")
    if temp_c <= -273.15:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    return K_B * (temp_c + 273.15) / Q_E


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{name}: {value!r} is not a number") from exc
    if not math.isfinite(value):
        raise ModelError(f"{name}: {value} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if not value > 0:
        raise ModelError(f"{name}: {value} is not positive")
    return value


class Curve:
    """A block run's table y(I), linear between its points; no extrapolation."""

    def __init__(self, name, i, y):
        self.name = name
        try:
            i = np.asarray(i, dtype=float)
            y = np.asarray(y, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ModelError(f"{name}: table is not numeric") from exc
        if i.ndim != 1 or y.shape != i.shape or i.size < 2:
            raise ModelError(f"{name}: need two 1-D arrays of one length >= 2 (got {i.shape}, {y.shape})")
        if not (np.all(np.isfinite(i)) and np.all(np.isfinite(y))):
            raise ModelError(f"{name}: table holds a non-finite value")
        if np.any(np.diff(i) <= 0):
            raise ModelError(f"{name}: currents are not strictly increasing")
        if not i[0] > 0:
            raise ModelError(f"{name}: currents must be positive")
        self.i, self.y = i, y

    @property
    def span(self):
        return float(self.i[0]), float(self.i[-1])

    def __call__(self, current):
        current = _finite(current, f"{self.name} at I")
        lo, hi = self.span
        if not lo <= current <= hi:
            raise ModelError(f"{self.name}: I = {current:.4g} A is outside the table "
                             f"[{lo:.4g}, {hi:.4g}] A")
        return float(np.interp(current, self.i, self.y))


@dataclass(frozen=True)
class Params:
    """The model's parameters at one corner and temperature, each from a block run."""
    temp_c: float          # temperature of the block runs (C)
    fclk: float            # clock frequency (Hz)
    c1: float              # C1 at the trim code, MIM units at the corner plus wiring (F)
    ca: float              # CA, MIM units at the corner plus wiring (F)
    t1: float              # time per period that phi1 holds C1 on vr (s), block 2
    eps_inj: float         # block 2
    vr_core: Curve         # block 1: VR(I), M1 and M2 at equal currents I (V)
    vr_loop: Curve         # block 3: vr of the loop with a sink of I at vr (V)
    gain: Curve            # block 3: out0 / I
    exp_slope: float = None  # a (1/V) of M2's current against vr; None: ln 8 / VR

    def __post_init__(self):
        _finite(self.temp_c, "temp_c")
        _positive(self.fclk, "fclk")
        _positive(self.c1, "C1")
        _positive(self.ca, "CA")
        t1 = _positive(self.t1, "T1")
        if not t1 < 1.0 / self.fclk:
            raise ModelError(f"T1 = {t1:.4g} s is not shorter than the period")
        eps = _finite(self.eps_inj, "eps_inj")
        if not -0.5 < eps < 0.5:
            raise ModelError(f"eps_inj = {eps:.4g}: not a correction (|eps| must be < 0.5)")
        for name in ("vr_core", "vr_loop", "gain"):
            if not isinstance(getattr(self, name), Curve):
                raise ModelError(f"{name}: not a Curve")
        if self.exp_slope is not None and _finite(self.exp_slope, "exp_slope") < 0:
            raise ModelError("exp_slope must not be negative")

    @property
    def period(self):
        return 1.0 / self.fclk


@dataclass(frozen=True)
class Sawtooth:
    v0: float     # vr just after C1 joins CA (V)
    v_s: float    # vr when C1 leaves, the sampled voltage (V)
    v_pk: float   # vr at the end of phi2, before the next share (V)
    v_avg: float  # period average of vr (V)
    var: float    # period variance of vr (V^2)

    @property
    def step(self):
        """vr's drop at the share, its peak-to-peak: C1 v_pk / (CA + C1) when eps_inj = 0."""
        return self.v_pk - self.v0


def sawtooth(current, p):
    """vr over one period in steady state with a constant current `current` into it."""
    current = _positive(current, "I")
    T, t1 = p.period, p.t1
    t2 = T - t1
    v_s = current * T / (p.c1 * (1.0 + p.eps_inj))
    v0 = v_s - current * t1 / (p.ca + p.c1)
    v_pk = v_s + current * t2 / p.ca
    v_avg = (t1 * (v0 + v_s) / 2.0 + t2 * (v_s + v_pk) / 2.0) / T
    mean_sq = (t1 * (v0 * v0 + v0 * v_s + v_s * v_s) / 3.0
               + t2 * (v_s * v_s + v_s * v_pk + v_pk * v_pk) / 3.0) / T
    return Sawtooth(v0, v_s, v_pk, v_avg, max(mean_sq - v_avg * v_avg, 0.0))


def _mean_exp(a, lo, hi):
    """Mean of exp(-a v) for v linear from lo to hi."""
    if abs(hi - lo) * a < 1e-9:
        return math.exp(-a * 0.5 * (lo + hi))
    return (math.exp(-a * lo) - math.exp(-a * hi)) / (a * (hi - lo))


def v_effective(saw, p, a):
    """The DC vr at which M2 carries its period-mean current: -(1/a) ln <exp(-a vr)>."""
    if a == 0:
        return saw.v_avg
    T, t1 = p.period, p.t1
    mean = (t1 * _mean_exp(a, saw.v0, saw.v_s) + (T - t1) * _mean_exp(a, saw.v_s, saw.v_pk)) / T
    return -math.log(mean) / a


@dataclass(frozen=True)
class Solution:
    i_vr: float         # current into vr (A)
    iref: float         # out0 (A)
    saw: Sawtooth
    v_eff: float        # V
    vr: float           # block 1 at i_vr (V)
    vr_loop: float      # block 3 at i_vr (V)
    g: float
    n_over_m: float
    vr_s: float         # VR v_s / V_eff (V)
    eps_off: float
    iref_first_order: float  # VR_s fclk C1 (1 + eps_inj + eps_off)


def slope(p, vr):
    """a of M2's exponential: given, or ln 8 / VR."""
    return p.exp_slope if p.exp_slope is not None else math.log(P_RATIO) / vr


def solve(p):
    """The operating point: the I into vr at which V_eff(I) = VR_loop(I); then Iref = g I."""
    lo = max(p.vr_loop.span[0], p.vr_core.span[0], p.gain.span[0])
    hi = min(p.vr_loop.span[1], p.vr_core.span[1], p.gain.span[1])
    if not hi > lo:
        raise ModelError("the block tables share no range of I")

    def mismatch(current):
        saw = sawtooth(current, p)
        return v_effective(saw, p, slope(p, p.vr_core(current))) - p.vr_loop(current)

    f_lo, f_hi = mismatch(lo), mismatch(hi)
    if not (f_lo < 0 < f_hi):
        raise ModelError(f"no operating point in I = [{lo:.4g}, {hi:.4g}] A: V_eff - VR_loop is "
                         f"{f_lo:.4g} V and {f_hi:.4g} V at the ends")
    current = brentq(mismatch, lo, hi, xtol=1e-16, rtol=1e-12)
    saw = sawtooth(current, p)
    vr = p.vr_core(current)
    v_eff = v_effective(saw, p, slope(p, vr))
    vr_loop = p.vr_loop(current)
    g = p.gain(current)
    if not g > 0:
        raise ModelError(f"output gain {g:.4g} is not positive")
    n_over_m = vr / (ut(p.temp_c) * math.log(P_RATIO))
    vr_s = vr * saw.v_s / v_eff
    eps_off = (vr_loop - vr) / vr + (g - 1.0)
    first = vr_s * p.fclk * p.c1 * (1.0 + p.eps_inj + eps_off)
    return Solution(current, g * current, saw, v_eff, vr, vr_loop, g, n_over_m, vr_s, eps_off, first)


def ripple_estimate_pct(p, sol, freqs, transfer, harmonics=None):
    """Peak-to-peak ripple of out0 in percent of Iref (an estimate).

    The model's sawtooth of vr is expanded in harmonics k fclk, each is taken through the complex
    transfer out0/vr (A/V) of the block-3 loop at k fclk, and the sum is rebuilt over one period.
    freqs must hold fclk, 2 fclk, ... (as many harmonics as are given)."""
    freqs = np.asarray(freqs, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freqs.ndim != 1 or transfer.shape != freqs.shape or freqs.size < 1:
        raise ModelError("ripple: need one transfer value per harmonic")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(transfer))):
        raise ModelError("ripple: non-finite transfer")
    k = np.rint(freqs / p.fclk)
    if np.any(np.abs(freqs / p.fclk - k) > 1e-6) or np.any(k != np.arange(1, freqs.size + 1)):
        raise ModelError("ripple: frequencies must be fclk, 2 fclk, ...")
    n = 4096
    t = np.arange(n) * p.period / n
    saw = sol.saw
    t1 = p.t1
    vr = np.where(t < t1, saw.v0 + (saw.v_s - saw.v0) * t / t1,
                  saw.v_s + (saw.v_pk - saw.v_s) * (t - t1) / (p.period - t1))
    spectrum = np.fft.rfft(vr) / n
    out = np.zeros(n)
    for kk, h in zip(k.astype(int), transfer):
        out += 2.0 * np.real(spectrum[kk] * h * np.exp(2j * np.pi * kk * t / p.period))
    return 100.0 * float(out.max() - out.min()) / sol.iref


def corner_frequency(iref, n_filter, temp_c, cap):
    """fo = Iref / (2 pi n UT C) of a subthreshold gm-C stage."""
    return _positive(iref, "Iref") / (2 * math.pi * _positive(n_filter, "n") * ut(temp_c)
                                      * _positive(cap, "C"))
