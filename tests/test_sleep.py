"""Tests of benches/post.py's sleep bench (stop_case, clock_stop) on synthetic files.

Each test writes stop.dat as benches/case_clock_stop.sp writes it (wrdata with wr_singlescale and
wr_vecnames: out0, the supply's current, vr, kick, fast and the clock's 0 to 1 V shape) into a
temporary run folder, runs the post step and reads the printed figures.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_post import write  # noqa: E402  (a waveform file as the decks write it)

T = 1e-6
DT = 25e-9                 # grid step: T / 40
STOP, LENGTH, WAKE = 150e-6, 1e-3, 200e-6   # the deck's times (benches/case_clock_stop.sp)
TAU = 10e-6                # the fall after the stop and the rise after the wake
# Where post.clock_stop finds the stop on this grid: the clock's last edge before it and its first
# edge after it, each a crossing of 0.5 halfway between two samples (half a grid step late).
EDGES = {0: (STOP - 0.5 * T + DT / 2, STOP + LENGTH + DT / 2),
         1: (STOP + DT / 2, STOP + LENGTH + 0.5 * T + DT / 2)}


def figures(text):
    """{name: [values in the order printed]}: power_up's end check prints kick_max_v and
    fast_max_v again after the stop's own."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found.setdefault(name.strip(), []).append(float(value))
    return found


