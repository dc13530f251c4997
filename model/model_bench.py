"""The command bench `model` (signoff/ptat_bias.toml): runs of one block at a time at the corner,
the model fed from them and its loop closed here, the whole circuit at the same corner, and the
model's error on mean Iref.

    python3 model/model_bench.py          (from the project root, under `signoff sim` or `run`)

The sign-off tool sets SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (models, .temp, .param vdd,
options), SIGNOFF_NETLIST (the cells, the drawn ones as extracted), SIGNOFF_TEMP, SIGNOFF_VDD and
SIGNOFF_CORNER. Every deck is written into SIGNOFF_DIR and run there by ngspice in batch, one
thread each, at most MAX_JOBS at once: the whole circuit in one process, the blocks in turn in
the other. Each block deck holds one cell of the IP; its neighbours are bench sources and loads.

  whole    a copy of benches/main.sp: 170 us from design values; Iref = out0 over the last 20
           whole periods, by benches/post.py's checks (kick and fast low, vr and out0 steady)
  mim      one unit of each MIM size on C1 and CA at the corner (C per unit, an AC run)
  blk1     model/decks/blk1_vr.sp, ptat_core: VR(I) with M1 and M2 at equal currents
  core0    model/decks/core_loop.sp, ptat_core in its loop, no neighbour terms (Voff = 0, no
           start-up currents): a first balance of C1's charge (no injection) at each temperature
  blk2     model/decks/blk2_inj.sp, ptat_core switched: eps_inj and T1 at that balance's VR
  outdc    model/decks/output_alone.sp, ptat_output: out0(vgp) and the stage's DC current into
           vgp, swept VGP_SPAN each side of that balance's vgp
  ampK     model/decks/amp_alone.sp, ptat_amp at pass K-1's operating point: Voff (and its gain)
  stK      model/decks/startup_alone.sp, ptat_startup at that point: its currents into vr, vn, vgp
  coreK    core_loop.sp with Voff and those currents as sources: VR_loop(I), vgp(I), M2's current;
           solve. K = 1, 2, ... until Iref moves by less than ITER_TOL at every temperature
  coreac, ampac, stac, outac   model/decks/core_ports.sp and the three decks above, each block's
           pins held at the solution: its admittance matrix at k fclk (ripple estimate), its DC
           currents there (which must balance at every node)
  filter   model/decks/filter_devices.sp: the filter's transconductors at the model's Iref
  xcheck_loop, xcheck_ac, noise   model/decks/blk3_loop.sp, the assembled loop: a cross-check
           outside the row (figures xcheck_*) and the noise estimate; neither feeds the model

It prints `name = number` lines: iref_err_pct (the row), the model's and the circuit's figures,
and exits non-zero if any run fails or any value can't be read.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import redirect_stdout
from dataclasses import dataclass
from io import StringIO
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import ptat_model as pm                                     # noqa: E402
from core_netlist import MIM, NetlistError, read_caps_file, read_subckt, spice_number  # noqa: E402
from measure import MeasureError, mean_over, read_wrdata, ripple_pct, worst_of  # noqa: E402
import post                                                 # noqa: E402
import whole                                                # noqa: E402

MAX_JOBS = 2                 # ngspice processes at once: the whole circuit, and the blocks in turn
FCLK = 1e6                   # the benches' clock (benches/main.sp, harness)
TEMPS = (0.0, 27.0, 50.0, 70.0)   # the model's temperatures for the drift (0 to 70 C)
SWEEP = (10e-9, 36e-9, 0.5e-9)    # I of the block sweeps (A): start, stop, step
VGP_SPAN = 0.06              # V: the output's sweep of vgp, this far each side of the first balance
                             # (0.02 V held the running circuit but not the planted start-up fault, which
                             # moves vgp by 27 mV)
VGP_STEP = 0.5e-3            # V (out0 linear between points: within 0.003 % of its exponential)
XCHECK_SPAN = 0.15           # the assembled loop's sweep, this share each side of the model's I
XCHECK_STEP = 0.25e-9        # A
ITER_TOL = 1e-3              # a pass that moves Iref by less than this at every temperature ends
MAX_PASSES = 6               # passes with the neighbours' terms; not converged by then: fail
HARMONICS = 8                # of fclk, for the ripple estimate
PORTS_KCL_PCT = 1.0          # the blocks' DC currents at the held pins balance within this
NOISE_BAND = (10.0, 500e3)   # Hz: from 10 Hz to fclk/2
BLK2_PERIODS = (3, 8)        # blk2: average over periods 3..8 (the first are the clock's start)
LOGIC_LOW = 0.2              # kick and fast count as low below this (V), as benches/post.py
FILTER_CAP = 1e-12           # F: the gm-C stage's C (the drift is a ratio; C drops out)

DECKS = ROOT / "model" / "decks"


class BenchError(RuntimeError):
    """A run that failed or a value that could not be read."""


def say(name, value, fmt=".6g"):
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:{fmt}}", flush=True)


# --------------------------------------------------------------------------- environment


def environment():
    env = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set (run under `signoff sim` or `signoff run`)")
        env[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{key}: {env[key]} is not a file")
    env["temp"] = float(env["SIGNOFF_TEMP"])
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["dir"] = Path(env["SIGNOFF_DIR"])
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


# --------------------------------------------------------------------------- decks


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"deck template: unfilled {sorted(set(left))}")
    return text


def core_instance(ports):
    """The core's instance line, its nodes named as its ports (vss at 0)."""
    return "xcore " + " ".join("0" if p == "vss" else p for p in ports) + " ptat_core"


