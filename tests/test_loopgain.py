"""Tests of benches/loopgain.py (the loop bench's probe and margins) on loops of known gain, and of
benches/loop.py's cut of the cells."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import loopgain as lg  # noqa: E402
from measure import read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
COLS = ["frequency", "xr", "xi", "yr", "yi", "ir", "ii"]


def grid(lo=1.0, hi=1e9, per_decade=20):
    n = int(round(per_decade * math.log10(hi / lo))) + 1
    return np.logspace(math.log10(lo), math.log10(hi), n)


def probe_data(t, k):
    """The probe's vectors for a loop of return ratio t cut where Zout/Zin = k: the voltage run
    gives Tv = T (1 + k) + k, the current run Ti = T (1 + 1/k) + 1/k (vy = 1, vx = -Tv,
    i(Vp) = -1 / (Ti + 1))."""
    tv = t * (1 + k) + k
    ti = t * (1 + 1 / k) + 1 / k
    return -tv, np.ones_like(t), -1.0 / (ti + 1.0)


# --------------------------------------------------------------------------- the probe


def test_ngspice_probe_gives_the_known_loaded_loop():
    # tests/cases/loop_probe.sp: T = 666.67 / (1 + j f / 100 kHz), Ro/Rin = 0.5 on the two sides
    v = read_wrdata(CASES / "loop_probe_v.txt", COLS)
    i = read_wrdata(CASES / "loop_probe_i.txt", COLS)
    f = v["frequency"]
    t = lg.loop_gain(v["xr"] + 1j * v["xi"], v["yr"] + 1j * v["yi"], i["ir"] + 1j * i["ii"])
    want = (1000 * 2 / 3) / (1 + 1j * f / 1e5)
    assert np.max(np.abs(t / want - 1)) < 1e-4
    # neither injection alone gives it: the voltage run alone reads 1.5 T + 0.5
    tv = -(v["xr"] + 1j * v["xi"]) / (v["yr"] + 1j * v["yi"])
    assert abs(tv[0] / want[0]) == pytest.approx(1.5, rel=1e-3)
    m = lg.margins(f, t)
    assert m["t0_db"] == pytest.approx(20 * math.log10(666.67), abs=0.01)
    assert m["fc_hz"] == pytest.approx(1e5 * math.sqrt(666.67 ** 2 - 1), rel=0.01)
    assert m["pm_deg"] == pytest.approx(90.0, abs=0.2)
    assert "gm_db" not in m          # one pole: the phase never reaches -180 deg


@pytest.mark.parametrize("k", [0.5, 3.0])
def test_loop_gain_undoes_loading_on_either_side(k):
    f = grid()
    t = 100.0 / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e6)
    assert np.max(np.abs(lg.loop_gain(*probe_data(t, k)) / t - 1)) < 1e-9


# --------------------------------------------------------------------------- margins


def two_pole(f, a, p1, p2):
    return a / (1 + 1j * f / p1) / (1 + 1j * f / p2)


def exact_two_pole(a, p1, p2):
    """fc and phase margin of a / ((1 + s/p1)(1 + s/p2)), by bisection on the exact magnitude."""
    lo, hi = p1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        mag = a / math.hypot(1, mid / p1) / math.hypot(1, mid / p2)
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


@pytest.mark.parametrize("p2,pm_near", [(2e5, 66), (1e6, 84)])
def test_phase_margin_of_a_two_pole_loop(p2, pm_near):
    f = grid()
    a, p1 = 1000.0, 100.0
    fc, pm = exact_two_pole(a, p1, p2)
    m = lg.margins(f, two_pole(f, a, p1, p2))
    assert m["fc_hz"] == pytest.approx(fc, rel=0.005)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert m["pm_deg"] == pytest.approx(pm_near, abs=1.5)
    assert m["t0_db"] == pytest.approx(60.0, abs=1e-3)
    assert m["n_cross"] == 1


@pytest.mark.parametrize("a", [4.0, 2.0])
def test_gain_margin_of_a_three_pole_loop(a):
    # a / (1 + s/p)^3: the phase reaches -180 deg at p tan(60 deg), where |T| = a / 8
    f = grid()
    p = 1e4
    m = lg.margins(f, a / (1 + 1j * f / p) ** 3)
    assert m["f180_hz"] == pytest.approx(p * math.sqrt(3), rel=0.005)
    assert m["gm_db"] == pytest.approx(20 * math.log10(8 / a), abs=0.05)


def synthetic(f, mag_db, phase_deg):
    return 10 ** (mag_db / 20) * np.exp(1j * np.radians(phase_deg))


@pytest.mark.parametrize("first,second", [(-150.0, -120.0), (-120.0, -150.0)])
def test_worst_of_two_crossings_in_either_order(first, second):
    # |T| passes 1 downward at 1 kHz, back up, and down again at 100 kHz; the phase there is
    # `first` and `second`: the phase margin is the worse of the two, whichever comes first
    f = grid(1, 1e7)
    lf = np.log10(f)
    mag = np.interp(lf, [0, 3, 4, 4.5, 5, 7], [60, 0, -10, 10, 0, -40])
    phase = np.interp(lf, [0, 3, 5, 7], [0, first, second, -170])
    m = lg.margins(f, synthetic(f, mag, phase))
    assert m["n_cross"] == 3
    assert m["pm_deg"] == pytest.approx(180 + min(first, second), abs=0.5)
    assert m["fc_hz"] == pytest.approx(1e5, rel=0.01)


@pytest.mark.parametrize("gms", [(12.0, 6.0), (6.0, 12.0)])
def test_worst_gain_margin_in_either_order(gms):
    # the phase passes -180 deg at 10 kHz and again at 1 MHz, where |T| is -gms[0] and -gms[1] dB
    f = grid(1, 1e8)
    lf = np.log10(f)
    mag = np.interp(lf, [0, 3, 4, 5, 6, 8], [40, 0, -gms[0], -3, -gms[1], -60])
    phase = np.interp(lf, [0, 3, 4, 5, 6, 8], [0, -120, -180, -240, -180, -120])
    m = lg.margins(f, synthetic(f, mag, phase))
    assert m["gm_db"] == pytest.approx(min(gms), abs=0.05)
    assert m["f180_hz"] == pytest.approx(1e4 if gms[0] < gms[1] else 1e6, rel=0.01)


def test_positive_feedback_below_one_has_no_crossover():
    f = grid()
    t = -0.337 / (1 + 1j * f / 5e4)
    m = lg.margins(f, t)
    assert "fc_hz" not in m and "pm_deg" not in m
    assert m["t0"] == pytest.approx(0.337, rel=1e-6)
    assert m["t0_db"] == pytest.approx(20 * math.log10(0.337), abs=1e-3)
    assert abs(m["t0_phase_deg"]) == pytest.approx(180.0, abs=0.01)
    assert m["min_one_plus_t"] == pytest.approx(1 - 0.337, rel=1e-4)
    assert m["tmax"] == pytest.approx(0.337, rel=1e-6)
    # the same loop with the sign of negative feedback: |1 + T| is least at high frequency, 1
    m = lg.margins(f, -t)
    assert m["min_one_plus_t"] == pytest.approx(1.0, abs=1e-3)


def test_positive_feedback_that_crosses_one_is_refused():
    f = grid()
    with pytest.raises(lg.LoopError, match="positive feedback"):
        lg.margins(f, -3.0 / (1 + 1j * f / 5e4))


@pytest.mark.parametrize("bad", ["nan", "order", "length", "few", "zero"])
def test_garbled_input_fails(bad):
    f = grid()
    t = two_pole(f, 1000.0, 100.0, 1e6)
    if bad == "nan":
        t[5] = np.nan
    elif bad == "order":
        f = f[::-1]
    elif bad == "length":
        t = t[:-1]
    elif bad == "few":
        f, t = f[:2], t[:2]
    elif bad == "zero":
        t[3] = 0
    with pytest.raises(lg.LoopError):
        lg.margins(f, t)


def test_probe_not_in_the_loop_fails():
    f = grid()
    vx, vy, ivp = probe_data(two_pole(f, 10.0, 1e3, 1e6), 0.5)
    with pytest.raises(lg.LoopError):
        lg.loop_gain(vx, np.zeros_like(vy), ivp)
    with pytest.raises(lg.LoopError):
        lg.loop_gain(vx, vy, ivp[:-1])
    with pytest.raises(lg.LoopError):
        lg.loop_gain(vx, vy, ["a"] * len(ivp))


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.probe_gain(tmp_path, "local", "lo")


# --------------------------------------------------------------------------- the cut cells


CELLS = """* two cells as the sign-off gathers them
.subckt ptat_core vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr
X4 vn vgp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X34 vdd vgp vn vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X67 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
Cw1 vgp vn 1e-15
.ends ptat_core
.subckt ptat_amp vdd vss inp inn out vbn fast
X5 vcg inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=2
X8 out vcg inp vss sky130_fd_pr__nfet_01v8 w=4 l=1
X11 vcg vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
.ends ptat_amp
"""


def test_cut_moves_m3_and_mo_gates_only():
    text = loop.cut_cells(CELLS)
    assert ".subckt ptat_core_cut vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr m3g" in text
    assert "X4 vn m3g vdd vdd" in text and "X34 vdd m3g vn vdd" in text
    assert "X67 vgp vgp vdd vdd" in text           # M4, the diode, keeps vgp
    assert "Cw1 vgp vn 1e-15" in text
    assert ".subckt ptat_amp_cut vdd vss inp inn out vbn fast mog vcg" in text
    assert "X8 out mog inp vss" in text and "X11 vcg vss" in text and "X5 vcg inp tail" in text


@pytest.mark.parametrize("change", ["no_m3", "one_m3", "no_mo", "no_core", "twice", "no_ends"])
def test_cut_refuses_a_netlist_it_does_not_follow(change):
    text = CELLS
    if change == "no_m3":
        text = text.replace("X4 vn vgp", "X4 vn vdd").replace("X34 vdd vgp vn", "X34 vdd vdd vn")
    elif change == "one_m3":
        text = text.replace("X34 vdd vgp vn", "X34 vdd vgp vd2")
    elif change == "no_mo":
        text = text.replace("X8 out vcg inp", "X8 out vcg tail")
    elif change == "no_core":
        text = text.replace("ptat_core", "ptat_kore")
    elif change == "twice":
        text = text + text
    elif change == "no_ends":
        text = text.replace(".ends ptat_amp", "")
    with pytest.raises(loop.BenchError):
        loop.cut_cells(text)