def clock(t, level, stop=STOP, length=LENGTH):
    """The deck's clock (1 MHz; each period rises from 0 at its start, one grid step for the
    deck's 5 ns edge, and falls at its middle) held at level over the stop: from STOP (low) or
    STOP + T/4 (high, mid high phase), for length. The clock is at the held level at both ends."""
    phase = np.round(t / DT).astype(int) % round(T / DT)
    running = ((phase >= 1) & (phase <= round(T / DT) // 2)).astype(float)
    start = stop + 0.25 * T * level
    return np.where((t > start) & (t < start + length), float(level), running)


def sleep_columns(level=0, before=19e-9, low=0.1e-9, after=None, iq=(300e-9, 170e-9, 90e-9, 40e-9),
                  kick=None, fast=None, bumps=()):
    """Steady at `before` (1 % sawtooth ripple) until the stop, a fall toward `low` while stopped,
    the rise to `after` (default before) from the clock's return. iq: the supply's current before
    130 us, over the 20 periods before the stop, in the stop's first half and in its second half.
    kick and fast: (level, start, length) pulses from the stop, on an out0 raised to `before` x
    the factor of each of bumps (factor, start, length) over the same kind of window."""
    t = np.arange(0.0, STOP + LENGTH + WAKE + DT / 2, DT)
    after = before if after is None else after
    stop, back = EDGES[level]
    # a 1 MHz sawtooth whose samples average to zero over each period
    saw = (np.round(t / DT).astype(int) % round(T / DT) + 0.5) / round(T / DT) - 0.5
    fall = low + (before - low) * np.exp(-np.clip(t - stop, 0, None) / TAU)
    at_back = low + (before - low) * math.exp(-(back - stop) / TAU)
    rise = after + (at_back - after) * np.exp(-np.clip(t - back, 0, None) / TAU)
    out0 = np.where(t < stop, before + 0.01 * before * saw, np.where(t < back, fall, rise + 0.01 * after * saw))
    for factor, start, length in bumps:
        out0 = np.where((t >= stop + start) & (t < stop + start + length), factor * before, out0)
    middle = 0.5 * (stop + back)
    supply = -np.select([t < stop - 20 * T, t < stop, t < middle, t < back],
                        [iq[0], iq[1], iq[2], iq[3]], iq[1])

    def pulse(spec):
        if spec is None:
            return np.zeros_like(t)
        height, start, length = spec
        return np.where((t >= stop + start) & (t < stop + start + length), height, 0.0)

    return {"time": t, "i(vm0)": out0, "i(vsup)": supply, "v(xdut.vr)": 0.0634 + 0.005 * saw,
            "v(xdut.kick)": pulse(kick), "v(xdut.fast)": pulse(fast), "v(ck01)": clock(t, level)}


def wake_settle_us(before=19e-9, low=0.1e-9):
    """The analytic 2 % settling time of the one-period average of the rise from the clock's
    return: m(tk) = after - (after - low') (TAU/T)(e^(T/TAU) - 1) e^(-(tk - back)/TAU)."""
    gain = (TAU / T) * (math.exp(T / TAU) - 1.0)
    return 1e6 * TAU * math.log((before - low) * gain / (0.02 * before))


def run_post(tmp_path, capsys, columns, temp_c=27.0):
    write(tmp_path / "stop.dat", columns)
    post.stop_case(tmp_path, temp_c)
    return figures(capsys.readouterr().out)


# --------------------------------------------------------------------------- the stop itself


@pytest.mark.parametrize("level", [0, 1])
def test_clock_stop_finds_the_last_edge_before_and_the_first_after(level):
    t = np.arange(0.0, STOP + LENGTH + WAKE, DT)
    stop, back = post.clock_stop(t, clock(t, level))
    assert stop == pytest.approx(EDGES[level][0], abs=1e-12)
    assert back == pytest.approx(EDGES[level][1], abs=1e-12)


def test_clock_that_never_stops_or_stops_twice_or_never_returns_fails():
    t = np.arange(0.0, STOP + LENGTH + WAKE, DT)
    running = clock(t, 0, length=0.0)
    with pytest.raises(MeasureError, match="0 times"):
        post.clock_stop(t, running)
    twice = np.where((t > 600e-6) & (t < 700e-6), 0.0, clock(t, 0, length=300e-6))
    with pytest.raises(MeasureError, match="2 times"):
        post.clock_stop(t, twice)
    with pytest.raises(MeasureError, match="not returned"):
        post.clock_stop(t, clock(t, 1, length=2e-3))
    with pytest.raises(MeasureError, match="first edge"):
        post.clock_stop(t, np.where(t < 10e-6, 0.0, clock(t, 0)))
    with pytest.raises(MeasureError, match="edges"):
        post.clock_stop(t, np.zeros_like(t))


# --------------------------------------------------------------------------- known answers


@pytest.mark.parametrize("level", [0, 1])
def test_sleep_known_answer_at_either_level(tmp_path, capsys, level):
    got = run_post(tmp_path, capsys, sleep_columns(level=level))
    assert got["before_nA"] == [pytest.approx(19.0, rel=1e-4)]
    assert got["stopped_min_nA"] == [pytest.approx(0.1, abs=1e-3)]
    # no bump: the highest average is the first on the averages' grid (every T/20 from T) that
    # lies wholly inside the stop: 37.5 ns after the stop's edge on this grid, so the fall over
    # [37.5 ns, 1037.5 ns] from the stop
    first = 0.1 + 18.9 * (TAU / T) * math.exp(-37.5e-9 / TAU) * (1.0 - math.exp(-T / TAU))
    assert got["stopped_max_nA"] == [pytest.approx(first, abs=0.01)]
    assert got["sleep_peak_ratio"] == [pytest.approx(first / 19.0, rel=1e-3)]
    assert got["gate_max_v"] == [0.0]
    assert got["kick_max_v"][0] == 0.0 and got["fast_max_v"][0] == 0.0
    # iq over the 20 periods before the stop, not earlier; over the stop's second half alone
    # (each step of iq lies between two samples, so a window's end takes part of a ramp: 1e-3)
    assert got["iq_run_nA"] == [pytest.approx(170.0, rel=1e-3)]
    assert got["iq_sleep_nA"] == [pytest.approx(40.0, rel=1e-3)]
    assert got["target_nA"] == [pytest.approx(20.0, rel=1e-9)]
    # wake: from the clock's return, to 2 % of the end, within one grid step of the average
    assert got["settle_us"] == [pytest.approx(wake_settle_us(), abs=0.06)]
    assert got["final_vs_steady_pct"] == [pytest.approx(0.0, abs=1e-3)]


def test_a_stop_that_kicks_is_reported(tmp_path, capsys):
    """The kick fires 540 us into the stop for 20 us and out0 rises to 1.5 times its value before:
    the run is not failed (the rows judge it), and gate_max_v, kick_max_v and the peak say so."""
    columns = sleep_columns(kick=(1.8, 540e-6, 20e-6), fast=(0.9, 545e-6, 30e-6),
                            bumps=[(1.5, 541e-6, 20e-6)])
    got = run_post(tmp_path, capsys, columns)
    assert got["gate_max_v"] == [1.8]
    assert got["kick_max_v"][0] == 1.8 and got["fast_max_v"][0] == 0.9
    assert got["kick_max_v"][-1] == 0.0       # power_up's own check, at the run's end
    assert got["stopped_max_nA"] == [pytest.approx(28.5, rel=1e-6)]
    assert got["sleep_peak_ratio"] == [pytest.approx(1.5, rel=1e-3)]


@pytest.mark.parametrize("kick, fast", [(1.2, 0.7), (0.7, 1.2)])
def test_gate_is_the_higher_of_kick_and_fast_in_either_order(tmp_path, capsys, kick, fast):
    columns = sleep_columns(kick=(kick, 300e-6, 5e-6), fast=(fast, 700e-6, 5e-6))
    got = run_post(tmp_path, capsys, columns)
    assert got["kick_max_v"][0] == kick and got["fast_max_v"][0] == fast
    assert got["gate_max_v"] == [1.2]


@pytest.mark.parametrize("first, second", [(1.3, 1.1), (1.1, 1.3)])
def test_the_highest_average_in_the_stop_whichever_comes_first(tmp_path, capsys, first, second):
    columns = sleep_columns(bumps=[(first, 200e-6, 10e-6), (second, 700e-6, 10e-6)])
    got = run_post(tmp_path, capsys, columns)
    assert got["stopped_max_nA"] == [pytest.approx(19.0 * 1.3, rel=1e-6)]
    assert got["sleep_peak_ratio"] == [pytest.approx(1.3, rel=1e-3)]


def test_a_gate_after_the_clocks_return_is_not_the_stops(tmp_path, capsys):
    """A kick and fast at the wake (from the clock's return) are the power-up's, not the sleep's."""
    columns = sleep_columns()
    t = columns["time"]
    back = EDGES[0][1]
    columns["v(xdut.kick)"] = np.where((t > back + 0.1e-6) & (t < back + 20e-6), 1.8, 0.0)
    columns["v(xdut.fast)"] = np.where((t > back + 0.1e-6) & (t < back + 25e-6), 1.8, 0.0)
    got = run_post(tmp_path, capsys, columns)
    assert got["gate_max_v"] == [0.0]
    assert got["kick_max_v"][0] == 0.0 and got["fast_max_v"][0] == 0.0


# --------------------------------------------------------------------------- must fail


def test_a_wake_that_ends_elsewhere_fails(tmp_path):
    write(tmp_path / "stop.dat", sleep_columns(after=19.8e-9))     # 4 % above the value before
    with pytest.raises(MeasureError, match="not the same state"):
        post.stop_case(tmp_path, 27.0)


def test_a_supply_current_of_the_wrong_sign_fails(tmp_path):
    write(tmp_path / "stop.dat", sleep_columns(iq=(-300e-9, -170e-9, -90e-9, -40e-9)))
    with pytest.raises(MeasureError, match="not positive"):
        post.stop_case(tmp_path, 27.0)


def test_not_steady_before_the_stop_fails(tmp_path):
    columns = sleep_columns()
    t = columns["time"]
    # vr still rising by 3 % a 5 periods when the clock stops, steady after
    columns["v(xdut.vr)"] = columns["v(xdut.vr)"] * (1.0 + np.minimum(t, STOP) / STOP)
    write(tmp_path / "stop.dat", columns)
    with pytest.raises(MeasureError, match="not steady"):
        post.stop_case(tmp_path, 27.0)


@pytest.mark.parametrize("column", ["i(vsup)", "v(ck01)", "v(xdut.fast)", "i(vm0)"])
def test_a_missing_column_fails(tmp_path, column):
    columns = sleep_columns()
    del columns[column]
    write(tmp_path / "stop.dat", columns)
    with pytest.raises(MeasureError, match="not in header"):
        post.stop_case(tmp_path, 27.0)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.stop_case(tmp_path, 27.0)
    write(tmp_path / "stop.dat", sleep_columns())
    lines = (tmp_path / "stop.dat").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "stop.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        post.stop_case(tmp_path, 27.0)


def test_run_exits_nonzero_on_a_clock_that_never_stops(monkeypatch, tmp_path):
    columns = sleep_columns()
    columns["v(ck01)"] = clock(columns["time"], 0, length=0.0)
    write(tmp_path / "stop.dat", columns)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit) as stop:
        post.run(["post.py", "stop", str(tmp_path)])
    assert stop.value.code == 1
