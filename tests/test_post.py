"""Tests of benches/post.py on synthetic waveform files with known answers.

Each test writes a file in the format a deck writes (wrdata with wr_singlescale and wr_vecnames)
into a temporary run folder, runs one bench's post step, and reads the printed figures.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

T = 1e-6
OUT = ["i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)"]
STATE = ["v(xdut.vr)", "v(xdut.kick)", "v(xdut.fast)"]


def grid(t_end, dt=20e-9):
    return np.arange(0.0, t_end + dt / 2, dt)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def ripple(t, amplitude):
    """A 1 MHz sawtooth of the given peak-to-peak, zero mean."""
    return amplitude * ((t / T) % 1.0 - 0.5)


def steady_columns(t, currents, vr=0.0634, kick=0.0, fast=0.0, supply=-170e-9):
    cols = {"time": t}
    for name, value in zip(OUT, currents):
        cols[name] = value + ripple(t, 0.01 * value)
    cols["i(vsup)"] = np.full_like(t, supply)
    cols["v(xdut.vr)"] = vr + ripple(t, 0.005)
    cols["v(xdut.kick)"] = np.full_like(t, kick)
    cols["v(xdut.fast)"] = np.full_like(t, fast)
    return cols


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value)
    return found


# --------------------------------------------------------------------------- main


@pytest.mark.parametrize("currents", [(20e-9, 21e-9, 19.5e-9, 18e-9), (18e-9, 19.5e-9, 21e-9, 20e-9)])
def test_main_known_answer_in_both_orders(tmp_path, capsys, currents):
    t = grid(170e-6)
    write(tmp_path / "main.dat", steady_columns(t, currents))
    post.main_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["iref_nA"] == pytest.approx(currents[0] * 1e9, rel=1e-3)
    assert got["iout_dev_pct"] == pytest.approx(-10.0, abs=0.02)   # 18 nA against 20 nA, sign kept
    assert got["ripple_pct"] == pytest.approx(1.0, rel=0.02)
    assert got["iq_nA"] == pytest.approx(170.0, rel=1e-6)


def test_main_target_follows_absolute_temperature(tmp_path, capsys):
    t = grid(170e-6)
    target = 20e-9 * (70 + 273.15) / 300.15
    write(tmp_path / "main.dat", steady_columns(t, [target] * 4))
    post.main_bench(tmp_path, 70.0)
    assert figures(capsys.readouterr().out)["iout_dev_pct"] == pytest.approx(0.0, abs=0.01)


def test_main_refuses_kick_or_fast_high(tmp_path):
    t = grid(170e-6)
    for state in ({"kick": 1.8}, {"fast": 1.8}):
        write(tmp_path / "main.dat", steady_columns(t, [20e-9] * 4, **state))
        with pytest.raises(MeasureError, match="not low"):
            post.main_bench(tmp_path, 27.0)


def test_main_refuses_a_still_rising_vr_or_current(tmp_path):
    t = grid(170e-6)
    cols = steady_columns(t, [20e-9] * 4)
    cols["v(xdut.vr)"] = 0.0634 * (1 + 0.2 * t / t[-1])
    write(tmp_path / "main.dat", cols)
    with pytest.raises(MeasureError, match="not steady"):
        post.main_bench(tmp_path, 27.0)
    cols = steady_columns(t, [20e-9] * 4)
    cols["i(vm0)"] = 20e-9 * (1 + 0.2 * t / t[-1])
    write(tmp_path / "main.dat", cols)
    with pytest.raises(MeasureError, match="not steady"):
        post.main_bench(tmp_path, 27.0)


def test_main_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.main_bench(tmp_path, 27.0)
    (tmp_path / "main.dat").write_text("time i(vm0)\n0 1e-9\n1e-6 x\n")
    with pytest.raises(MeasureError):
        post.main_bench(tmp_path, 27.0)


def test_run_without_temperature_or_folder_stops(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit):
        post.run(["post.py", "main", str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.run(["post.py", "main"])


def test_run_exits_nonzero_on_a_measurement_error(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit) as stop:
        post.run(["post.py", "main", str(tmp_path)])
    assert stop.value.code == 1


# --------------------------------------------------------------------------- line and ptat


def line_columns(levels, drift=(0.0, 0.0, 0.0)):
    """Plateaus ending at 300, 450 and 600 us; each may drift linearly by drift[k] (relative) over
    its last 40 us."""
    t = grid(600e-6)
    level = np.zeros_like(t)
    for (start, end), value, slope in zip(((0, 302.5e-6), (302.5e-6, 452.5e-6), (452.5e-6, 1.0)),
                                          levels, drift):
        on = (t >= start) & (t < end)
        plateau_end = min(end - 2.5e-6, 600e-6)
        level[on] = value * (1 + slope * np.clip((t[on] - (plateau_end - 40e-6)) / 40e-6, 0, 1))
    cols = steady_columns(t, [1.0] * 4)
    for name in OUT:
        cols[name] = level + ripple(t, 0.01 * 20e-9)
    return cols


@pytest.mark.parametrize("levels", [(19.8e-9, 20e-9, 20.2e-9), (20.2e-9, 20e-9, 19.8e-9)])
def test_line_known_answer_either_sign(tmp_path, capsys, levels):
    write(tmp_path / "line.dat", line_columns(levels))
    post.line_bench(tmp_path, 27.0)
    expected = 100 * 0.4e-9 / 20e-9 / 0.36          # 5.556 %/V
    assert figures(capsys.readouterr().out)["line_pct_per_V"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("plateau", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_line_refuses_a_plateau_still_moving(tmp_path, plateau, sign):
    # a 0.2 % ramp over the last 40 us moves the last 20 us mean 0.1 % from the 20 us before: within
    # steady_state's 0.2 % a 5 us, but twice the line's 0.05 %
    drift = [0.0, 0.0, 0.0]
    drift[plateau] = sign * 2e-3
    write(tmp_path / "line.dat", line_columns((20e-9, 20.1e-9, 20.2e-9), tuple(drift)))
    with pytest.raises(MeasureError, match="not steady"):
        post.line_bench(tmp_path, 27.0)


def test_line_takes_a_plateau_settled_within_its_bound(tmp_path, capsys):
    # 0.04 % over the last 40 us: 0.02 % between the 20 us means, inside 0.05 %
    write(tmp_path / "line.dat", line_columns((20e-9, 20.1e-9, 20.2e-9), (4e-4, 0.0, -4e-4)))
    post.line_bench(tmp_path, 27.0)
    assert figures(capsys.readouterr().out)["line_pct_per_V"] == pytest.approx(
        100 * (20.2e-9 * (1 - 3e-4) - 20e-9 * (1 + 3e-4)) / 20.1e-9 / 0.36, rel=2e-3)


def test_line_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.line_bench(tmp_path, 27.0)


def ptat_files(tmp_path, scale_at_0c=1.0):
    t = grid(170e-6)
    for temp in (0, 27, 50, 70):
        current = 20e-9 * (temp + 273.15) / 300.15 * (scale_at_0c if temp == 0 else 1.0)
        write(tmp_path / f"ptat_{temp}.dat", steady_columns(t, [current] * 4))


def test_ptat_exact_ptat_gives_zero(tmp_path, capsys):
    ptat_files(tmp_path)
    post.ptat_bench(tmp_path, 27.0)
    assert figures(capsys.readouterr().out)["ptat_dev_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("scale, expected", [(1.02, 2.0), (0.97, -3.0)])
def test_ptat_deviation_keeps_its_sign(tmp_path, capsys, scale, expected):
    ptat_files(tmp_path, scale)
    post.ptat_bench(tmp_path, 27.0)
    assert figures(capsys.readouterr().out)["ptat_dev_pct"] == pytest.approx(expected, abs=0.01)


# --------------------------------------------------------------------------- power-up


def rise(t, final, tau, t0=0.0):
    """final (1 - exp(-(t - t0)/tau)) from t0, 0 before."""
    return final * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))


# The mean of a sampled sawtooth of peak-to-peak A, 50 samples a period (grid's 20 ns), is
# -A/100: each current of steady_columns (1 % ripple) and power_up_columns reads 1e-4 low.
SAMPLED = 1 - 1e-4


def power_up_columns(t, current, vr=None):
    """A power-up run as settle.sp and startup.sp write it: out0..out3 carry `current` (an array)
    with 1 % clock ripple of its end value, vr is `vr` (default flat at 63.4 mV), kick and fast
    low."""
    cols = {"time": t}
    for name in OUT:
        cols[name] = current + ripple(t, 0.01 * current[-1])
    cols["v(xdut.vr)"] = np.full_like(t, 0.0634) if vr is None else vr
    cols["v(xdut.kick)"] = np.zeros_like(t)
    cols["v(xdut.fast)"] = np.zeros_like(t)
    return cols


def write_power_up(folder, bench, current, steady, t, vr=None, steady_vr=0.0634):
    """BENCH.dat (the power-up run on grid t) and BENCH_steady.dat (the steady run: 170 us at
    `steady`, vr at steady_vr), as the deck writes them."""
    write(folder / f"{bench}.dat", power_up_columns(t, current, vr))
    write(folder / f"{bench}_steady.dat", steady_columns(grid(170e-6), (steady,) * 4, vr=steady_vr))


def first_rise(tau, share=0.1):
    """Analytic time after the rise's start at which the one-period average of final (1 -
    exp(-u/tau)), final (1 - (tau/T)(exp(T/tau) - 1) exp(-u/tau)) for u >= T, exceeds share x
    final."""
    return tau * math.log((tau / T) * math.expm1(T / tau) / (1 - share))


def average_peak(f, t_from, t_to, step=1e-9):
    """The highest one-period average of the function f over windows ending in [t_from, t_to],
    by the trapezoid rule on a 1 ns grid (independent of benches/measure.py)."""
    u = np.arange(t_from - T, t_to + step / 2, step)
    y = f(u)
    area = np.concatenate(([0.0], np.cumsum(0.5 * step * (y[1:] + y[:-1]))))
    n = int(round(T / step))
    return float(np.max(area[n:] - area[:-n]) / T)


def test_settle_known_answer(tmp_path, capsys):
    t = grid(400e-6)
    tau = 20e-6
    write_power_up(tmp_path, "settle", rise(t, 20e-9, tau), 20e-9, t)
    post.settle_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    # The one-period average of 1 - exp(-t/tau) enters the 2 % band at about tau ln 50 + T/2.
    assert got["settle_us"] == pytest.approx(1e6 * (tau * math.log(50) + T / 2), abs=0.2)
    # above 10 % of the final value from 2.61 us, on the grid of T/20: the next point at most
    assert 1e6 * first_rise(tau) <= got["first_current_us"] <= 1e6 * first_rise(tau) + 0.05 + 1e-9
    assert got["out0_peak_ratio"] == pytest.approx(1.0, abs=1e-4)    # a rise with no overshoot
    assert got["vr_peak_ratio"] == 1.0
    assert got["steady_nA"] == pytest.approx(20.0 * SAMPLED, rel=1e-5)
    assert got["final_vs_steady_pct"] == pytest.approx(0.0, abs=1e-3)


def test_first_current_counts_from_the_reference_to_the_first_crossing(tmp_path, capsys):
    # Nothing until 30 us, then a rise with tau 10 us: 30 us + 1.15 us from the ramp's start (not
    # from the rise's start, not twice either).
    t = grid(400e-6)
    write_power_up(tmp_path, "settle", rise(t, 20e-9, 10e-6, t0=30e-6), 20e-9, t)
    post.settle_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    expected = 1e6 * (30e-6 + first_rise(10e-6))
    assert expected <= got["first_current_us"] <= expected + 0.05 + 1e-9
    # A 10 nA kick from 5.01 us to 8 us comes first: its average passes 2 nA at 5.21 us (grid
    # 5.25 us), long before the rise's crossing, which is not the first one.
    kick = np.interp(t, [0, 5.00e-6, 5.02e-6, 7.99e-6, 8.01e-6, 1], [0, 0, 10e-9, 10e-9, 0, 0])
    write_power_up(tmp_path, "settle", rise(t, 20e-9, 10e-6, t0=30e-6) + kick, 20e-9, t)
    post.settle_bench(tmp_path, 27.0)
    assert figures(capsys.readouterr().out)["first_current_us"] == pytest.approx(5.25, abs=1e-6)


def test_startup_counts_from_the_ramps_end(tmp_path, capsys):
    t = grid(1.3e-3, dt=50e-9)
    tau = 10e-6
    # the rise starts 5 us after the ramp's end (1 ms)
    write_power_up(tmp_path, "startup", rise(t, 20e-9, tau, t0=1.005e-3), 20e-9, t)
    post.startup_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["settle_us"] == pytest.approx(1e6 * (5e-6 + tau * math.log(50) + T / 2), abs=0.2)
    expected = 1e6 * (5e-6 + first_rise(tau))
    assert expected <= got["first_current_us"] <= expected + 0.05 + 1e-9
    assert "final_ripple_pct" not in got                 # startup does not judge the ripple
    # a current already flowing at the ramp's end: the first whole period after it
    write_power_up(tmp_path, "startup", rise(t, 20e-9, tau, t0=0.9e-3), 20e-9, t)
    post.startup_bench(tmp_path, 27.0)
    assert figures(capsys.readouterr().out)["first_current_us"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_peaks_and_their_ratios_take_the_highest_in_either_order(tmp_path, capsys, first, second):
    # Two smooth bumps at 60 us and 120 us of unequal height, in both orders, on a rise to 20 nA;
    # vr rises to 63.4 mV with bumps of 30 mV and 15 mV, and carries a 5 mV sawtooth from 200 us
    # on (its mean over the last 20 periods 63.35 mV, its last sample 60.9 mV). The steady run's
    # vr (70 mV) must not enter vr_peak_ratio: its denominator is this run's vr's mean.
    t = grid(400e-6)
    tau = 20e-6

    def bumps(u, height):
        return height * (first * np.exp(-((u - 60e-6) / 10e-6) ** 2)
                         + second * np.exp(-((u - 120e-6) / 10e-6) ** 2))

    vr = (0.0634 * (1 - np.exp(-t / 5e-6)) + bumps(t, 0.030)
          + np.where(t > 200e-6, ripple(t, 0.005), 0.0))
    write_power_up(tmp_path, "settle", rise(t, 20e-9, tau) + bumps(t, 40e-9), 20e-9, t, vr=vr,
                   steady_vr=0.070)
    post.settle_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    at = 60e-6 if first > second else 120e-6        # the higher bump, on the grid
    vr_peak = 0.0634 * (1 - math.exp(-at / 5e-6)) + 0.030
    assert got["vr_peak_mv"] == pytest.approx(1e3 * vr_peak, rel=1e-5)      # printed to 6 digits
    assert got["vr_peak_ratio"] == pytest.approx(vr_peak / 0.06335, rel=1e-5)
    peak = average_peak(lambda u: rise(u, 20e-9, tau) + bumps(u, 40e-9), T, 390e-6)
    assert got["out0_peak_nA"] == pytest.approx(1e9 * peak * SAMPLED, rel=1e-4)
    assert got["out0_peak_ratio"] == pytest.approx(peak / 20e-9, rel=1e-4)   # about 2.95 or 3.0
    assert got["out0_peak_ratio"] == pytest.approx(got["out0_peak_nA"] / got["final_nA"], rel=1e-5)


@pytest.mark.parametrize("end, steady", [(20e-9, 20.3e-9), (20.3e-9, 20e-9)])
def test_the_steady_state_is_the_steady_runs_own_with_its_sign(tmp_path, capsys, end, steady):
    # The power-up run ends at one value and the steady run, in its own file, sits 1.5 % away,
    # each way: final_vs_steady_pct keeps the sign of (end / steady - 1), within the 2 % bound.
    t = grid(400e-6)
    write_power_up(tmp_path, "settle", rise(t, end, 20e-6), steady, t)
    post.settle_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["final_nA"] == pytest.approx(1e9 * end * SAMPLED, rel=1e-5)
    assert got["steady_nA"] == pytest.approx(1e9 * steady * SAMPLED, rel=1e-5)
    assert got["final_vs_steady_pct"] == pytest.approx(100 * (end / steady - 1), abs=0.01)
    assert got["out0_peak_ratio"] == pytest.approx(1.0, abs=1e-4)    # over this run's end
    # the steady run's own checks, under the names the reference copy's had (ref_*); its vr
    # carries a 5 mV sampled sawtooth, 0.05 mV low
    assert got["ref_kick_max_v"] == 0.0 and got["ref_vr_mv"] == pytest.approx(63.35, abs=0.005)


@pytest.mark.parametrize("steady", [20.6e-9, 19.4e-9])
def test_settle_fails_when_power_up_ends_in_another_state(tmp_path, steady):
    t = grid(400e-6)
    write_power_up(tmp_path, "settle", rise(t, 20e-9, 20e-6), steady, t)   # 3 % apart, each way
    with pytest.raises(MeasureError, match="not the same state"):
        post.settle_bench(tmp_path, 27.0)


@pytest.mark.parametrize("bench", ["settle", "startup"])
def test_a_missing_or_garbled_steady_run_fails_after_the_power_up_figures(tmp_path, capsys, bench):
    t = grid(1.3e-3 if bench == "startup" else 400e-6, dt=50e-9)
    t0 = 1e-3 if bench == "startup" else 0.0
    write_power_up(tmp_path, bench, rise(t, 20e-9, 10e-6, t0=t0), 20e-9, t)
    run = getattr(post, f"{bench}_bench")
    steady = tmp_path / f"{bench}_steady.dat"
    steady.unlink()
    with pytest.raises(MeasureError, match=f"{bench}_steady.dat"):
        run(tmp_path, 27.0)
    printed = figures(capsys.readouterr().out)
    assert {"settle_us", "first_current_us", "out0_peak_ratio", "vr_peak_ratio"} <= set(printed)
    assert "steady_nA" not in printed
    cols = steady_columns(grid(170e-6), (20e-9,) * 4)
    del cols["i(vm0)"]
    write(steady, cols)
    with pytest.raises(MeasureError, match="i\\(vm0\\)"):
        run(tmp_path, 27.0)
    steady.write_text("time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)\n"
                      "0 1e-9 1e-9 1e-9 1e-9 0.06 0 0\n1e-6 x 1e-9 1e-9 1e-9 0.06 0 0\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        run(tmp_path, 27.0)
    steady.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        run(tmp_path, 27.0)


def test_a_steady_run_not_in_the_steady_state_fails(tmp_path):
    t = grid(400e-6)
    write_power_up(tmp_path, "settle", rise(t, 20e-9, 20e-6), 20e-9, t)
    steady = tmp_path / "settle_steady.dat"
    ts = grid(170e-6)
    write(steady, steady_columns(ts, (20e-9,) * 4, kick=1.8))
    with pytest.raises(MeasureError, match="not low"):
        post.settle_bench(tmp_path, 27.0)
    write(steady, steady_columns(ts, (20e-9,) * 4, fast=1.8))
    with pytest.raises(MeasureError, match="not low"):
        post.settle_bench(tmp_path, 27.0)
    cols = steady_columns(ts, (20e-9,) * 4)
    cols["i(vm0)"] = 20e-9 * (1 + 0.2 * ts / ts[-1])
    write(steady, cols)
    with pytest.raises(MeasureError, match="not steady"):
        post.settle_bench(tmp_path, 27.0)
    cols = steady_columns(ts, (20e-9,) * 4)
    cols["v(xdut.vr)"] = 0.0634 * (1 + 0.2 * ts / ts[-1])
    write(steady, cols)
    with pytest.raises(MeasureError, match="not steady"):
        post.settle_bench(tmp_path, 27.0)
    write(steady, steady_columns(ts, (-20e-9,) * 4))
    with pytest.raises(MeasureError, match="not positive"):
        post.settle_bench(tmp_path, 27.0)


def test_settle_fails_on_ripple_above_its_limit_at_the_end(tmp_path):
    t = grid(400e-6)
    write_power_up(tmp_path, "settle", rise(t, 20e-9, 20e-6) + ripple(t, 0.08 * 20e-9), 20e-9, t)
    with pytest.raises(MeasureError, match="ripple after power-up"):   # 9 % peak-to-peak in all
        post.settle_bench(tmp_path, 27.0)


def test_power_up_takes_one_steady_state():
    d = power_up_columns(grid(400e-6), rise(grid(400e-6), 20e-9, 20e-6))
    with pytest.raises(TypeError):
        post.power_up(d, "x", 0.0)
    with pytest.raises(TypeError):
        post.power_up(d, "x", 0.0, steady=20e-9, steady_file=Path("settle_steady.dat"))


def design_values(text, pattern, vdd=1.8):
    """{node: value} of the lines matching pattern (groups: node, value expression), the value's
    braces evaluated with vdd."""
    found = {}
    for node, value in re.findall(pattern, text):
        found[node] = eval(value.replace("{", "(").replace("}", ")"), {"vdd": vdd})   # noqa: S307
    return found


def test_the_steady_runs_hold_holds_the_values_of_ic_spice():
    # benches/inc/ic_hold.spice repeats benches/inc/ic.spice's design values as held currents,
    # each scaled by at_steady: the same nodes and values, at two supplies.
    inc = Path(post.__file__).resolve().parent / "inc"
    ic = "\n".join(line for line in (inc / "ic.spice").read_text().splitlines()
                   if line.startswith(".ic"))
    hold = (inc / "ic_hold.spice").read_text()
    lines = [line for line in hold.splitlines() if line.startswith("Bic_")]
    assert len(lines) == 6
    assert all("i = {at_steady} * (time > 0 ? 0 : 1e3) * (v(" in line for line in lines)
    for vdd in (1.62, 1.98):
        held = design_values(hold, r"(?m)^Bic_\w+\s+(\S+)\s+0 i = .*\(v\(\1\) - (.+)\)$", vdd)
        given = design_values(ic, r"v\(([^)]+)\)=(\{[^}]*\}|\S+)", vdd)
        assert held.keys() == given.keys() and len(held) == 6
        for node in held:
            assert held[node] == pytest.approx(given[node], abs=1e-12)


# --------------------------------------------------------------------------- power cycle


FALL, RAMP = 200e-6, 266e-6     # power_cycle: the fall's and the second ramp's start (65 us off)


def cycle_supply(t, level=1.62, fall=FALL, ramp=RAMP):
    """The deck's supply: 0 to level in 10 us, level until fall, 0 V 1 us later, 0 V until ramp,
    level 10 us after it (every corner on the grid of 20 ns)."""
    return np.interp(t, [0, 10e-6, fall, fall + 1e-6, ramp, ramp + 10e-6, 1.0],
                     [0, level, level, 0, 0, level, level])


def cycle_columns(t, current, kick=None, level=1.62):
    cols = power_up_columns(t, current)
    cols["v(vsrc)"] = cycle_supply(t, level)
    if kick is not None:
        cols["v(xdut.kick)"] = kick
    return cols


def cycle_current(t, before=20e-9, after=20e-9, tau=20e-6):
    """out0 steady at `before` until the fall, near 0 while the supply is off, then a rise with
    tau from the second ramp's start to `after`."""
    return np.where(t <= FALL, before, 0.0) + rise(t, after, tau, t0=RAMP)


