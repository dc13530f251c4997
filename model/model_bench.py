"""The command bench `model` (signoff/ptat_bias.toml): block runs at the corner, the model fed from
them, the whole circuit at the same corner, and the model's error on mean Iref.

    python3 model/model_bench.py          (from the project root, under `signoff sim` or `run`)

The sign-off tool sets SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (models, .temp, .param vdd,
options), SIGNOFF_NETLIST (the cells, the drawn ones as extracted), SIGNOFF_TEMP, SIGNOFF_VDD and
SIGNOFF_CORNER. Every deck is written into SIGNOFF_DIR and run there by ngspice in batch, one
thread each, at most MAX_JOBS at once:

  whole  a copy of benches/main.sp: 170 us from design values; Iref = out0 over the last 20 whole
         periods, by benches/post.py's checks (kick and fast low, vr and out0 steady)
  mim    one unit of each MIM size on C1 and CA at the corner (C per unit, an AC run)
  blk1   model/decks/blk1_vr.sp: VR(I) of the core at each temperature
  blk3   model/decks/blk3_loop.sp with a sink at vr: VR_loop(I), g(I), the filter pfet's gm
  blk2   model/decks/blk2_inj.sp at the VR of the first solve: eps_inj and T1
  ac     blk3_loop.sp at the solved I with an AC current at vr: out0 / vr at k fclk (ripple)
  noise  blk3_loop.sp with C1 as its resistor 1/(fclk C1): .noise of out0 (an estimate)

It prints `name = number` lines: iref_err_pct (the row), the model's and the circuit's figures,
and exits non-zero if any run fails or any value can't be read.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import redirect_stdout
from io import StringIO
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import ptat_model as pm                                     # noqa: E402
from core_netlist import MIM, NetlistError, read_caps_file, read_subckt  # noqa: E402
from measure import MeasureError, mean_over, read_wrdata, ripple_pct, worst_of  # noqa: E402
import post                                                 # noqa: E402
import whole                                                # noqa: E402

MAX_JOBS = 2                 # ngspice processes at once: the whole circuit, and the blocks in turn
FCLK = 1e6                   # the benches' clock (benches/main.sp, harness)
TEMPS = (0.0, 27.0, 50.0, 70.0)   # the model's temperatures for the drift (0 to 70 C)
SWEEP = (10e-9, 36e-9, 0.5e-9)    # I of the block sweeps (A): start, stop, step
HARMONICS = 8                # of fclk, for the ripple estimate
NOISE_BAND = (10.0, 500e3)   # Hz: from 10 Hz to fclk/2
BLK2_PERIODS = (3, 8)        # blk2: average over periods 3..8 (the first are the clock's start)
LOGIC_LOW = 0.2              # kick and fast count as low below this (V), as benches/post.py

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


def harness_trim_code():
    """The trim code that the whole-circuit decks tie (benches/inc/harness.spice)."""
    text = (ROOT / "benches" / "inc" / "harness.spice").read_text()
    found = re.findall(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise BenchError("benches/inc/harness.spice: no single `.param trim_code = N` line")
    return int(found[0])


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


def sweep_text(source, prefix, vectors, temps):
    lines = []
    start, stop, step = SWEEP
    for temp in temps:
        lines.append(f"option temp={temp:g}")
        lines.append(f"dc {source} {start:.4g} {stop:.4g} {step:.4g}")
        lines.append(f"wrdata {prefix}_{temp_tag(temp)}.dat " + " ".join(vectors))
    return "\n".join(lines)


BLK3_VECTORS = ["v(vr)", "i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)", "v(kick)", "v(fast)", "v(vn)",
                "v(vd2)", "v(vgp)", "v(xout.vgpf)", "@m.xl0.msky130_fd_pr__pfet_01v8[gm]"]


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


# --------------------------------------------------------------------------- running


def run_deck(env, name, text):
    """Write NAME.sp into the run folder and run it (benches/whole.py); return its log text."""
    try:
        return whole.run_deck(text, env["dir"], name).read_text(errors="replace")
    except whole.RunError as error:
        raise BenchError(str(error)) from error


def printed(log, names, deck):
    """Values that an ngspice print wrote as `name = number`, each exactly once."""
    values = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, flags=re.M)
        if len(hits) != 1:
            raise BenchError(f"{deck}: {name} printed {len(hits)} times (need once)")
        value = float(hits[0])
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {name} = {hits[0]} is not finite")
        values[name] = value
    return values


# --------------------------------------------------------------------------- reading the runs


def read_sweep(path, scale, vectors):
    data = read_wrdata(path, [scale] + vectors)
    current = data[scale]
    if current.size < 5:
        raise BenchError(f"{path}: {current.size} sweep points")
    return data


def blk1_curves(env, temps):
    out = {}
    for temp in temps:
        d = read_sweep(env["dir"] / f"blk1_{temp_tag(temp)}.dat", "i-sweep", ["v(vr)", "v(vn)"])
        out[temp] = pm.Curve(f"blk1 VR at {temp:g} C", d["i-sweep"], d["v(vr)"])
    return out


def blk3_tables(env, temps):
    out = {}
    for temp in temps:
        d = read_sweep(env["dir"] / f"blk3_{temp_tag(temp)}.dat", "i-sweep", BLK3_VECTORS)
        i = d["i-sweep"]
        out[temp] = {"vr_loop": pm.Curve(f"blk3 VR_loop at {temp:g} C", i, d["v(vr)"]),
                     "gain": pm.Curve(f"blk3 g at {temp:g} C", i, d["i(vm0)"] / i),
                     "n_filter": pm.Curve(f"blk3 n of the load at {temp:g} C", i,
                                          d["i(vm0)"] / (d["@m.xl0.msky130_fd_pr__pfet_01v8[gm]"]
                                                         * pm.ut(temp))),
                     "kick": pm.Curve("kick", i, d["v(kick)"]),
                     "fast": pm.Curve("fast", i, d["v(fast)"]),
                     "nodes": {key: pm.Curve(key, i, d[key]) for key in
                               ("v(vr)", "v(vn)", "v(vd2)", "v(vgp)", "v(xout.vgpf)", "i(vm0)")}}
    return out


def blk2_figures(env, vr_hold, c1):
    d = read_wrdata(env["dir"] / "blk2.dat", ["time", "i(vvr)", "v(phi1)"])
    t = d["time"]
    period = 1.0 / FCLK
    t0, t1 = BLK2_PERIODS[0] * period, BLK2_PERIODS[1] * period
    i_avg = -mean_over(t, d["i(vvr)"], t0, t1)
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


def pole_hz(low_mag, mag, freq):
    """Corner of a one-pole fit, |H(f)| = |H(0)| / sqrt(1 + (f/fp)^2)."""
    ratio = low_mag / mag
    if not ratio > 1.0:
        raise BenchError(f"no roll-off to fit a pole at {freq:g} Hz (|H0|/|H| = {ratio:.4g})")
    return freq / math.sqrt(ratio * ratio - 1.0)


# --------------------------------------------------------------------------- the bench


def params_at(temp, c1, ca, t_share, eps_inj, blk1, blk3):
    return pm.Params(temp_c=temp, fclk=FCLK, c1=c1, ca=ca, t1=t_share, eps_inj=eps_inj,
                     vr_core=blk1[temp], vr_loop=blk3[temp]["vr_loop"], gain=blk3[temp]["gain"])


AC_RATIOS = ["let h = i(vm0) / v(vr)", "let g1 = v(vgp) / v(vr)", "let g2 = v(xout.vgpf) / v(vgp)",
             "let g3 = i(vm0) / v(xout.vgpf)"]
AC_PARTS = ["h_re", "h_im", "g1_re", "g1_im", "g2_re", "g2_im", "g3_re", "g3_im"]


def ac_analyses():
    """The block-3 loop's transfers at the harmonics of fclk and at low frequency."""
    lines = ["op"]
    for analysis, out in ((f"ac lin {HARMONICS} {FCLK:.6g} {HARMONICS * FCLK:.6g}", "ac_harm.dat"),
                          ("ac dec 1 10 1k", "ac_low.dat")):
        lines.append(analysis)
        lines += AC_RATIOS
        lines += [f"let {part} = {'real' if part.endswith('re') else 'imag'}({part[:-3]})"
                  for part in AC_PARTS]
        lines.append(f"wrdata {out} " + " ".join(AC_PARTS))
    return "\n".join(lines)


