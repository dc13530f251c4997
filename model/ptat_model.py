"""Model of ptat_bias: the clocked PTAT bias-current reference, written as its equations.

    Iref = VR_s fclk C1 (1 + eps_inj + eps_off),      VR = (n/m) UT ln 8

VR is the core's DC voltage with M1 and M2 at equal currents (block 1). C1, switched at fclk
between vr and vss, is the resistor 1/(fclk C1); CA holds vr between transfers. Every parameter
comes from a run of one block at the corner, its neighbours only bench sources and loads
(model/model_bench.py); none is fitted to the whole circuit, and the loop is closed here. I is the
current into vr: M2's and the start-up's (once started only leakage; under a fault, whatever it
puts on vr).

Sawtooth of vr, period T = 1/fclk, phi1 (C1 joined to vr) lasting T1, then T2 = T - T1:
    charge per period (C1 leaves with v_s):  C1 v_s (1 + eps_inj) = I T
    during phi1 (C1 and CA together):         v_s  = v0 + I T1 / (CA + C1)
    during phi2 (CA alone):                   v_pk = v_s + I T2 / CA
The share at phi1's start, (CA + C1) v0 = CA v_pk + (C1's charge), then holds by the balance:
vr drops there by C1 v_pk / (CA + C1) (with eps_inj = 0), its whole peak-to-peak.
M2 follows exp(-a vr) with a = ln 8 / VR (the same exponential law that gives VR), so the DC value
that the loop sees in the sawtooth is
    V_eff = -(1/a) ln < exp(-a vr) >          (<> the period average; V_eff < <vr> by ~ a var/2)
The core alone in its loop (its mirror M3/M4 active, a sink of I at vr for C1, vd2 held at
vn + Voff for the amplifier, M2's current drawn from vgp as the amplifier's Mo draws it, the
start-up's currents as sources) gives VR_loop(I) and vgp(I); the output stage alone gives
out0(vgp). The operating point is the I at which
    V_eff(I) = VR_loop(I),        and then     Iref = out0(vgp(I)),   g = Iref / I.
Voff and the start-up's currents are those of the amplifier and the start-up run alone at the
previous solution; the bench repeats those runs and the core's until Iref moves by less than
0.1 % (model/model_bench.py).
To first order this is the line at the top, with
    VR_s    = VR v_s / V_eff                 (the core's VR, as sampled by C1)
    eps_off = eps_vr + (g - 1)               (g - 1 ~ eps_m4 + eps_out)
    eps_vr  = (VR_loop - VR) / VR            (the mirror's ratio, the amplifier's offset Voff, the
                                              start-up's current into vn beside M1's)
    eps_m4  = I_M4 / I - 1                   (the start-up's current into vr beside M2's, the
                                              loads on vgp beside M4's)
    eps_out = Iref / I_M4 - 1                (the output mirror's ratio)
    eps_inj = I_avg / (fclk C1 VR) - 1       (block 2: charge per period drawn from vr held at VR)

Ripple (an estimate): the sawtooth's harmonics through vgp / vr and then out0 / vgp at k fclk.
vgp / vr is solved from each block's admittance matrix at its pins (vr, vn, vgp, vd2; each block
alone with its pins held at the operating point), summed into the nodes' matrix (loop_transfer);
out0 / vgp is the output stage's own.
Filter corner: fo = Iref / (2 pi n UT C) = gm / (2 pi C) of a subthreshold gm-C stage, n = ID /
(gm UT) of its transconductor; its inversion coefficient from gm/ID (EKV):
    gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)),    n = 1 + gmbs / gm (the slope factor).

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
    """A block run's table y(x), linear between its points; no extrapolation. x is a current I (A)
    unless named otherwise (the output stage's table is in vgp, V); it must be positive and
    strictly increasing."""

    def __init__(self, name, x, y, x_name="I", x_unit="A"):
        self.name, self.x_name, self.x_unit = name, x_name, x_unit
        try:
            x = np.asarray(x, dtype=float)
            y = np.asarray(y, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ModelError(f"{name}: table is not numeric") from exc
        if x.ndim != 1 or y.shape != x.shape or x.size < 2:
            raise ModelError(f"{name}: need two 1-D arrays of one length >= 2 (got {x.shape}, {y.shape})")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError(f"{name}: table holds a non-finite value")
        if np.any(np.diff(x) <= 0):
            raise ModelError(f"{name}: {x_name} is not strictly increasing")
        if not x[0] > 0:
            raise ModelError(f"{name}: {x_name} must be positive")
        self.x, self.y = x, y

    @property
    def i(self):
        return self.x

    @property
    def span(self):
        return float(self.x[0]), float(self.x[-1])

    def __call__(self, at):
        at = _finite(at, f"{self.name} at {self.x_name}")
        lo, hi = self.span
        if not lo <= at <= hi:
            raise ModelError(f"{self.name}: {self.x_name} = {at:.6g} {self.x_unit} is outside the "
                             f"table [{lo:.6g}, {hi:.6g}] {self.x_unit}")
        return float(np.interp(at, self.x, self.y))


@dataclass(frozen=True)
class Params:
    """The model's parameters at one corner and temperature, each from the run of one block."""
    temp_c: float          # temperature of the block runs (C)
    fclk: float            # clock frequency (Hz)
    c1: float              # C1 at the trim code, MIM units at the corner plus wiring (F)
    ca: float              # CA, MIM units at the corner plus wiring (F)
    t1: float              # time per period that phi1 holds C1 on vr (s), block 2
    eps_inj: float         # block 2
    vr_core: Curve         # block 1: VR(I), M1 and M2 at equal currents I (V)
    vr_loop: Curve         # the core alone in its loop: vr at a sink of I (V)
    vgp: Curve             # the core alone in its loop: vgp(I) (V)
    out0: Curve = None     # the output stage alone: out0(vgp) (A), x in volts; None: the
                           # operating current only (balance_current), no Iref
    i_m4: Curve = None     # the core alone in its loop: M4's current (A); None where not known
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
        for name in ("vr_core", "vr_loop", "vgp"):
            if not isinstance(getattr(self, name), Curve):
                raise ModelError(f"{name}: not a Curve")
        for name in ("out0", "i_m4"):
            if getattr(self, name) is not None and not isinstance(getattr(self, name), Curve):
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
    vr_loop: float      # the core in its loop at i_vr (V)
    vgp: float          # the core in its loop at i_vr (V)
    g: float            # Iref / I
    n_over_m: float
    vr_s: float         # VR v_s / V_eff (V)
    eps_vr: float       # (VR_loop - VR) / VR
    eps_off: float      # eps_vr + g - 1
    i_m4: float         # M4's current (A), or None
    eps_m4: float       # I_M4 / I - 1, or None
    eps_out: float      # Iref / I_M4 - 1, or None
    iref_first_order: float  # VR_s fclk C1 (1 + eps_inj + eps_off)


def slope(p, vr):
    """a of M2's exponential: given, or ln 8 / VR."""
    return p.exp_slope if p.exp_slope is not None else math.log(P_RATIO) / vr


def balance_current(p):
    """The I into vr at which V_eff(I) = VR_loop(I): C1's charge balance against the loop."""
    curves = [p.vr_loop, p.vr_core, p.vgp] + ([p.i_m4] if p.i_m4 is not None else [])
    lo = max(c.span[0] for c in curves)
    hi = min(c.span[1] for c in curves)
    if not hi > lo:
        raise ModelError("the block tables share no range of I")

    def mismatch(current):
        saw = sawtooth(current, p)
        return v_effective(saw, p, slope(p, p.vr_core(current))) - p.vr_loop(current)

    f_lo, f_hi = mismatch(lo), mismatch(hi)
    if not (f_lo < 0 < f_hi):
        raise ModelError(f"no operating point in I = [{lo:.4g}, {hi:.4g}] A: V_eff - VR_loop is "
                         f"{f_lo:.4g} V and {f_hi:.4g} V at the ends")
    return brentq(mismatch, lo, hi, xtol=1e-16, rtol=1e-12)


def solve(p):
    """The operating point: the I into vr at which V_eff(I) = VR_loop(I); then
    Iref = out0(vgp(I))."""
    if p.out0 is None:
        raise ModelError("out0: no table of the output stage")
    current = balance_current(p)
    saw = sawtooth(current, p)
    vr = p.vr_core(current)
    v_eff = v_effective(saw, p, slope(p, vr))
    vr_loop = p.vr_loop(current)
    vgp = p.vgp(current)
    iref = p.out0(vgp)
    if not iref > 0:
        raise ModelError(f"out0 = {iref:.4g} A at vgp = {vgp:.6g} V is not positive")
    g = iref / current
    if p.i_m4 is not None:
        i_m4 = p.i_m4(current)
        if not i_m4 > 0:
            raise ModelError(f"M4's current {i_m4:.4g} A is not positive")
        eps_m4, eps_out = i_m4 / current - 1.0, iref / i_m4 - 1.0
    else:
        i_m4 = eps_m4 = eps_out = None
    n_over_m = vr / (ut(p.temp_c) * math.log(P_RATIO))
    vr_s = vr * saw.v_s / v_eff
    eps_vr = (vr_loop - vr) / vr
    eps_off = eps_vr + (g - 1.0)
    first = vr_s * p.fclk * p.c1 * (1.0 + p.eps_inj + eps_off)
    return Solution(current, iref, saw, v_eff, vr, vr_loop, vgp, g, n_over_m, vr_s, eps_vr,
                    eps_off, i_m4, eps_m4, eps_out, first)


def relative_move(before, after):
    """|after / before - 1| of an iteration's figure."""
    before = _positive(before, "the figure before")
    return abs(_finite(after, "the figure after") / before - 1.0)


def loop_transfer(blocks, nodes, drive, probe):
    """V(probe) / V(drive) of the blocks joined at their pins, driven by a current into `drive`,
    at each frequency. Each block is (pins, Y): Y[f, j, k] is the current into the block at pin j
    per volt on pin k with its other pins held (a column a run). The nodes' matrix is the sum of
    the blocks' and Y_nodes V = e_drive is solved; nothing else joins the nodes."""
    index = {node: k for k, node in enumerate(nodes)}
    if len(index) != len(nodes) or drive not in index or probe not in index:
        raise ModelError("small-signal: drive and probe must be among distinct nodes")
    total, count = None, None
    for pins, y in blocks:
        y = np.asarray(y, dtype=complex)
        if y.ndim != 3 or y.shape[1:] != (len(pins), len(pins)) or y.shape[0] < 1:
            raise ModelError(f"small-signal: a block on {list(pins)} needs Y of shape "
                             f"(frequencies, {len(pins)}, {len(pins)}), got {y.shape}")
        if not np.all(np.isfinite(y)):
            raise ModelError(f"small-signal: non-finite Y on {list(pins)}")
        if any(pin not in index for pin in pins) or len(set(pins)) != len(pins):
            raise ModelError(f"small-signal: pins {list(pins)} are not distinct nodes of {list(nodes)}")
        if total is None:
            count = y.shape[0]
            total = np.zeros((count, len(nodes), len(nodes)), dtype=complex)
        if y.shape[0] != count:
            raise ModelError("small-signal: the blocks' runs have different frequency counts")
        at = [index[pin] for pin in pins]
        total[:, np.ix_(at, at)[0], np.ix_(at, at)[1]] += y
    if total is None:
        raise ModelError("small-signal: no block")
    rhs = np.zeros(len(nodes), dtype=complex)
    rhs[index[drive]] = 1.0
    out = np.empty(count, dtype=complex)
    for f in range(count):
        try:
            v = np.linalg.solve(total[f], rhs)
        except np.linalg.LinAlgError as exc:
            raise ModelError("small-signal: the nodes' matrix is singular") from exc
        if v[index[drive]] == 0:
            raise ModelError("small-signal: the driven node does not move")
        out[f] = v[index[probe]] / v[index[drive]]
    return out


def n_eff(i_d, gm, temp_c):
    """ID / (gm UT): the n that sets a gm-C corner, fo = ID / (2 pi n UT C)."""
    return _positive(i_d, "ID") / (_positive(gm, "gm") * ut(temp_c))


def slope_factor(gm, gmbs):
    """n = 1 + gmbs / gm (the gate's share of the surface potential, EKV's n)."""
    gm = _positive(gm, "gm")
    gmbs = _finite(gmbs, "gmbs")
    if gmbs < 0:
        raise ModelError(f"gmbs = {gmbs:.4g} S is negative (a magnitude is expected)")
    return 1.0 + gmbs / gm


def inversion_coefficient(gm, i_d, n, temp_c):
    """IC from gm/ID (EKV): x = gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)), so
    IC = ((2/x - 1)^2 - 1) / 4. x runs from 1 (weak inversion, IC -> 0) down to 0."""
    x = _positive(gm, "gm") * _positive(n, "n") * ut(temp_c) / _positive(i_d, "ID")
    if x > 1.0 + 1e-9:
        raise ModelError(f"gm n UT / ID = {x:.6g} > 1: beyond EKV's weak-inversion limit")
    return max(((2.0 / x - 1.0) ** 2 - 1.0) / 4.0, 0.0)


def ripple_estimate_pct(p, sol, freqs, transfer):
    """Peak-to-peak ripple of out0 in percent of Iref (an estimate).

    The model's sawtooth of vr is expanded in harmonics k fclk, each is taken through the complex
    transfer out0/vr (A/V) at k fclk (loop_transfer's vgp / vr times the output stage's out0 / vgp), and the
    sum is rebuilt over one period.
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
    """fo = I / (2 pi n UT C) of a subthreshold gm-C stage whose transconductor carries I with
    n = I / (gm UT) (n_eff): that is gm / (2 pi C)."""
    return _positive(iref, "Iref") / (2 * math.pi * _positive(n_filter, "n") * ut(temp_c)
                                      * _positive(cap, "C"))