def test_supply_cycle_known_answer():
    t = grid(566e-6)
    assert post.supply_cycle(t, cycle_supply(t)) == (pytest.approx(FALL, abs=1e-12),
                                                      pytest.approx(RAMP, abs=1e-12))
    # another off time and another level: the ramp's start moves with it, the fall does not
    fall, ramp = post.supply_cycle(t, cycle_supply(t, level=1.98, ramp=202e-6))
    assert fall == pytest.approx(FALL, abs=1e-12) and ramp == pytest.approx(202e-6, abs=1e-12)


@pytest.mark.parametrize("points, values, message", [
    ([0, 10e-6, 1.0], [0, 1.62, 1.62], "1 times"),                           # never falls
    ([0, 10e-6, FALL, FALL + 1e-6, 1.0], [0, 1.62, 1.62, 0, 0], "2 times"),     # never returns
    ([0, 1.0], [1.62, 1.62], "0 times"),                                      # starts at its level
    ([0, 10e-6, 100e-6, 101e-6, 150e-6, 160e-6, FALL, FALL + 1e-6, RAMP, RAMP + 10e-6, 1.0],
     [0, 1.62, 1.62, 0, 0, 1.62, 1.62, 0, 0, 1.62, 1.62], "5 times"),          # falls twice
    ([0, 10e-6, FALL, FALL + 1e-6, RAMP, RAMP + 10e-6, 1.0],
     [0, 1.62, 1.62, 0, 0, 1.2, 1.2], "ends at"),                              # returns lower
    ([0, 1.0], [0, 0], "never rises"),
])
def test_supply_cycle_refuses_any_other_supply(points, values, message):
    t = grid(566e-6)
    with pytest.raises(MeasureError, match=message):
        post.supply_cycle(t, np.interp(t, points, values))