def trim_lines(ports, code):
    lines = []
    for p in ports:
        match = re.fullmatch(r"trim(\d+)", p)
        if match:
            level = "vdd" if (code >> int(match.group(1))) & 1 else "0"
            lines.append(f"Rt{match.group(1)} {level} {p} 1k")
    return "\n".join(lines) if lines else "* (this core has no trim pins)"


def common(env, ports, code):
    return {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
            "TRIM": trim_lines(ports, code), "XCORE": core_instance(ports)}


def temp_tag(temp):
    return f"{temp:g}".replace("-", "m").replace(".", "p")


def sweep_line(source):
    start, stop, step = SWEEP
    return f"dc {source} {start:.4g} {stop:.4g} {step:.4g}"


def sweep_text(source, prefix, vectors, temps):
    lines = []
    for temp in temps:
        lines += [f"option temp={temp:g}", sweep_line(source),
                  f"wrdata {prefix}_{temp_tag(temp)}.dat " + " ".join(vectors)]
    return "\n".join(lines)


def whole_deck(env, code):
    """benches/main.sp at the harness's trim code, as benches/whole.py writes it."""
    return whole.main_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code, env["dir"] / "main.dat")


def mim_deck(env, sizes):
    lines = ["* model: one MIM unit of each size on C1 and CA, at the corner (AC at 1 MHz)",
             f".include {env['SIGNOFF_HEADER']}"]
    names = []
    for k, (w, l) in enumerate(sizes):
        lines.append(f"Vc{k} nc{k} 0 dc 0 ac 1")
        lines.append(f"XC{k} nc{k} 0 {MIM} w={w:g} l={l:g}")
        names.append(f"cmim{k}")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for k, name in enumerate(names):
        lines.append(f"let {name} = -imag(i(vc{k})) / (2 * pi * 1e6)")
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def complex_parts(pairs, out):
    """ngspice lines writing each complex vector (name, expression) as name_re and name_im."""
    lines, parts = [], []
    for name, expr in pairs:
        lines += [f"let {name} = {expr}", f"let {name}_re = real({name})",
                  f"let {name}_im = imag({name})"]
        parts += [f"{name}_re", f"{name}_im"]
    lines.append(f"wrdata {out} " + " ".join(parts))
    return lines


HARM_AC = f"ac lin {HARMONICS} {FCLK:.6g} {HARMONICS * FCLK:.6g}"
LOW_AC = "ac dec 1 10 1k"        # 10 Hz is its first point
DC_GAIN_AC = "ac lin 1 10 10"


# --------------------------------------------------------------------------- running


def run_deck(env, name, text):
    """Write NAME.sp into the run folder and run it (benches/whole.py); return its log text."""
    try:
        return whole.run_deck(text, env["dir"], name).read_text(errors="replace")
    except whole.RunError as error:
        raise BenchError(str(error)) from error


def printed(log, names, deck):
    """Values that an ngspice print wrote as `name = number`, each exactly once
    (benches/whole.py's reading, its failures as BenchError)."""
    try:
        return whole.printed(log, names, deck)
    except whole.RunError as error:
        raise BenchError(str(error)) from error


# --------------------------------------------------------------------------- reading the runs


def read_sweep(path, scale, vectors):
    data = read_wrdata(path, [scale] + vectors)
    if data[scale].size < 5:
        raise BenchError(f"{path}: {data[scale].size} sweep points")
    return data


def read_complex(path, names):
    """{name: complex array} and the frequencies of an AC wrdata file of name_re, name_im columns."""
    cols = [f"{n}_{part}" for n in names for part in ("re", "im")]
    d = read_wrdata(path, ["frequency"] + cols)
    return d["frequency"], {n: d[f"{n}_re"] + 1j * d[f"{n}_im"] for n in names}


def blk1_curves(env, temps):
    out = {}
    for temp in temps:
        d = read_sweep(env["dir"] / f"blk1_{temp_tag(temp)}.dat", "i-sweep", ["v(vr)", "v(vn)"])
        out[temp] = pm.Curve(f"blk1 VR at {temp:g} C", d["i-sweep"], d["v(vr)"])
    return out


