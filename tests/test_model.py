"""Tests of the model (model/ptat_model.py), its netlist reader (model/core_netlist.py) and the
command bench's own measurements (model/model_bench.py), each on a case with a known answer.

Run: python3 -m pytest -q tests/test_model.py (no simulator needed).
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import ptat_model as pm                                       # noqa: E402
from core_netlist import NetlistError, read_caps, read_caps_file, spice_number  # noqa: E402
import model_bench as mb                                      # noqa: E402

FCLK = 1e6
T = 1.0 / FCLK
I_GRID = np.linspace(5e-9, 40e-9, 36)


def flat(name, value):
    return pm.Curve(name, I_GRID, np.full(I_GRID.shape, value))


def params(c1=0.3e-12, ca=1.2e-12, t1=0.5 * T, eps=0.0, vr=0.060, g=1.0, vr_loop=None,
           exp_slope=0.0, vr_core=None, gain=None):
    return pm.Params(temp_c=27.0, fclk=FCLK, c1=c1, ca=ca, t1=t1, eps_inj=eps,
                     vr_core=vr_core if vr_core is not None else flat("VR", vr),
                     vr_loop=vr_loop if vr_loop is not None else flat("VR_loop", vr),
                     gain=gain if gain is not None else flat("g", g), exp_slope=exp_slope)


# --------------------------------------------------------------------------- the model


def test_thermal_voltage():
    # kT/q at 300.15 K: 1.380649e-23 * 300.15 / 1.602176634e-19
    assert pm.ut(27.0) == pytest.approx(0.0258649, rel=1e-5)


def test_large_ca_no_corrections_gives_vr_fclk_c1():
    # CA -> infinity, eps = 0, g = 1, VR_loop = VR: Iref = VR fclk C1 = 60 mV * 1 MHz * 0.3 pF
    for slope in (0.0, None):              # with and without M2's exponential correction
        sol = pm.solve(params(ca=1e-3, exp_slope=slope))
        assert sol.iref == pytest.approx(18e-9, rel=1e-8)
        assert sol.iref_first_order == pytest.approx(18e-9, rel=1e-8)


def test_sawtooth_by_hand():
    # T1 = T2 = T/2, eps = 0, no exponential: <vr> = (I T / C1) (1 + C1^2 / (8 CA (CA + C1))).
    # C1 = 0.3 pF, CA = 1.2 pF: factor 1 + 0.09 / 14.4 = 1.00625, so I = 18 nA / 1.00625.
    sol = pm.solve(params())
    assert sol.iref == pytest.approx(18e-9 / 1.00625, rel=1e-9)
    saw = sol.saw
    assert saw.v_s == pytest.approx(sol.i_vr * T / 0.3e-12, rel=1e-12)
    assert saw.v_avg == pytest.approx(0.060, rel=1e-9)
    # the share's step is the whole peak-to-peak: C1 v_pk / (CA + C1)
    assert saw.step == pytest.approx(0.3e-12 * saw.v_pk / 1.5e-12, rel=1e-12)
    # and the first-order form (VR_s = VR v_s / <vr>) agrees with the exact one here
    assert sol.vr_s == pytest.approx(0.060 / 1.00625, rel=1e-9)


def test_exponential_correction_is_a_var_over_2():
    p = params(exp_slope=None)              # a = ln 8 / VR = 34.66 /V
    sol = pm.solve(p)
    a = math.log(8) / 0.060
    assert sol.saw.v_avg - sol.v_eff == pytest.approx(a * sol.saw.var / 2, rel=0.05)
    assert sol.saw.v_avg > sol.v_eff


def test_signs():
    base = pm.solve(params(ca=1e-3)).iref
    # injection that draws more charge per period raises Iref, by its own share
    assert pm.solve(params(ca=1e-3, eps=0.02)).iref / base == pytest.approx(1.02, rel=1e-9)
    assert pm.solve(params(ca=1e-3, eps=-0.02)).iref < base
    # an output gain above 1 raises Iref; a higher VR_loop raises Iref
    assert pm.solve(params(ca=1e-3, g=1.05)).iref / base == pytest.approx(1.05, rel=1e-9)
    higher = pm.solve(params(ca=1e-3, vr_loop=flat("VR_loop", 0.063)))
    assert higher.iref / base == pytest.approx(1.05, rel=1e-9)
    assert higher.eps_off == pytest.approx(0.05, rel=1e-9)


def test_unequal_phases_in_both_orders():
    # the longer phase with CA alone lifts <vr> above v_s more: T1 = 0.3 T lowers Iref below
    # T1 = 0.7 T; <vr> - v_s = (I / 2T) (T2^2 / CA - T1^2 / (CA + C1))
    short, long = pm.solve(params(t1=0.3 * T)), pm.solve(params(t1=0.7 * T))
    assert short.iref < long.iref
    for sol, t1 in ((short, 0.3 * T), (long, 0.7 * T)):
        t2 = T - t1
        gap = sol.i_vr / (2 * T) * (t2 ** 2 / 1.2e-12 - t1 ** 2 / 1.5e-12)
        assert sol.saw.v_avg - sol.saw.v_s == pytest.approx(gap, rel=1e-9)


@pytest.mark.parametrize("change", [
    {"c1": float("nan")}, {"c1": -1e-12}, {"c1": 0.0}, {"c1": None}, {"c1": "0.3p"},
    {"ca": float("inf")}, {"t1": T}, {"t1": 0.0}, {"eps": 0.7}, {"eps": float("nan")},
    {"vr_core": "VR"}, {"gain": [1.0, 1.0]}, {"exp_slope": -1.0}])
def test_garbled_parameters_raise(change):
    with pytest.raises(pm.ModelError):
        params(**change)


def test_missing_parameter_raises():
    with pytest.raises(TypeError):
        pm.Params(temp_c=27.0, fclk=FCLK, c1=0.3e-12, ca=1.2e-12, t1=0.5 * T, eps_inj=0.0,
                  vr_core=flat("VR", 0.06), vr_loop=flat("VR_loop", 0.06))


@pytest.mark.parametrize("i, y", [
    ([1e-9], [0.06]), ([1e-9, 2e-9], [0.06]), ([2e-9, 1e-9], [0.06, 0.06]),
    ([1e-9, 1e-9], [0.06, 0.06]), ([1e-9, 2e-9], [0.06, float("nan")]), ([0.0, 1e-9], [0.06, 0.06]),
    ([1e-9, "x"], [0.06, 0.06])])
def test_garbled_tables_raise(i, y):
    with pytest.raises(pm.ModelError):
        pm.Curve("t", i, y)


def test_table_refuses_to_extrapolate():
    curve = flat("VR", 0.06)
    assert curve(20e-9) == 0.06
    with pytest.raises(pm.ModelError):
        curve(41e-9)
    with pytest.raises(pm.ModelError):
        curve(float("nan"))


def test_no_operating_point_in_the_tables_raises():
    # VR_loop so high that I would have to be ~100 nA, beyond the tables
    with pytest.raises(pm.ModelError):
        pm.solve(params(vr_loop=flat("VR_loop", 0.3)))


def test_ripple_of_a_pure_sawtooth_fundamental():
    # T1 -> 0: vr is a ramp of peak-to-peak A and a drop; its fundamental has amplitude A / pi.
    # One harmonic through a real transfer h gives out0's peak-to-peak 2 h A / pi.
    p = params(t1=1e-4 * T)
    sol = pm.solve(p)
    h = 2e-6                                              # A/V
    amp = sol.saw.v_pk - sol.saw.v0
    got = pm.ripple_estimate_pct(p, sol, [FCLK], [h])
    assert got == pytest.approx(100 * 2 * h * amp / math.pi / sol.iref, rel=2e-3)
    # the phase of the transfer does not change a one-harmonic peak-to-peak; its size does
    assert pm.ripple_estimate_pct(p, sol, [FCLK], [1j * h]) == pytest.approx(got, rel=1e-3)
    assert pm.ripple_estimate_pct(p, sol, [FCLK], [2 * h]) == pytest.approx(2 * got, rel=1e-9)


@pytest.mark.parametrize("freqs, h", [([2e6], [1e-6]), ([1e6, 3e6], [1e-6, 1e-6]),
                                      ([1e6], [float("nan")]), ([], [])])
def test_ripple_refuses_garbled_transfer(freqs, h):
    p = params()
    sol = pm.solve(p)
    with pytest.raises(pm.ModelError):
        pm.ripple_estimate_pct(p, sol, freqs, h)


def test_corner_frequency():
    # 20 nA / (2 pi 1.5 * 25.8649 mV * 1 pF) = 82.045 kHz
    assert pm.corner_frequency(20e-9, 1.5, 27.0, 1e-12) == pytest.approx(82045, rel=1e-4)
    with pytest.raises(pm.ModelError):
        pm.corner_frequency(20e-9, 0.0, 27.0, 1e-12)


# --------------------------------------------------------------------------- netlist reader


def test_reads_schematic_form():
    caps = read_caps_file(CASES / "model_core_schematic.spice", 14)
    assert caps.top == "c1t"
    assert caps.base_units == 2
    assert caps.group_units == {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}
    assert caps.c1_units == {(5.0, 5.0): 2, (1.5, 1.5): 2 + 4 + 8}
    assert caps.ca_units == {(25.0, 25.0): 2}
    assert caps.c1_wire == 0.0
    # every code in both directions: the units on are the code's own
    for code in (0, 1, 16, 17, 31):
        units = read_caps_file(CASES / "model_core_schematic.spice", code).c1_units.get((1.5, 1.5), 0)
        assert units == code


def test_reads_extracted_form_by_topology():
    caps = read_caps_file(CASES / "model_core_extracted.spice", 14)
    assert caps.top == "a_120_40#"
    assert caps.groups == {}
    assert caps.c1_units == {(6.22, 6.22): 2}
    assert caps.c1_wire == pytest.approx(3.2e-17 + 5e-15 + 3e-16, rel=1e-12)
    assert caps.ca_units == {(25.0, 25.0): 1}
    assert caps.ca_wire == pytest.approx(1.3e-13 + 9e-15, rel=1e-12)


def test_reads_the_committed_cell():
    caps = read_caps_file(ROOT / "cells" / "ptat_core.spice", 14)
    assert caps.top == "c1t"
    assert caps.group_units == {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}
    assert sum(caps.c1_units.values()) == caps.base_units + 14


@pytest.mark.parametrize("case", ["model_core_no_ends", "model_core_bad_size", "model_core_no_s2",
                                  "model_core_trim_open"])
def test_garbled_netlists_fail(case):
    with pytest.raises(NetlistError):
        read_caps_file(CASES / f"{case}.spice", 14)


@pytest.mark.parametrize("case", ["empty.txt", "binary_junk.txt", "good.txt", "no_such_file.spice"])
def test_not_a_netlist_fails(case):
    with pytest.raises(NetlistError):
        read_caps_file(CASES / case, 14)


@pytest.mark.parametrize("code", [-1, 32, 14.0, "14", None])
def test_garbled_code_fails(code):
    with pytest.raises(NetlistError):
        read_caps_file(CASES / "model_core_schematic.spice", code)


def test_subckt_twice_fails():
    text = (CASES / "model_core_schematic.spice").read_text()
    with pytest.raises(NetlistError):
        read_caps(text + text, 14)


def test_spice_numbers():
    assert spice_number("6.27887e-15") == 6.27887e-15
    assert spice_number("3f") == pytest.approx(3e-15)
    assert spice_number("2.5pF") == pytest.approx(2.5e-12)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("1m") == pytest.approx(1e-3)
    for bad in ("{5*1}", "nan", "", "5e-1x5", "f3"):
        with pytest.raises(NetlistError):
            spice_number(bad)


# --------------------------------------------------------------------------- the bench's readings


def test_printed_values():
    log = "noise_out0 = 7.5e-11\nother = 1\n  iop_out0 = 1.9e-08  \n"
    assert mb.printed(log, ["noise_out0", "iop_out0"], "t") == {"noise_out0": 7.5e-11,
                                                                  "iop_out0": 1.9e-08}
    with pytest.raises(mb.BenchError):
        mb.printed(log, ["missing"], "t")
    with pytest.raises(mb.BenchError):
        mb.printed(log + "other = 2\n", ["other"], "t")
    with pytest.raises(mb.BenchError):
        mb.printed("x = nan\n", ["x"], "t")


def test_pole_fit():
    # one pole at 16 kHz: |H(1 MHz)| / |H(0)| = 1 / sqrt(1 + (1e6 / 16e3)^2)
    mag = 1.0 / math.sqrt(1.0 + (1e6 / 16e3) ** 2)
    assert mb.pole_hz(1.0, mag, 1e6) == pytest.approx(16e3, rel=1e-9)
    with pytest.raises(mb.BenchError):
        mb.pole_hz(1.0, 1.0, 1e6)


def write_blk2(path, i_draw, t_high, edge=2e-9):
    """A block-2 waveform: phi1 high for t_high each period (linear edges), and a current drawn
    from vr of i_draw on average: a spike of charge i_draw T at each phi1 rise."""
    rows = []
    for k in range(8):
        t0 = k * T
        for t, v in ((t0, 0.0), (t0 + edge, 1.8), (t0 + edge + t_high - edge, 1.8),
                     (t0 + t_high + edge, 0.0)):
            rows.append((t, v))
    rows.append((8 * T, 0.0))
    times = sorted({t for t, _ in rows} | {k * T + s for k in range(8) for s in (1e-9, 3e-9, 5e-9)})
    phi = np.interp(times, [t for t, _ in rows], [v for _, v in rows])
    # triangle of current 4 ns wide after each rise: area i_draw * T
    cur = []
    for t in times:
        u = t - math.floor(t / T + 1e-9) * T
        peak = i_draw * T / 2e-9
        cur.append(-(peak * (1 - abs(u - 3e-9) / 2e-9)) if 1e-9 <= u <= 5e-9 else 0.0)
    with open(path, "w") as out:
        out.write("time i(vvr) v(phi1)\n")
        for t, i, v in zip(times, cur, phi):
            out.write(f"{t:.12e} {i:.12e} {v:.12e}\n")


def test_blk2_reading(tmp_path):
    write_blk2(tmp_path / "blk2.dat", 20.7e-9, 497e-9)
    env = {"dir": tmp_path, "vdd": 1.8}
    i_avg, eps, t_share = mb.blk2_figures(env, 0.060, 0.33e-12)
    assert i_avg == pytest.approx(20.7e-9, rel=1e-6)
    assert eps == pytest.approx(20.7e-9 / (1e6 * 0.33e-12 * 0.060) - 1, rel=1e-5)
    assert t_share == pytest.approx(497e-9, rel=1e-6)


def test_blk2_reading_fails_without_phases(tmp_path):
    path = tmp_path / "blk2.dat"
    with open(path, "w") as out:
        out.write("time i(vvr) v(phi1)\n")
        for t in np.linspace(0, 8 * T, 50):
            out.write(f"{t:.12e} -2e-8 0\n")
    with pytest.raises(mb.BenchError):
        mb.blk2_figures({"dir": tmp_path, "vdd": 1.8}, 0.060, 0.33e-12)


def test_whole_deck_is_main_with_absolute_includes():
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
           "dir": Path("/run")}
    text = mb.whole_deck(env, 14)
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert f".include {ROOT / 'benches' / 'inc' / 'harness.spice'}" in text
    assert "set num_threads=1" in text and ".param trim_code = 14" in text
    assert "\n.include inc/" not in text and "../cells" not in text
    main = (ROOT / "benches" / "main.sp").read_text()
    for line in ("tran 2n 170u 0 20n", "Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)", "Vsup vsrc 0 {vdd}"):
        assert line in main and line in text
    with pytest.raises(Exception):
        mb.whole_deck(env, 32)


def test_fill_refuses_a_left_placeholder():
    assert mb.fill("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(mb.BenchError):
        mb.fill("a @X@ @Y@", {"X": 1})


def test_trim_lines_follow_the_code():
    ports = ["vdd", "vss", "trim0", "trim1", "trim2", "trim3", "trim4"]
    lines = mb.trim_lines(ports, 14).splitlines()
    assert lines == ["Rt0 0 trim0 1k", "Rt1 vdd trim1 1k", "Rt2 vdd trim2 1k", "Rt3 vdd trim3 1k",
                     "Rt4 0 trim4 1k"]
    assert mb.core_instance(["vdd", "vss", "vr"]) == "xcore vdd 0 vr ptat_core"