def noise_analyses():
    return "\n".join([
        "op",
        "let iop_out0 = i(vm0)",
        "print iop_out0",
        f"noise v(nout) Vnin dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot noise2",
        "let noise_out0 = onoise_total",
        "print noise_out0"])


class Bench:
    """The runs of one corner and what is read from them."""

    def __init__(self, env):
        self.env = env
        self.temp = env["temp"]
        self.temps = tuple(sorted(set(TEMPS) | {self.temp}))
        self.code = harness_trim_code()
        text = Path(env["SIGNOFF_NETLIST"]).read_text()
        self.ports, _ = read_subckt(text, "ptat_core")
        self.caps = read_caps_file(env["SIGNOFF_NETLIST"], self.code)
        self.extracted = "* ptat_core, extracted by magic" in text.lower()
        self.base = common(env, self.ports, self.code)

    def stage1(self):
        """MIM units, block 1 and block 3 (DC sweeps); C1, CA and the tables."""
        env, caps = self.env, self.caps
        sizes = sorted(set(caps.c1_units) | set(caps.ca_units))
        mim_text, names = mim_deck(env, sizes)
        unit = printed(run_deck(env, "mim", mim_text), names, "mim")
        per_unit = {size: unit[name] for size, name in zip(sizes, names)}
        self.c1_mim = sum(count * per_unit[size] for size, count in caps.c1_units.items())
        self.ca_mim = sum(count * per_unit[size] for size, count in caps.ca_units.items())
        self.c1 = self.c1_mim + caps.c1_wire
        self.ca = self.ca_mim + caps.ca_wire
        run_deck(env, "blk1", fill((DECKS / "blk1_vr.sp").read_text(), dict(
            self.base, SWEEPS=sweep_text("I1", "blk1", ["v(vr)", "v(vn)"], self.temps))))
        run_deck(env, "blk3", fill((DECKS / "blk3_loop.sp").read_text(), dict(
            self.base, VRLOAD="Isink vr 0 20n", VR0="0.064", VN0="0.41", VGP0="{vdd-1.04}",
            ANALYSES=sweep_text("Isink", "blk3", BLK3_VECTORS, self.temps))))
        self.blk1 = blk1_curves(env, self.temps)
        self.blk3 = blk3_tables(env, self.temps)
        # a first solve, with no injection and half a period on vr: the VR at which block 2
        # holds vr, and the operating point of the small-signal runs
        self.guess = pm.solve(params_at(self.temp, self.c1, self.ca, 0.5 / FCLK, 0.0,
                                        self.blk1, self.blk3))

    def stage2(self):
        """Block 2 (transient), the loop's AC transfers and its .noise, at the first solve."""
        env, guess = self.env, self.guess
        nodes = self.blk3[self.temp]["nodes"]
        start = {"VR0": f"{nodes['v(vr)'](guess.i_vr):.6g}", "VN0": f"{nodes['v(vn)'](guess.i_vr):.6g}",
                 "VGP0": f"{nodes['v(vgp)'](guess.i_vr):.6g}"}
        self.vr_hold = guess.vr_loop
        run_deck(env, "blk2", fill((DECKS / "blk2_inj.sp").read_text(), dict(
            self.base, VR=f"{self.vr_hold:.6g}", TSTOP=f"{BLK2_PERIODS[1] / FCLK:.4g}")))
        run_deck(env, "ac", fill((DECKS / "blk3_loop.sp").read_text(), dict(
            self.base, **start, VRLOAD=f"Isink vr 0 dc {guess.i_vr:.6g} ac 1",
            ANALYSES=ac_analyses())))
        r_eq = 1.0 / (FCLK * self.c1)
        load = (f"Req vr 0 {r_eq:.6g}\nHn nout 0 Vm0 1\nVnin nin 0 dc 0 ac 1\nRnin nin 0 1k")
        log = run_deck(env, "noise", fill((DECKS / "blk3_loop.sp").read_text(), dict(
            self.base, **start, VRLOAD=load, ANALYSES=noise_analyses())))
        self.noise = printed(log, ["iop_out0", "noise_out0"], "noise")
        self.i_avg, self.eps_inj, self.t_share = blk2_figures(env, self.vr_hold, self.c1)

    def params(self, temp):
        return params_at(temp, self.c1, self.ca, self.t_share, self.eps_inj, self.blk1, self.blk3)


