"""Draw the datasheet's curves from the waveforms of a sign-off run.

    python3 scripts/plots.py [--run build/signoff/ptat_bias] [--out doc/img] \
        [--trim-log build/trim_sweep/spec/trim_sweep/tt/command.log]

Reads the waveform files that the decks wrote in the run folders of `signoff run` (or of
`signoff sim ... --out RUN`): spec/ptat/<corner>/ptat_<T>.dat, spec/settle/<corner>_vdd_1.62/settle.dat,
spec/power_cycle/<corner>_*/power_cycle.dat,
spec/main/tt/main.dat and the loop bench's probe files spec/loop/<corner>/local_*.dat; and the figures that `make trim-sweep` printed (Iref at each code, tt).
Writes small PNGs; each names the run folder it came from. A missing file
stops the script with its name.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import mean_over, moving_average, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
T = 1e-6


def one(run, pattern):
    found = sorted(Path(run).glob(pattern))
    if not found:
        raise SystemExit(f"plots.py: no {pattern} under {run}")
    return found[0]


def finish(fig, ax, xlabel, ylabel, title, path, legend=True):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    if legend:
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def iref_vs_temperature(run, out):
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        temps, currents = [], []
        for temp in (0, 27, 50, 70):
            d = read_wrdata(one(run, f"spec/ptat/{corner}/ptat_{temp}.dat"), ["time", "i(vm0)"])
            t = d["time"]
            currents.append(1e9 * mean_over(t, d["i(vm0)"], t[-1] - 20 * T, t[-1]))
            temps.append(temp)
        ax.plot(temps, currents, "o-", label=corner)
    ax.plot([0, 70], [20 * 273.15 / 300.15, 20 * 343.15 / 300.15], "k--", lw=0.8, label="20 nA x T/300.15 K")
    finish(fig, ax, "temperature (C)", "Iref, out0 (nA)", "Iref against temperature (ptat bench)",
           out / "iref_vs_temperature.png")


def power_up(run, out):
    """out0 after the settle bench's ramp from 0 V (solid) and after the power-cycle bench's ramp,
    65 us after a power-down (dashed, from that ramp's start, found as post.py finds it)."""
    from post import supply_cycle  # noqa: E402
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for k, corner in enumerate(CORNERS):
        d = read_wrdata(one(run, f"spec/settle/{corner}_vdd_1.62/settle.dat"), ["time", "i(vm0)"])
        tk, m = moving_average(d["time"], d["i(vm0)"], T)
        ax.plot(1e6 * tk, 1e9 * m, lw=1, color=f"C{k}", label=corner)
        d = read_wrdata(one(run, f"spec/power_cycle/{corner}_*/power_cycle.dat"),
                        ["time", "v(vsrc)", "i(vm0)"])
        _, ramp = supply_cycle(d["time"], d["v(vsrc)"])
        after = d["time"] >= ramp
        tk, m = moving_average(d["time"][after], d["i(vm0)"][after], T)
        ax.plot(1e6 * (tk - ramp), 1e9 * m, lw=1, ls="--", color=f"C{k}")
    ax.axvline(150, color="k", lw=0.8, ls=":")
    ax.set_ylim(bottom=0)
    ax.set_xlim(0, 200)
    finish(fig, ax, "time from the start of the 10 us ramp to 1.62 V (us)", "out0, one-period average (nA)",
           "Power-up from 0 V (settle, solid) and after 65 us at 0 V\n(power_cycle, dashed); dotted: the 150 us limit",
           out / "power_up.png")


def ripple(run, out):
    d = read_wrdata(one(run, "spec/main/tt/main.dat"), ["time", "i(vm0)"])
    t, i = d["time"], d["i(vm0)"]
    keep = t >= t[-1] - 5 * T
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(1e6 * (t[keep] - t[keep][0]), 1e9 * i[keep], lw=1)
    finish(fig, ax, "time (us)", "out0, instantaneous (nA)",
           "Output current over five clock periods (main bench, tt)", out / "ripple_tt.png", legend=False)


def trim_transfer(log, out):
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else None
    if text is None:
        raise SystemExit(f"plots.py: no {log} (run make trim-sweep)")
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*iref_(\d\d)_nA\s*=\s*(\S+)\s*", line, flags=re.I)
        if match:
            found[int(match[1])] = float(match[2])
    if sorted(found) != list(range(32)):
        raise SystemExit(f"plots.py: {log} lacks Iref at codes {sorted(set(range(32)) - set(found))}")
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(list(found), [found[c] for c in found], "o-", ms=3)
    ax.axvline(14, color="k", lw=0.8, ls="--")
    ax.axhline(20, color="k", lw=0.8, ls=":")
    finish(fig, ax, "trim code (trim4..trim0)", "Iref, out0 (nA)",
           "Trim transfer at tt (trim_sweep); dashed: nominal code 14", out / "trim_transfer.png", legend=False)


def loop_gain(run, out):
    """The amplifier's local loop, |T| and phase, at each corner, fast low and high (loop bench)."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import loop  # noqa: E402
    from loopgain import phase_deg  # noqa: E402
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=100, sharex=True)
    for corner in CORNERS:
        folder = one(run, f"spec/loop/{corner}/local_v_lo.dat").parent
        for tag, style in (("lo", "-"), ("hi", "--")):
            f, t = loop.probe_gain(folder, "local", tag)
            keep = f <= 1e8
            top.semilogx(f[keep], 20 * np.log10(np.abs(t[keep])), style, lw=1, label=f"{corner}, fast {tag}")
            bottom.semilogx(f[keep], phase_deg(t)[keep], style, lw=1)
    top.axhline(0, color="k", lw=0.8)
    bottom.axhline(-180, color="k", lw=0.8)
    top.set_ylabel("|T| (dB)")
    top.set_title("Amplifier's local loop (loop bench, cut at Mo's gate)", fontsize=9)
    top.legend(fontsize=6, ncol=2)
    top.grid(alpha=0.3)
    finish(fig, bottom, "frequency (Hz)", "phase of T (deg)", "", out / "loop_gain_local.png", legend=False)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/ptat_bias")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--trim-log", default="build/trim_sweep/spec/trim_sweep/tt/command.log")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    iref_vs_temperature(args.run, out)
    power_up(args.run, out)
    ripple(args.run, out)
    trim_transfer(args.trim_log, out)
    loop_gain(args.run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