def charge_rate(t, q, t0, t1):
    """Mean current (q(t1) - q(t0)) / (t1 - t0) from a charge's waveform, q linear between samples;
    the window must lie within the data."""
    if not t[0] <= t0 < t1 <= t[-1] * (1 + 1e-9):
        raise BenchError(f"charge window [{t0:.4g}, {t1:.4g}] s is not within the run "
                         f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    q0, q1 = np.interp([t0, min(t1, t[-1])], t, q)
    return float(q1 - q0) / (t1 - t0)


def deck_cap(deck, name):
    """The value of capacitor `name` in a model deck (one line `name node node value`)."""
    found = re.findall(rf"^{re.escape(name)}\s+\S+\s+\S+\s+(\S+)\s*$", (DECKS / deck).read_text(),
                       flags=re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{deck}: {name} is on {len(found)} lines (need one)")
    return spice_number(found[0])


def blk2_figures(env, vr_hold, c1, cint=None):
    cint = deck_cap("blk2_inj.sp", "Cint") if cint is None else cint
    d = read_wrdata(env["dir"] / "blk2.dat", ["time", "v(qvr)", "v(phi1)"])
    t = d["time"]
    period = 1.0 / FCLK
    t0, t1 = BLK2_PERIODS[0] * period, BLK2_PERIODS[1] * period
    # Cint v(qvr) is the charge drawn from vr
    i_avg = cint * charge_rate(t, d["v(qvr)"], t0, t1)
    # phi1's high time, at half the supply, over the same periods
    half = 0.5 * env["vdd"]
    above = d["v(phi1)"] > half
    edges = np.nonzero(np.diff(above.astype(int)))[0]
    times = []
    for k in edges:
        v0, v1 = d["v(phi1)"][k], d["v(phi1)"][k + 1]
        times.append((t[k] + (half - v0) * (t[k + 1] - t[k]) / (v1 - v0), v1 > v0))
    rises = [tc for tc, up in times if up and t0 <= tc < t1]
    falls = [tc for tc, up in times if not up and t0 < tc]
    highs = []
    for rise in rises:
        after = [f for f in falls if f > rise]
        if not after or after[0] - rise > period:
            raise BenchError("blk2: phi1 rises and does not fall within a period")
        highs.append(after[0] - rise)
    if len(highs) < BLK2_PERIODS[1] - BLK2_PERIODS[0] - 1:
        raise BenchError(f"blk2: phi1 rose {len(highs)} times in the window")
    t_share = float(np.mean(highs))
    eps = i_avg / (FCLK * c1 * vr_hold) - 1.0
    return i_avg, eps, t_share


def out0_curve(name, vgp, out0):
    """out0 as a function of vgp from a table of pairs, sorted by vgp (a sweep in either order)."""
    vgp, out0 = np.asarray(vgp, dtype=float), np.asarray(out0, dtype=float)
    if vgp.shape != out0.shape:
        raise BenchError(f"{name}: vgp and out0 differ in length")
    order = np.argsort(vgp)
    return pm.Curve(name, vgp[order], out0[order], x_name="vgp", x_unit="V")


def pole_hz(low_mag, mag, freq):
    """Corner of a one-pole fit, |H(f)| = |H(0)| / sqrt(1 + (f/fp)^2)."""
    ratio = low_mag / mag
    if not ratio > 1.0:
        raise BenchError(f"no roll-off to fit a pole at {freq:g} Hz (|H0|/|H| = {ratio:.4g})")
    return freq / math.sqrt(ratio * ratio - 1.0)


# --------------------------------------------------------------------------- the neighbours


@dataclass(frozen=True)
class Op:
    """The loop's operating point at one temperature, as the core's tables give it at a solve."""
    i_vr: float     # current into vr (A)
    vr: float
    vn: float
    vgp: float
    i_m2: float     # M2's current (A)


@dataclass(frozen=True)
class Stand:
    """The neighbours' terms in the core's deck at one temperature."""
    voff: float = 0.0     # ptat_amp: vd2 - vn (V)
    k_vr: float = 0.0     # ptat_startup's current into vr, over M2's
    k_vn: float = 0.0     # ptat_startup's current into vn, over M2's
    k_vgp: float = 0.0    # ptat_startup's and ptat_output's current into vgp, over M2's


def stand_from(op, voff, st_vr, st_vn, st_vgp, out_vgp):
    """The core deck's terms from the neighbours' runs at op: each current as a share of M2's."""
    i = op.i_m2
    if not i > 0:
        raise BenchError(f"M2's current {i:.4g} A at the operating point is not positive")
    return Stand(voff=voff, k_vr=st_vr / i, k_vn=st_vn / i, k_vgp=(st_vgp + out_vgp) / i)


class CoreTable:
    """The core alone in its loop at one temperature: its tables against I."""

    VECTORS = ["v(vr)", "v(vn)", "v(vgp)", "v(vd2)", "i(vmo)"]

    def __init__(self, path, temp, stand):
        d = read_sweep(path, "i-sweep", self.VECTORS)
        i = d["i-sweep"]
        self.temp, self.stand = temp, stand
        self.vr = pm.Curve(f"core VR_loop at {temp:g} C", i, d["v(vr)"])
        self.vn = pm.Curve(f"core vn at {temp:g} C", i, d["v(vn)"])
        self.vgp = pm.Curve(f"core vgp at {temp:g} C", i, d["v(vgp)"])
        self.i_m2 = pm.Curve(f"core M2's current at {temp:g} C", i, d["i(vmo)"])
        # M4 carries what Fmo draws (M2's current) less what the neighbours put into vgp
        self.i_m4 = pm.Curve(f"core M4's current at {temp:g} C", i, d["i(vmo)"] * (1.0 - stand.k_vgp))
        # vd2 must follow vn + Voff: the controlled source's reading, checked
        err = np.max(np.abs(d["v(vd2)"] - d["v(vn)"] - stand.voff))
        if err > 1e-6:
            raise BenchError(f"core at {temp:g} C: vd2 is {err:.3g} V off vn + Voff")

    def op(self, current):
        return Op(current, self.vr(current), self.vn(current), self.vgp(current), self.i_m2(current))


# --------------------------------------------------------------------------- the bench


class Bench:
    """The runs of one corner and what is read from them."""

    def __init__(self, env):
        self.env = env
        self.temp = env["temp"]
        self.temps = tuple(sorted(set(TEMPS) | {self.temp}))
        self.code = whole.harness_trim_code()
        text = Path(env["SIGNOFF_NETLIST"]).read_text()
        self.ports, _ = read_subckt(text, "ptat_core")
        self.caps = read_caps_file(env["SIGNOFF_NETLIST"], self.code)
        self.extracted = "* ptat_core, extracted by magic" in text.lower()
        self.base = common(env, self.ports, self.code)
        self.passes = []          # each pass: its stand-ins, runs, tables and solutions by temperature
        self.move = None          # how much the last pass moved Iref (worst temperature)

    def run(self, name, deck, **values):
        return run_deck(self.env, name, fill((DECKS / deck).read_text(), dict(self.base, **values)))

    # ---- C1, CA and block 1
    def capacitors(self):
        env, caps = self.env, self.caps
        sizes = sorted(set(caps.c1_units) | set(caps.ca_units))
        mim_text, names = mim_deck(env, sizes)
        unit = printed(run_deck(env, "mim", mim_text), names, "mim")
        per_unit = {size: unit[name] for size, name in zip(sizes, names)}
        self.c1_mim = sum(count * per_unit[size] for size, count in caps.c1_units.items())
        self.ca_mim = sum(count * per_unit[size] for size, count in caps.ca_units.items())
        self.c1 = self.c1_mim + caps.c1_wire
        self.ca = self.ca_mim + caps.ca_wire

    def block1(self):
        self.run("blk1", "blk1_vr.sp", SWEEPS=sweep_text("I1", "blk1", ["v(vr)", "v(vn)"], self.temps))
        self.blk1 = blk1_curves(self.env, self.temps)

    # ---- the core alone in its loop
    def core(self, tag, stands, nodeset):
        lines = []
        for temp in self.temps:
            s = stands[temp]
            lines += [f"option temp={temp:g}", f"alter @vof[dc] = {s.voff:.9g}",
                      f"alter @fsr[gain] = {s.k_vr:.9g}", f"alter @fsn[gain] = {s.k_vn:.9g}",
                      f"alter @fsg[gain] = {s.k_vgp:.9g}", sweep_line("Isink"),
                      f"wrdata {tag}_{temp_tag(temp)}.dat " + " ".join(CoreTable.VECTORS)]
        self.run(tag, "core_loop.sp", ANALYSES="\n".join(lines), **nodeset)
        return {temp: CoreTable(self.env["dir"] / f"{tag}_{temp_tag(temp)}.dat", temp, stands[temp])
                for temp in self.temps}

    def params(self, temp, core, out0, eps_inj, t1):
        return pm.Params(temp_c=temp, fclk=FCLK, c1=self.c1, ca=self.ca, t1=t1, eps_inj=eps_inj,
                         vr_core=self.blk1[temp], vr_loop=core.vr, vgp=core.vgp, out0=out0,
                         i_m4=core.i_m4)

    # ---- the neighbours alone at an operating point
    def amplifier(self, tag, ops):
        lines, names = [], []
        for temp in self.temps:
            op, t = ops[temp], temp_tag(temp)
            lines += [f"option temp={temp:g}", f"alter @vinn[dc] = {op.vn:.9g}",
                      f"alter @vout[dc] = {op.vgp:.9g}", f"alter @isk[dc] = {op.i_m2:.9g}", "op",
                      f"let voff_{t} = v(inp) - v(inn)", f"let imo_{t} = -i(vout)",
                      f"print voff_{t} imo_{t}"]
            names += [f"voff_{t}", f"imo_{t}"]
            if temp == self.temp:
                lines += ["alter @vinn[acmag] = 1", DC_GAIN_AC,
                          "let a_ota = mag(v(xamp.vcg) / (v(inn) - v(inp)))", "print a_ota",
                          "alter @vinn[acmag] = 0"]
                names.append("a_ota")
        got = printed(self.run(tag, "amp_alone.sp", VN0=f"{ops[self.temp].vn:.6g}",
                               INP=f"Isk inp 0 dc {ops[self.temp].i_m2:.9g}",
                               ANALYSES="\n".join(lines)), names, tag)
        for temp in self.temps:
            t = temp_tag(temp)
            if abs(got[f"imo_{t}"] / ops[temp].i_m2 - 1.0) > 1e-2:
                raise BenchError(f"{tag}: Mo carries {got[f'imo_{t}']:.4g} A, not the sink's "
                                 f"{ops[temp].i_m2:.4g} A (the amplifier's loop is not holding)")
        return {temp: got[f"voff_{temp_tag(temp)}"] for temp in self.temps}, got["a_ota"]

    def startup(self, tag, ops):
        lines, names = [], []
        for temp in self.temps:
            op, t = ops[temp], temp_tag(temp)
            lines += [f"option temp={temp:g}", f"alter @vvn[dc] = {op.vn:.9g}",
                      f"alter @vvr[dc] = {op.vr:.9g}", f"alter @vvgp[dc] = {op.vgp:.9g}", "op",
                      f"let st_vr_{t} = i(vvr)", f"let st_vn_{t} = i(vvn)", f"let st_vgp_{t} = i(vvgp)",
                      f"let kick_{t} = v(kick)", f"let fast_{t} = v(fast)",
                      f"print st_vr_{t} st_vn_{t} st_vgp_{t} kick_{t} fast_{t}"]
            names += [f"{n}_{t}" for n in ("st_vr", "st_vn", "st_vgp", "kick", "fast")]
        got = printed(self.run(tag, "startup_alone.sp", ANALYSES="\n".join(lines)), names, tag)
        out = {}
        for temp in self.temps:
            t = temp_tag(temp)
            for logic in ("kick", "fast"):
                if got[f"{logic}_{t}"] > LOGIC_LOW:
                    raise BenchError(f"{tag}: {logic} is {got[f'{logic}_{t}']:.3g} V at the operating "
                                     f"point at {temp:g} C (not low)")
            out[temp] = {n: got[f"{n}_{t}"] for n in ("st_vr", "st_vn", "st_vgp")}
        return out

    def output_dc(self, ops):
        """out0(vgp) and the stage's current into vgp, swept over VGP_SPAN about each
        temperature's first operating point."""
        lines = []
        for temp in self.temps:
            lo, hi = ops[temp].vgp - VGP_SPAN, ops[temp].vgp + VGP_SPAN
            lines += [f"option temp={temp:g}", f"dc Vgp {lo:.6g} {hi:.6g} {VGP_STEP:.6g}",
                      f"wrdata outdc_{temp_tag(temp)}.dat i(vm0) i(vgp)"]
        self.run("outdc", "output_alone.sp", ANALYSES="\n".join(lines))
        self.out0, self.out_vgp = {}, {}
        for temp in self.temps:
            d = read_sweep(self.env["dir"] / f"outdc_{temp_tag(temp)}.dat", "v-sweep",
                           ["i(vm0)", "i(vgp)"])
            self.out0[temp] = out0_curve(f"output out0 at {temp:g} C", d["v-sweep"], d["i(vm0)"])
            # what the stage puts into vgp (a draw is negative): the source's current
            self.out_vgp[temp] = out0_curve(f"output's current into vgp at {temp:g} C",
                                            d["v-sweep"], d["i(vgp)"])

    def solve_all(self, cores, eps_inj, t1):
        sols = {temp: pm.solve(self.params(temp, cores[temp], self.out0[temp], eps_inj, t1))
                for temp in self.temps}
        return sols, {temp: cores[temp].op(sols[temp].i_vr) for temp in self.temps}

    def balance_all(self, cores, eps_inj, t1):
        return {temp: cores[temp].op(pm.balance_current(self.params(temp, cores[temp], None,
                                                                    eps_inj, t1)))
                for temp in self.temps}

    # ---- the sequence
    def blocks(self):
        """Every block run, in the order their dependencies close; then the cross-checks."""
        self.capacitors()
        self.block1()
        none = {temp: Stand() for temp in self.temps}
        nodeset = {"VR0": "0.064", "VN0": "0.41", "VGP0": "{vdd-1.0}"}
        cores = self.core("core0", none, nodeset)
        # pass 0: no injection, half a period on vr, no neighbour terms: the VR at which block 2
        # holds vr, and the operating point at which the neighbours are first run
        ops = self.balance_all(cores, 0.0, 0.5 / FCLK)
        self.output_dc(ops)
        self.vr_hold = ops[self.temp].vr
        self.run("blk2", "blk2_inj.sp", VR=f"{self.vr_hold:.6g}",
                 TSTOP=f"{BLK2_PERIODS[1] / FCLK:.4g}")
        self.i_avg, self.eps_inj, self.t_share = blk2_figures(self.env, self.vr_hold, self.c1)
        previous = None
        for k in range(1, MAX_PASSES + 1):
            voff, self.a_ota = self.amplifier(f"amp{k}", ops)
            st = self.startup(f"st{k}", ops)
            stands = {temp: stand_from(ops[temp], voff[temp], st[temp]["st_vr"], st[temp]["st_vn"],
                                       st[temp]["st_vgp"], self.out_vgp[temp](ops[temp].vgp))
                      for temp in self.temps}
            here = ops[self.temp]
            nodeset = {"VR0": f"{here.vr:.6g}", "VN0": f"{here.vn:.6g}", "VGP0": f"{here.vgp:.6g}"}
            cores = self.core(f"core{k}", stands, nodeset)
            sols, new_ops = self.solve_all(cores, self.eps_inj, self.t_share)
            iref = {temp: sols[temp].iref for temp in self.temps}
            self.passes.append({"stands": stands, "st": st, "voff": voff, "cores": cores,
                                "sols": sols, "ops": new_ops, "ops_in": ops, "iref": iref})
            print(f"# pass {k}: Iref " + ", ".join(f"{1e9 * iref[t]:.5g} nA at {t:g} C"
                                                    for t in self.temps), flush=True)
            if previous is not None:
                self.move = max(pm.relative_move(previous[t], iref[t]) for t in self.temps)
                if self.move < ITER_TOL:
                    break
            previous, ops = iref, new_ops
        else:
            raise BenchError(f"the loop's passes did not settle within {MAX_PASSES}: the last moved "
                             f"Iref by {100 * self.move:.3g} %")
        self.small_signal()
        self.filter_devices()
        self.cross_check()

    def small_signal(self):
        """Each block's admittance matrix at its loop pins, held at the solution's operating point
        (corner temperature), at k fclk; the output stage's out0 / vgp and its poles."""
        op = self.passes[-1]["ops"][self.temp]
        s = self.passes[-1]["stands"][self.temp]
        vd2 = op.vn + s.voff
        self.block_y = {}
        core = {"vr": "vpvr", "vn": "vpvn", "vgp": "vpvgp", "vd2": "vpvd2"}
        self.block_y["core"] = self.admittance(
            "coreac", "core_ports.sp", core, [], VR=f"{op.vr:.9g}", VN=f"{op.vn:.9g}",
            VGP=f"{op.vgp:.9g}", VD2=f"{vd2:.9g}")
        amp = {"vd2": "vinp", "vn": "vinn", "vgp": "vout"}
        self.block_y["amp"] = self.admittance(
            "ampac", "amp_alone.sp", amp,
            [f"alter @vinn[dc] = {op.vn:.9g}", f"alter @vout[dc] = {op.vgp:.9g}"],
            INP=f"Vinp inp 0 dc {vd2:.9g} ac 0", VN0=f"{op.vn:.6g}")
        st = {"vr": "vvr", "vn": "vvn", "vgp": "vvgp"}
        self.block_y["startup"] = self.admittance(
            "stac", "startup_alone.sp", st,
            [f"alter @vvn[dc] = {op.vn:.9g}", f"alter @vvr[dc] = {op.vr:.9g}",
             f"alter @vvgp[dc] = {op.vgp:.9g}"])
        out_parts = [("t", "i(vm0) / v(vgp)"), ("g2", "v(xout.vgpf) / v(vgp)"),
                     ("g3", "i(vm0) / v(xout.vgpf)")]
        self.block_y["output"] = self.admittance(
            "outac", "output_alone.sp", {"vgp": "vgp"}, [f"alter @vgp[dc] = {op.vgp:.9g}"],
            extra=out_parts, low=True)

    def admittance(self, tag, deck, sources, setup, extra=(), low=False, **values):
        """Run `deck` with its pins held by `sources` ({node: source}): the DC currents into the
        block at each pin (op), then an AC volt on each pin in turn, the currents into the block
        written as the matrix's columns. Returns (pins, Y[f, j, k], {pin: DC current in})."""
        pins = list(sources)
        lines = list(setup) + ["op"]
        for pin in pins:
            lines.append(f"let dc_{pin} = -i({sources[pin]})")
        lines.append("print " + " ".join(f"dc_{pin}" for pin in pins))
        for k, pin in enumerate(pins):
            lines += [f"alter @{src}[acmag] = {1 if src == sources[pin] else 0}"
                      for src in sources.values()]
            lines.append(HARM_AC)
            parts = [(f"y_{j}", f"-i({sources[j]})") for j in pins]       # per volt: acmag 1
            lines += complex_parts(parts + list(extra), f"{tag}_{pin}.dat")
            if low:
                lines.append(LOW_AC)
                lines += complex_parts(parts + list(extra), f"{tag}_{pin}_low.dat")
        log = self.run(tag, deck, ANALYSES="\n".join(lines), **values)
        dc = printed(log, [f"dc_{pin}" for pin in pins], tag)
        columns = []
        for pin in pins:
            freqs, got = read_complex(self.env["dir"] / f"{tag}_{pin}.dat", [f"y_{j}" for j in pins])
            columns.append(np.stack([got[f"y_{j}"] for j in pins], axis=1))
        return pins, np.stack(columns, axis=2), {pin: dc[f"dc_{pin}"] for pin in pins}

    def filter_devices(self):
        """The filter's transconductors at the model's Iref at each temperature."""
        iref = self.passes[-1]["iref"]
        lines, self.filter_names = [], []
        for temp in self.temps:
            t = temp_tag(temp)
            lines += [f"option temp={temp:g}", f"alter @ild[dc] = {iref[temp]:.9g}",
                      f"alter @itail[dc] = {iref[temp]:.9g}", "op"]
            for dev, ref in (("pf", "@m.xld.msky130_fd_pr__pfet_01v8"),
                             ("pa", "@m.xpa.msky130_fd_pr__nfet_01v8")):
                for par in ("gm", "gmbs", "id"):
                    lines.append(f"let {dev}_{par}_{t} = abs({ref}[{par}])")
                    self.filter_names.append(f"{dev}_{par}_{t}")
            lines.append("print " + " ".join(self.filter_names[-6:]))
        self.filter = printed(self.run("filter", "filter_devices.sp", ANALYSES="\n".join(lines)),
                              self.filter_names, "filter")

    def cross_check(self):
        """The assembled loop (blk3_loop.sp) at the corner's temperature: a cross-check outside
        the row, and the noise estimate."""
        vectors = ["v(vr)", "i(vm0)", "v(kick)", "v(fast)", "v(vn)", "v(vgp)"]
        op = self.passes[-1]["ops"][self.temp]
        start = {"VR0": f"{op.vr:.6g}", "VN0": f"{op.vn:.6g}", "VGP0": f"{op.vgp:.6g}"}
        lo, hi = (1 - XCHECK_SPAN) * op.i_vr, (1 + XCHECK_SPAN) * op.i_vr
        self.run("xcheck_loop", "blk3_loop.sp", **start, VRLOAD="Isink vr 0 20n",
                 ANALYSES="\n".join([f"dc Isink {lo:.6g} {hi:.6g} {XCHECK_STEP:.6g}",
                                     "wrdata xcheck_loop.dat " + " ".join(vectors)]))
        d = read_sweep(self.env["dir"] / "xcheck_loop.dat", "i-sweep", vectors)
        i = d["i-sweep"]
        self.xcheck = {"vr_loop": pm.Curve("xcheck VR_loop", i, d["v(vr)"]),
                       "vgp": pm.Curve("xcheck vgp", i, d["v(vgp)"]),
                       "out0": out0_curve("xcheck out0", d["v(vgp)"], d["i(vm0)"]),
                       "kick": pm.Curve("xcheck kick", i, d["v(kick)"]),
                       "fast": pm.Curve("xcheck fast", i, d["v(fast)"])}
        parts = [("h", "i(vm0) / v(vr)"), ("g1", "v(vgp) / v(vr)")]
        self.run("xcheck_ac", "blk3_loop.sp", **start,
                 VRLOAD=f"Isink vr 0 dc {op.i_vr:.6g} ac 1",
                 ANALYSES="\n".join(["op", HARM_AC] + complex_parts(parts, "xcheck_ac.dat")))
        r_eq = 1.0 / (FCLK * self.c1)
        load = f"Req vr 0 {r_eq:.6g}\nHn nout 0 Vm0 1\nVnin nin 0 dc 0 ac 1\nRnin nin 0 1k"
        log = self.run("noise", "blk3_loop.sp", **start, VRLOAD=load, ANALYSES="\n".join([
            "op", "let iop_out0 = i(vm0)", "print iop_out0",
            f"noise v(nout) Vnin dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
            "setplot noise2", "let noise_out0 = onoise_total", "print noise_out0"]))
        self.noise = printed(log, ["iop_out0", "noise_out0"], "noise")


# --------------------------------------------------------------------------- figures


def model_figures(b):
    """Print the model's figures; return its Iref at the corner."""
    last = b.passes[-1]
    sol, op, stand = last["sols"][b.temp], last["ops"][b.temp], last["stands"][b.temp]
    st, op_in = last["st"][b.temp], last["ops_in"][b.temp]
    p = b.params(b.temp, last["cores"][b.temp], b.out0[b.temp], b.eps_inj, b.t_share)
    say("c1_ff", 1e15 * b.c1)
    say("c1_mim_ff", 1e15 * b.c1_mim)
    say("c1_wire_ff", 1e15 * b.caps.c1_wire)
    say("ca_pf", 1e12 * b.ca)
    say("vr_mv", 1e3 * sol.vr)
    say("n_over_m", sol.n_over_m)
    # the neighbours at the operating point, each from its own block run
    say("voff_mv", 1e3 * stand.voff)
    say("amp_gain_db", 20 * math.log10(b.a_ota))
    say("startup_into_vr_na", 1e9 * st["st_vr"])
    say("startup_into_vn_na", 1e9 * st["st_vn"])
    say("startup_into_vgp_pa", 1e12 * st["st_vgp"])
    say("output_into_vgp_pa", 1e12 * b.out_vgp[b.temp](op_in.vgp))
    say("vr_loop_mv", 1e3 * sol.vr_loop)
    say("vn_mv", 1e3 * op.vn)
    say("vgp_mv", 1e3 * sol.vgp)
    say("i_m2_na", 1e9 * op.i_m2)
    say("i_m4_na", 1e9 * sol.i_m4)
    say("out_ratio", sol.iref / sol.i_m4)
    say("vr_avg_model_mv", 1e3 * sol.saw.v_avg)
    say("vr_eff_mv", 1e3 * sol.v_eff)
    say("exp_corr_uv", 1e6 * (sol.saw.v_avg - sol.v_eff))
    say("vr_s_mv", 1e3 * sol.vr_s)
    say("vr_step_mv", 1e3 * sol.saw.step)
    say("t1_ns", 1e9 * b.t_share)
    say("blk2_vr_mv", 1e3 * b.vr_hold)
    say("blk2_i_na", 1e9 * b.i_avg)
    say("eps_inj_pct", 100 * b.eps_inj)
    say("eps_vr_pct", 100 * sol.eps_vr)
    say("eps_m4_pct", 100 * sol.eps_m4)
    say("eps_out_pct", 100 * sol.eps_out)
    say("eps_off_pct", 100 * sol.eps_off)
    say("gain_out0", sol.g)
    say("i_vr_na", 1e9 * sol.i_vr)
    say("iter_passes", len(b.passes))
    say("iter_move_pct", 100 * b.move)
    say("iref_first_order_na", 1e9 * sol.iref_first_order)
    say("iref_model_na", 1e9 * sol.iref)

    # ripple (an estimate): the sawtooth of vr through vgp / vr, solved from the four blocks'
    # admittance matrices at their pins, and the output stage's out0 / vgp, at k fclk
    env = b.env
    freqs, out_h = read_complex(env["dir"] / "outac_vgp.dat", ["t", "g2", "g3"])
    _, out_l = read_complex(env["dir"] / "outac_vgp_low.dat", ["t", "g2", "g3"])
    for tag in ("coreac", "ampac", "stac"):
        f, _ = read_complex(env["dir"] / f"{tag}_vgp.dat", [])
        if f.shape != freqs.shape or np.any(np.abs(f / freqs - 1) > 1e-9):
            raise BenchError("small-signal runs: frequencies differ between the blocks")
    vgp_per_vr = pm.loop_transfer([b.block_y[k][:2] for k in ("core", "amp", "startup", "output")],
                                  ["vr", "vn", "vgp", "vd2"], "vr", "vgp")
    k1 = int(np.argmin(np.abs(freqs - FCLK)))
    if abs(freqs[k1] / FCLK - 1.0) > 1e-6:
        raise BenchError("ac: no point at fclk")
    say("ripple_est_pct", pm.ripple_estimate_pct(p, sol, freqs, vgp_per_vr * out_h["t"]))
    say("ripple_vgp_per_vr", abs(vgp_per_vr[k1]))
    say("rfcf_pole_khz", 1e-3 * pole_hz(abs(out_l["g2"][0]), abs(out_h["g2"][k1]), FCLK))
    say("vgn_pole_khz", 1e-3 * pole_hz(abs(out_l["g3"][0]), abs(out_h["g3"][k1]), FCLK))
    # the blocks held at the solution: their DC currents at each pin must balance (into vr: the
    # current that C1 takes), a check of the solve against the blocks themselves
    into = {node: sum(dc.get(node, 0.0) for _, _, dc in b.block_y.values())
            for node in ("vr", "vn", "vgp", "vd2")}
    into["vr"] += sol.i_vr
    worst = 100 * max(abs(v) for v in into.values()) / op.i_m2
    say("ports_kcl_worst_pct", worst)
    if worst > PORTS_KCL_PCT:
        raise BenchError(f"the blocks held at the solution do not balance: {worst:.3g} % of M2's "
                         f"current at a pin (limit {PORTS_KCL_PCT} %)")

    # the gm-C corner over 0 to 70 C, fo = gm / (2 pi C), of each filter device at the model's
    # Iref (eps_inj, T1, C1 and CA held at their corner values); and the ptat figure
    iref = last["iref"]
    fo = {"pf": {}, "pa": {}}
    for t_c in b.temps:
        t = temp_tag(t_c)
        for dev in ("pf", "pa"):
            gm, gmbs, i_d = (b.filter[f"{dev}_{par}_{t}"] for par in ("gm", "gmbs", "id"))
            n_e = pm.n_eff(i_d, gm, t_c)
            n_s = pm.slope_factor(gm, gmbs)
            ic = pm.inversion_coefficient(gm, i_d, n_s, t_c)
            fo[dev][t_c] = pm.corner_frequency(i_d, n_e, t_c, FILTER_CAP)
            if t_c in (0.0, 70.0) or t_c == b.temp:
                name = "pfet" if dev == "pf" else "nfet_pair"
                say(f"{name}_n_eff_{t}c", n_e)
                say(f"{name}_n_slope_{t}c", n_s)
                say(f"{name}_ic_{t}c", ic)
    say("fo_drift_pct", 100 * (fo["pf"][70.0] - fo["pf"][0.0]) / fo["pf"][27.0])
    say("fo_drift_nfet_pair_pct", 100 * (fo["pa"][70.0] - fo["pa"][0.0]) / fo["pa"][27.0])
    per_kelvin = {t: iref[t] / (t + 273.15) for t in b.temps}
    say("ptat_dev_model_pct", worst_of([100 * (per_kelvin[t] / per_kelvin[27.0] - 1) for t in b.temps]))
    return sol.iref, p


def cross_check_figures(b, p, iref_model, iref_sim):
    """The assembled loop solved by the same equations: printed as xcheck_*, outside the row."""
    x = b.xcheck
    px = pm.Params(temp_c=b.temp, fclk=FCLK, c1=b.c1, ca=b.ca, t1=b.t_share, eps_inj=b.eps_inj,
                   vr_core=b.blk1[b.temp], vr_loop=x["vr_loop"], vgp=x["vgp"], out0=x["out0"])
    sol = pm.solve(px)
    for name in ("kick", "fast"):
        level = x[name](sol.i_vr)
        if level > LOGIC_LOW:
            raise BenchError(f"xcheck_loop: {name} is {level:.3g} V at its operating point (not low)")
    say("xcheck_vr_loop_mv", 1e3 * sol.vr_loop)
    say("xcheck_gain_out0", sol.g)
    say("xcheck_i_vr_na", 1e9 * sol.i_vr)
    say("xcheck_iref_na", 1e9 * sol.iref)
    say("xcheck_err_pct", 100 * abs(sol.iref - iref_sim) / iref_sim)
    say("xcheck_model_vs_loop_pct", 100 * (iref_model / sol.iref - 1))
    freqs, h = read_complex(b.env["dir"] / "xcheck_ac.dat", ["h", "g1"])
    k1 = int(np.argmin(np.abs(freqs - FCLK)))
    say("xcheck_ripple_est_pct", pm.ripple_estimate_pct(px, sol, freqs, h["h"]))
    say("xcheck_ripple_vgp_per_vr", abs(h["g1"][k1]))
    # noise (an estimate from .noise on the assembled loop, C1 as its resistor 1/(fclk C1))
    if abs(b.noise["iop_out0"] / iref_model - 1.0) > 0.1:
        raise BenchError(f"noise: the loop with C1 as a resistor sits at {b.noise['iop_out0']:.4g} A, "
                         f"not near the model's {iref_model:.4g} A (another operating point?)")
    say("noise_est_rms_na", 1e9 * b.noise["noise_out0"])
    say("noise_est_rms_pct", 100 * b.noise["noise_out0"] / iref_model)


def whole_circuit(env):
    """Iref of the whole circuit, by post.py's checks and measurements, and its vr and ripple."""
    d = post.read(env["dir"] / "main.dat", post.OUTPUTS + post.STATE + ["i(vsup)"])
    t = d["time"]
    buffer = StringIO()
    with redirect_stdout(buffer):
        t0, t1 = post.steady_state(d, post.whole_end(t))
    for line in buffer.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        say(f"sim_{name}", float(value))
    return {"iref": mean_over(t, d["i(vm0)"], t0, t1), "vr_avg": mean_over(t, d["v(xdut.vr)"], t0, t1),
            "ripple": ripple_pct(t, d["i(vm0)"], t0, t1)}


def main():
    env = environment()
    bench = Bench(env)
    print(f"# model: ptat_core {'extracted' if bench.extracted else 'schematic'}; trim code "
          f"{bench.code}; {bench.caps.describe()}", flush=True)
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        whole_run = pool.submit(run_deck, env, "main", whole_deck(env, bench.code))
        blocks = pool.submit(bench.blocks)
        blocks.result()
        whole_run.result()
    iref_model, p = model_figures(bench)
    sim = whole_circuit(env)
    say("iref_sim_na", 1e9 * sim["iref"])
    say("vr_avg_sim_mv", 1e3 * sim["vr_avg"])
    say("ripple_sim_pct", sim["ripple"])
    cross_check_figures(bench, p, iref_model, sim["iref"])
    say("iref_err_pct", 100 * abs(iref_model - sim["iref"]) / sim["iref"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, whole.RunError, NetlistError, MeasureError, pm.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