def model_figures(b):
    """Solve the model at the corner and print its figures; return its Iref."""
    p = b.params(b.temp)
    sol = pm.solve(p)
    for name in ("kick", "fast"):
        level = b.blk3[b.temp][name](sol.i_vr)
        if level > LOGIC_LOW:
            raise BenchError(f"blk3: {name} is {level:.3g} V at the operating point (not low)")
    say("c1_ff", 1e15 * b.c1)
    say("c1_mim_ff", 1e15 * b.c1_mim)
    say("c1_wire_ff", 1e15 * b.caps.c1_wire)
    say("ca_pf", 1e12 * b.ca)
    say("vr_mv", 1e3 * sol.vr)
    say("n_over_m", sol.n_over_m)
    say("vr_loop_mv", 1e3 * sol.vr_loop)
    say("vr_avg_model_mv", 1e3 * sol.saw.v_avg)
    say("vr_eff_mv", 1e3 * sol.v_eff)
    say("exp_corr_uv", 1e6 * (sol.saw.v_avg - sol.v_eff))
    say("vr_s_mv", 1e3 * sol.vr_s)
    say("vr_step_mv", 1e3 * sol.saw.step)
    say("t1_ns", 1e9 * b.t_share)
    say("blk2_vr_mv", 1e3 * b.vr_hold)
    say("blk2_i_na", 1e9 * b.i_avg)
    say("eps_inj_pct", 100 * b.eps_inj)
    say("gain_out0", sol.g)
    say("eps_off_pct", 100 * sol.eps_off)
    say("i_vr_na", 1e9 * sol.i_vr)
    say("iref_first_order_na", 1e9 * sol.iref_first_order)
    say("iref_model_na", 1e9 * sol.iref)

    # ripple (an estimate): the sawtooth of vr through the loop's transfer out0/vr at k fclk
    harm = read_wrdata(b.env["dir"] / "ac_harm.dat", ["frequency"] + AC_PARTS)
    low = read_wrdata(b.env["dir"] / "ac_low.dat", ["frequency"] + AC_PARTS)
    freqs = harm["frequency"]
    k1 = int(np.argmin(np.abs(freqs - FCLK)))
    if abs(freqs[k1] / FCLK - 1.0) > 1e-6:
        raise BenchError("ac: no point at fclk")

    def gain(d, tag, k):
        return abs(d[f"{tag}_re"][k] + 1j * d[f"{tag}_im"][k])

    say("ripple_est_pct", pm.ripple_estimate_pct(p, sol, freqs, harm["h_re"] + 1j * harm["h_im"]))
    say("ripple_vgp_per_vr", gain(harm, "g1", k1))
    say("rfcf_pole_khz", 1e-3 * pole_hz(gain(low, "g2", 0), gain(harm, "g2", k1), FCLK))
    say("vgn_pole_khz", 1e-3 * pole_hz(gain(low, "g3", 0), gain(harm, "g3", k1), FCLK))

    # noise (an estimate from .noise, C1 as its resistor 1/(fclk C1)): rms of out0 over the band
    if abs(b.noise["iop_out0"] / sol.iref - 1.0) > 0.1:
        raise BenchError(f"noise: the loop with C1 as a resistor sits at {b.noise['iop_out0']:.4g} A, "
                         f"not near the model's {sol.iref:.4g} A (another operating point?)")
    say("noise_est_rms_na", 1e9 * b.noise["noise_out0"])
    say("noise_est_rms_pct", 100 * b.noise["noise_out0"] / sol.iref)

    # the gm-C corner over 0 to 70 C: fo = Iref / (2 pi n UT C), n of the filter's pfet (the
    # load of benches/inc/harness.spice); eps_inj, T1, C1 and CA held at their corner values
    fo, per_kelvin = {}, {}
    for t_c in b.temps:
        s = pm.solve(b.params(t_c))
        n_f = b.blk3[t_c]["n_filter"](s.iref)
        fo[t_c] = pm.corner_frequency(s.iref, n_f, t_c, 1e-12)
        per_kelvin[t_c] = s.iref / (t_c + 273.15)
        if t_c in (0.0, 70.0) or t_c == b.temp:
            say(f"n_filter_{temp_tag(t_c)}c", n_f)
    say("fo_drift_pct", 100 * (fo[70.0] - fo[0.0]) / fo[27.0])
    say("ptat_dev_model_pct", worst_of([100 * (per_kelvin[t] / per_kelvin[27.0] - 1) for t in b.temps]))
    return sol.iref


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
        blocks = pool.submit(lambda: (bench.stage1(), bench.stage2()))
        blocks.result()
        whole_run.result()
    iref_model = model_figures(bench)
    sim = whole_circuit(env)
    say("iref_sim_na", 1e9 * sim["iref"])
    say("vr_avg_sim_mv", 1e3 * sim["vr_avg"])
    say("ripple_sim_pct", sim["ripple"])
    say("iref_err_pct", 100 * abs(iref_model - sim["iref"]) / sim["iref"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, MeasureError, pm.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