def test_power_cycle_known_answer_from_the_second_ramp(tmp_path, capsys):
    # Steady at 20 nA before the fall, then a rise with tau 20 us from the second ramp's start:
    # settling counts from 266 us (not from 0 or from the fall); the start state is high 8 to
    # 20 us on the first power-up and 270 to 282 us on the second, of which only the second counts.
    t = grid(566e-6)
    kick = np.interp(t, [0, 8e-6, 8.02e-6, 20e-6, 20.02e-6, 270e-6, 270.02e-6, 282e-6, 282.02e-6, 1],
                     [0, 0, 1.62, 1.62, 0, 0, 1.62, 1.62, 0, 0])
    write(tmp_path / "power_cycle.dat", cycle_columns(t, cycle_current(t), kick))
    post.power_cycle_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["settle_us"] == pytest.approx(1e6 * (20e-6 * math.log(50) + T / 2), abs=0.2)
    assert got["down_us"] == pytest.approx(66.0, abs=1e-6)
    assert got["start_state_us"] == pytest.approx(12.0, abs=0.03)
    assert got["start_kick_max_v"] == pytest.approx(1.62)
    assert got["before_nA"] == pytest.approx(20.0 * SAMPLED, rel=1e-5)
    assert got["pre_kick_max_v"] == 0.0
    assert got["final_vs_steady_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("before, after", [(20e-9, 20.6e-9), (20.6e-9, 20e-9)])
def test_power_cycle_fails_unless_it_ends_where_it_started(tmp_path, capsys, before, after):
    t = grid(566e-6)
    write(tmp_path / "power_cycle.dat", cycle_columns(t, cycle_current(t, before, after)))
    with pytest.raises(MeasureError, match="not the same state"):
        post.power_cycle_bench(tmp_path, 27.0)
    # 1.5 % apart, each way, is the same state, with its sign
    write(tmp_path / "power_cycle.dat",
          cycle_columns(t, cycle_current(t, before, before + 0.5 * (after - before))))
    post.power_cycle_bench(tmp_path, 27.0)
    gap = figures(capsys.readouterr().out)["final_vs_steady_pct"]
    assert gap == pytest.approx(100 * (0.5 * (before + after) / before - 1), abs=0.01)


def test_power_cycle_without_a_start_state_reads_zero(tmp_path, capsys):
    t = grid(566e-6)
    write(tmp_path / "power_cycle.dat", cycle_columns(t, cycle_current(t)))
    post.power_cycle_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["start_state_us"] == 0.0 and got["start_kick_max_v"] == 0.0


def test_power_cycle_refuses_a_circuit_not_steady_before_the_fall(tmp_path):
    t = grid(566e-6)
    current = cycle_current(t) + np.where(t <= FALL, 10e-9 * t / FALL, 0.0)   # still rising
    write(tmp_path / "power_cycle.dat", cycle_columns(t, current))
    with pytest.raises(MeasureError, match="not steady"):
        post.power_cycle_bench(tmp_path, 27.0)
    kick = np.where((t > 190e-6) & (t < FALL), 1.62, 0.0)                       # kick still high
    write(tmp_path / "power_cycle.dat", cycle_columns(t, cycle_current(t), kick))
    with pytest.raises(MeasureError, match="not low"):
        post.power_cycle_bench(tmp_path, 27.0)


def test_power_cycle_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.power_cycle_bench(tmp_path, 27.0)                                 # no file
    t = grid(566e-6)
    cols = cycle_columns(t, cycle_current(t))
    del cols["v(vsrc)"]
    write(tmp_path / "power_cycle.dat", cols)
    with pytest.raises(MeasureError, match="v\\(vsrc\\)"):
        post.power_cycle_bench(tmp_path, 27.0)
    (tmp_path / "power_cycle.dat").write_text("time v(vsrc) i(vm0)\n0 0 x\n")
    with pytest.raises(MeasureError):
        post.power_cycle_bench(tmp_path, 27.0)


def late_columns(t, noclock, final, ref_final, tau=10e-6):
    """case_clock_late.sp's file: out0 at `noclock` until the clock (60 us), then a rise to
    `final` with tau; the reference copy steady at ref_final."""
    current = np.where(t < 60e-6, noclock, final - (final - noclock) * np.exp(-(t - 60e-6) / tau))
    cols = power_up_columns(t, current)
    for k, name in enumerate(OUT):
        cols[f"i(vm{k}r)"] = ref_final + ripple(t, 0.01 * ref_final)
    cols["v(xref.vr)"] = np.full_like(t, 0.0634)
    cols["v(xref.kick)"] = np.zeros_like(t)
    cols["v(xref.fast)"] = np.zeros_like(t)
    return cols


def test_late_known_answer_against_its_reference_copy(tmp_path, capsys):
    t = grid(460e-6)
    write(tmp_path / "late.dat", late_columns(t, 5e-9, 20e-9, 20e-9))
    post.late_case(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["noclock_max_nA"] == pytest.approx(5.0 - 0.002, rel=1e-5)    # 0.2 nA sawtooth
    # from 5 nA to within 2 % of 20 nA with tau 10 us: tau ln(15 / 0.4) + T/2 from the clock
    assert got["settle_us"] == pytest.approx(1e6 * (10e-6 * math.log(15 / 0.4) + T / 2), abs=0.1)
    assert got["first_current_us"] == pytest.approx(1.0, abs=1e-6)   # 5 nA is over 2 nA already
    assert got["steady_nA"] == pytest.approx(20.0 * SAMPLED, rel=1e-5)
    assert got["final_vs_steady_pct"] == pytest.approx(0.0, abs=1e-3)
    write(tmp_path / "late.dat", late_columns(t, 5e-9, 20e-9, 20.6e-9))
    with pytest.raises(MeasureError, match="not the same state"):
        post.late_case(tmp_path, 27.0)


# --------------------------------------------------------------------------- core


def core_columns(t, branch, vr=0.0634):
    return {"time": t, "i(vddc)": -2 * branch + ripple(t, 0.02 * branch), "v(vr)": vr + ripple(t, 0.005)}


@pytest.mark.parametrize("branch, dev", [(22e-9, 10.0), (18e-9, -10.0)])
def test_core_known_answer_keeps_its_sign(tmp_path, capsys, branch, dev):
    write(tmp_path / "core.dat", core_columns(grid(170e-6), branch))
    post.core_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["iref_nA"] == pytest.approx(1e9 * branch, rel=1e-3)
    assert got["iref_dev_pct"] == pytest.approx(dev, abs=0.05)


def test_core_refuses_a_still_moving_vr_and_a_missing_file(tmp_path):
    t = grid(170e-6)
    cols = core_columns(t, 20e-9)
    cols["v(vr)"] = 0.05 + 100.0 * t                     # rising 0.1 mV/us
    write(tmp_path / "core.dat", cols)
    with pytest.raises(MeasureError):
        post.core_bench(tmp_path, 27.0)
    with pytest.raises(MeasureError):
        post.core_bench(tmp_path / "nowhere", 27.0)


# --------------------------------------------------------------------------- trim code step


def trim_step_columns(t, before, after, tau=10e-6, kick_after=0.0):
    """Steady at `before` until the step, then an exponential move to `after` with tau."""
    at = post.TRIM_STEP_AT
    i = np.where(t < at, before, after + (before - after) * np.exp(-np.clip(t - at, 0, None) / tau))
    cols = steady_columns(t, (before,) * 4)
    for name in OUT:
        cols[name] = i + ripple(t, 0.001 * before)
    cols["v(xdut.kick)"] = np.where(t > at + 20e-6, kick_after, 0.0)
    return cols


def write_trim_step(folder, before, lands, dest, tau=10e-6, kick_after=0.0):
    """The two files trim_step.sp writes: the stepped run (320 us, from `before` to `lands` at the
    step) and the steady run at the destination code (170 us at `dest`), with the same ripple."""
    write(folder / "trim_step.dat", trim_step_columns(grid(320e-6, dt=50e-9), before, lands, tau, kick_after))
    write(folder / "trim_step_dest.dat", trim_step_columns(grid(170e-6, dt=50e-9), dest, dest))


def fine_settling(tau, share=0.1):
    """Analytic settle_fine_us of an exponential approach a + s exp(-u/tau) after the step: its
    one-period average is a + s (tau/T)(exp(T/tau) - 1) exp(-u/tau) for u >= T, inside the band
    once that last term is under share |s| (share = 0.1 when the run lands on the steady value)."""
    return 1e6 * tau * math.log((tau / T) * math.expm1(T / tau) / share)


def end_value(before, lands, tau):
    """The mean of lands + (before - lands) exp(-u/tau) over the stepped run's last 20 us
    (u = 150 to 170 us after the step)."""
    return lands + (before - lands) * tau / 20e-6 * (math.exp(-150e-6 / tau) - math.exp(-170e-6 / tau))


# (before, destination): full scale up and down, and one LSB (about 1.9 %) up and down
STEPS = [(15e-9, 27e-9), (27e-9, 15e-9), (19.63e-9, 20e-9), (20e-9, 19.63e-9)]


@pytest.mark.parametrize("before, dest", STEPS)
def test_trim_step_known_answer_up_and_down(tmp_path, capsys, before, dest):
    for tau in (10e-6, 25e-6):
        write_trim_step(tmp_path, before, dest, dest, tau=tau)
        post.trim_step_bench(tmp_path, 27.0)
        got = figures(capsys.readouterr().out)
        assert got["before_nA"] == pytest.approx(1e9 * before, rel=1e-3)
        end = end_value(before, dest, tau)          # still 0.07 % short of dest at tau = 25 us
        assert got["final_nA"] == pytest.approx(1e9 * end, rel=1e-4)
        assert got["dest_nA"] == pytest.approx(1e9 * dest, rel=1e-4)
        assert got["end_vs_dest_pct"] == pytest.approx(100 * (end / dest - 1), abs=0.005)
        assert got["step_pct"] == pytest.approx(100 * (end / before - 1), abs=0.005)   # signed
        # to a tenth of the step: the analytic time, within one grid step (T/20) of the measurement
        assert got["settle_fine_us"] == pytest.approx(fine_settling(tau), abs=0.06)
        # to 2 % of the run's own end, which the approach has not quite reached; one LSB is
        # inside that band from the first period on, which is why settle_us cannot judge it
        if abs(dest / before - 1) > 0.02:
            share = (0.02 * end + abs(end - dest)) / abs(dest - before)
            assert got["settle_us"] == pytest.approx(fine_settling(tau, share), abs=0.06)
        else:
            assert got["settle_us"] == pytest.approx(1.0, abs=0.06)
        # overshoot against the run's own end: none, but for the approach still going on inside
        # the last 20 us at tau = 25 us (under 0.05 %)
        assert got["overshoot_pct"] <= 0.05 and got["kick_max_v"] == 0.0
        assert got["moved_pct"] == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("before, dest", STEPS[:2])
def test_trim_step_fine_band_is_measured_against_the_steady_run(tmp_path, capsys, before, dest):
    # The run lands 4 % of the step short of the steady value: the band (a tenth of the step
    # around the steady value) is entered later than one around its own end would be.
    lands = dest - 0.04 * (dest - before)
    write_trim_step(tmp_path, before, lands, dest)
    post.trim_step_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["end_vs_dest_pct"] == pytest.approx(100 * (lands / dest - 1), abs=0.01)
    assert got["settle_fine_us"] == pytest.approx(fine_settling(10e-6, 0.06 / 0.96), abs=0.06)
    assert got["settle_fine_us"] > fine_settling(10e-6) + 4.0


@pytest.mark.parametrize("off", [1.03, 0.97])
def test_trim_step_landing_off_the_steady_run_breaks_trim_step_end(tmp_path, capsys, off):
    # The stepped run lands 3 % off the steady run at the new code (a bit that did not follow
    # the step): end_vs_dest_pct reads that 3 %, with its sign, beyond the row's 0.5 %.
    write_trim_step(tmp_path, 15e-9, 27e-9 * off, 27e-9)
    post.trim_step_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["end_vs_dest_pct"] == pytest.approx(100 * (off - 1), abs=0.01)
    assert abs(got["end_vs_dest_pct"]) > 0.5


def test_trim_step_that_never_moves_fails(tmp_path, capsys):
    # The code steps one LSB but out0 stays where it was, while the steady run at the new code
    # sits 1.9 % higher. post raises (out0 never enters the band around the steady value), so
    # the run fails; the figures printed before that break trim_step_end (end_vs_dest_pct
    # -1.85 %) and trim_step_lsb_size (step_pct 0 against its 0.9 %) too.
    write_trim_step(tmp_path, 19.63e-9, 19.63e-9, 20e-9)
    with pytest.raises(MeasureError, match="never enters"):
        post.trim_step_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    assert got["end_vs_dest_pct"] == pytest.approx(100 * (19.63 / 20 - 1), abs=0.01)
    assert got["step_pct"] == pytest.approx(0.0, abs=0.01)
    assert "settle_fine_us" not in got


@pytest.mark.parametrize("dest", [20e-9, 20.02e-9, 19.98e-9])
def test_trim_step_with_no_step_to_settle_fails(tmp_path, capsys, dest):
    # Neither run moved (a dead code in both), or they are 0.1 % apart: a tenth of that step is
    # no band, and post raises rather than print a settling time.
    write_trim_step(tmp_path, 20e-9, dest, dest)
    with pytest.raises(MeasureError, match="no step to settle"):
        post.trim_step_bench(tmp_path, 27.0)
    assert "settle_fine_us" not in figures(capsys.readouterr().out)


def test_trim_step_kick_and_fast_are_printed_for_after_the_step_alone(tmp_path, capsys):
    write_trim_step(tmp_path, 15e-9, 27e-9, 27e-9, kick_after=0.15)
    post.trim_step_bench(tmp_path, 27.0)
    text = capsys.readouterr().out
    got = figures(text)
    assert got["kick_max_v"] == 0.15 and got["fast_max_v"] == 0.0
    # the steady-state checks print theirs under their own names, which no row reads
    assert [line.split(" = ")[0] for line in text.splitlines()].count("kick_max_v") == 1
    assert got["before_kick_max_v"] == 0.0 and got["dest_kick_max_v"] == 0.0


def test_trim_step_missing_column_fails(tmp_path):
    write_trim_step(tmp_path, 15e-9, 27e-9, 27e-9)
    t = grid(320e-6, dt=50e-9)
    cols = trim_step_columns(t, 15e-9, 27e-9)
    del cols["v(xdut.fast)"]
    write(tmp_path / "trim_step.dat", cols)
    with pytest.raises(MeasureError):
        post.trim_step_bench(tmp_path, 27.0)


def test_trim_step_missing_or_garbled_steady_run_fails(tmp_path):
    write_trim_step(tmp_path, 15e-9, 27e-9, 27e-9)
    dest = tmp_path / "trim_step_dest.dat"
    dest.unlink()
    with pytest.raises(MeasureError, match="trim_step_dest.dat"):
        post.trim_step_bench(tmp_path, 27.0)
    cols = steady_columns(grid(170e-6, dt=50e-9), (27e-9,) * 4)
    del cols["i(vm0)"]
    write(dest, cols)
    with pytest.raises(MeasureError, match="i\\(vm0\\)"):
        post.trim_step_bench(tmp_path, 27.0)
    dest.write_text("time i(vm0)\n0 1e-9\n1e-6 x\n")
    with pytest.raises(MeasureError):
        post.trim_step_bench(tmp_path, 27.0)


def test_trim_step_steady_run_still_moving_or_kicking_fails(tmp_path):
    write_trim_step(tmp_path, 15e-9, 27e-9, 27e-9)
    t = grid(170e-6, dt=50e-9)
    cols = steady_columns(t, (27e-9,) * 4)
    cols["i(vm0)"] = 27e-9 * (1 + 0.2 * t / t[-1])
    write(tmp_path / "trim_step_dest.dat", cols)
    with pytest.raises(MeasureError, match="not steady"):
        post.trim_step_bench(tmp_path, 27.0)
    write(tmp_path / "trim_step_dest.dat", steady_columns(t, (27e-9,) * 4, fast=1.8))
    with pytest.raises(MeasureError, match="not low"):
        post.trim_step_bench(tmp_path, 27.0)


# --------------------------------------------------------------------------- pulse


def ring(t, zeta, amp, f_ring=45e3):
    """amp * exp(-a u) sin(w u) from the pulse (u = t - PULSE_AT): the impulse response of a
    two-pole loop of damping zeta. Returns it with its first extreme (time after the pulse, value)."""
    u = np.maximum(t - post.PULSE_AT, 0.0)
    w = 2 * math.pi * f_ring
    a = zeta * w / math.sqrt(1 - zeta * zeta)
    t1 = math.atan(w / a) / w
    return amp * np.exp(-a * u) * np.sin(w * u), (t1, amp * math.exp(-a * t1) * math.sin(w * t1))


def hump(t, tau, amp):
    """amp (u/tau) exp(1 - u/tau) from the pulse: a monotone return, peak amp at tau, within 10 %
    of it from tau * 4.8897 (where x exp(1 - x) = 0.1 on the falling side)."""
    u = np.maximum(t - post.PULSE_AT, 0.0)
    return amp * (u / tau) * np.exp(1 - u / tau)


HUMP_TENTH = 4.889720169867429   # x exp(1 - x) = 0.1, x > 1


def pulse_file_columns(t, responses):
    """Three steady copies with the same clock ripple; responses[(copy, column)] is added to the
    copy's column (a column name with {} for the copy)."""
    cols = {"time": t}
    base = {"v(vd2{})": 0.41 + ripple(t, 6e-3), "v(x{}.vn)": 0.41 + ripple(t, 0.5e-3),
            "v(x{}.xamp.vcg)": 0.92 + ripple(t, 1.3e-3),
            "i(vm0{})": 20e-9 + ripple(t, 0.4e-9), "v(vr{})": 0.0634 + ripple(t, 5e-3),
            "v(x{}.kick)": np.zeros_like(t), "v(x{}.fast)": np.zeros_like(t)}
    for copy in "abc":
        for column, value in base.items():
            cols[column.format(copy)] = value + responses.get((copy, column), 0.0)
    return cols


def test_pulse_known_answers_per_copy_and_signal(tmp_path, capsys):
    # b (into vd2): vn takes a slow negative hump and vd2 the same hump plus a ring of zeta 0.4,
    # so that vd2 - vn is the ring alone; a monotone negative hump on vcg, a sign-swapped ring
    # of zeta 0.6 on out0. c (into vr): other shapes on each (vn unmoved), so a swapped copy or
    # signal shows.
    t = grid(250e-6)
    vd2_b, (vd2_t1, vd2_p1) = ring(t, 0.4, 1.5e-3)
    vn_b = hump(t, 4e-6, -0.18e-3)
    out0_b, (out0_t1, out0_p1) = ring(t, 0.6, -50e-12)
    vcg_c, (vcg_t1, vcg_p1) = ring(t, 0.25, 0.2e-3)
    responses = {("b", "v(vd2{})"): vd2_b + vn_b, ("b", "v(x{}.vn)"): vn_b,
                 ("b", "v(x{}.xamp.vcg)"): hump(t, 3e-6, -0.5e-3), ("b", "i(vm0{})"): out0_b,
                 ("c", "v(vd2{})"): hump(t, 2e-6, 0.19e-3), ("c", "v(x{}.xamp.vcg)"): vcg_c,
                 ("c", "i(vm0{})"): hump(t, 16e-6, -34e-12)}
    write(tmp_path / "pulse.dat", pulse_file_columns(t, responses))
    post.pulse_bench(tmp_path, 27.0)
    got = figures(capsys.readouterr().out)
    for copy in "abc":
        assert got[f"{copy}_vr_mv"] == pytest.approx(63.4, abs=0.1)   # the sampled sawtooth lowers it by 0.05
    # vd2 itself carries vn's hump too: its peak is that of the sum, and its undershoot is deeper
    both = vd2_b + vn_b
    assert got["vd2pulse_vd2_peak_mv"] == pytest.approx(1e3 * both[np.argmax(np.abs(both))], rel=1e-3)
    assert got["vd2pulse_vd2_undershoot"] > got["vd2pulse_vd2vn_undershoot"] + 0.05
    for name, zeta, t1, p1, scale in (("vd2pulse_vd2vn", 0.4, vd2_t1, vd2_p1, 1e3),
                                      ("vd2pulse_out0", 0.6, out0_t1, out0_p1, 1e12),
                                      ("vrpulse_vcg", 0.25, vcg_t1, vcg_p1, 1e3)):
        ratio = math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
        assert got[f"{name}_twin_gap_{'pa' if 'out0' in name else 'mv'}"] == pytest.approx(0.0, abs=1e-9)
        assert got[f"{name}_peak_{'pa' if 'out0' in name else 'mv'}"] == pytest.approx(scale * p1, rel=1e-3)
        assert got[f"{name}_peak_us"] == pytest.approx(1e6 * t1, abs=0.03)
        assert got[f"{name}_undershoot_us"] - got[f"{name}_peak_us"] == pytest.approx(1e6 / 90e3, abs=0.03)
        assert got[f"{name}_undershoot"] == pytest.approx(ratio, rel=3e-3)
        if tuple(name.split("_")) in post.PULSE_MARGIN:
            assert got[f"{name}_zeta"] == pytest.approx(zeta, abs=2e-3)
            assert got[f"{name}_pm_deg"] == pytest.approx(post.phase_margin_deg(zeta), abs=0.2)
            assert got[f"{name}_overdamped"] == 0
        else:   # not one loop's own error: no margin is read off its ratio
            assert f"{name}_zeta" not in got and f"{name}_pm_deg" not in got
    assert got["vd2pulse_vd2vn_pm_deg"] == pytest.approx(43.1, abs=0.2)
    for name, tau, amp, scale in (("vd2pulse_vcg", 3e-6, -0.5e-3, 1e3), ("vrpulse_vd2", 2e-6, 0.19e-3, 1e3),
                                  ("vrpulse_vd2vn", 2e-6, 0.19e-3, 1e3), ("vrpulse_out0", 16e-6, -34e-12, 1e12)):
        unit = "pa" if "out0" in name else "mv"
        assert got[f"{name}_peak_{unit}"] == pytest.approx(scale * amp, rel=1e-4)
        assert got[f"{name}_peak_us"] == pytest.approx(1e6 * tau, abs=0.03)
        assert got[f"{name}_settle_us"] == pytest.approx(1e6 * tau * HUMP_TENTH, abs=0.03)
        assert got[f"{name}_undershoot"] == 0
        assert f"{name}_undershoot_us" not in got
        if tuple(name.split("_")) in post.PULSE_MARGIN:
            assert got[f"{name}_zeta"] == 1
            assert got[f"{name}_pm_deg"] == pytest.approx(76.35, abs=0.01)
            assert got[f"{name}_overdamped"] == 1
        else:
            assert f"{name}_zeta" not in got and f"{name}_pm_deg" not in got


def test_pulse_twins_that_differ_before_the_pulse_fail(tmp_path):
    t = grid(250e-6)
    vd2_b, _ = ring(t, 0.4, 1.5e-3)
    responses = {("b", "v(vd2{})"): vd2_b + 10e-6,      # 10 uV apart from the start
                 ("b", "v(x{}.xamp.vcg)"): hump(t, 3e-6, -0.5e-3), ("b", "i(vm0{})"): hump(t, 10e-6, -50e-12),
                 ("c", "v(vd2{})"): hump(t, 2e-6, 0.19e-3), ("c", "v(x{}.xamp.vcg)"): hump(t, 10e-6, -0.2e-3),
                 ("c", "i(vm0{})"): hump(t, 16e-6, -34e-12)}
    write(tmp_path / "pulse.dat", pulse_file_columns(t, responses))
    with pytest.raises(MeasureError, match="twins differ"):
        post.pulse_bench(tmp_path, 27.0)


def test_pulse_without_a_response_or_without_settling_fails(tmp_path):
    t = grid(250e-6)
    write(tmp_path / "pulse.dat", pulse_file_columns(t, {}))    # no pulse reached any copy
    with pytest.raises(MeasureError, match="no response"):
        post.pulse_bench(tmp_path, 27.0)
    step = np.interp(t, [0, post.PULSE_AT, post.PULSE_AT + 1e-6, 1], [0, 0, 1e-3, 1e-3])  # stays moved
    write(tmp_path / "pulse.dat", pulse_file_columns(t, {("b", "v(vd2{})"): step}))
    with pytest.raises(MeasureError, match="never settles"):
        post.pulse_bench(tmp_path, 27.0)


def test_pulse_copy_not_steady_before_the_pulse_fails(tmp_path):
    t = grid(250e-6)
    kick = np.where(t > 140e-6, 1.8, 0.0)
    write(tmp_path / "pulse.dat", pulse_file_columns(t, {("c", "v(x{}.kick)"): kick}))
    with pytest.raises(MeasureError, match="not low"):
        post.pulse_bench(tmp_path, 27.0)


def test_pulse_missing_column_or_garbled_file_fails(tmp_path):
    t = grid(250e-6)
    cols = pulse_file_columns(t, {("b", "v(vd2{})"): ring(t, 0.4, 1.5e-3)[0]})
    del cols["v(xc.xamp.vcg)"]
    write(tmp_path / "pulse.dat", cols)
    with pytest.raises(MeasureError, match="not in header"):
        post.pulse_bench(tmp_path, 27.0)
    text = (tmp_path / "pulse.dat").read_text().splitlines()
    text[500] = text[500].replace(text[500].split()[2], "nan", 1)
    (tmp_path / "pulse.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        post.pulse_bench(tmp_path, 27.0)
    (tmp_path / "pulse.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.pulse_bench(tmp_path, 27.0)
