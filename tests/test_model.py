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
from measure import MeasureError                              # noqa: E402

FCLK = 1e6
T = 1.0 / FCLK
I_GRID = np.linspace(5e-9, 40e-9, 36)
# a core whose vgp falls linearly with I, and an output stage whose out0 is g times that I: then
# Iref = g I exactly (both tables linear)
VGP0, VGP_SLOPE = 0.9, 5e6          # V, V/A: vgp = 0.9 V - 5 mV/nA I (0.7 V at 40 nA)
VGP_GRID = np.linspace(0.6, 0.89, 30)


def flat(name, value):
    return pm.Curve(name, I_GRID, np.full(I_GRID.shape, value))


def vgp_curve():
    return pm.Curve("vgp", I_GRID, VGP0 - VGP_SLOPE * I_GRID)


def out0_curve(g):
    return pm.Curve("out0", VGP_GRID, g * (VGP0 - VGP_GRID) / VGP_SLOPE, x_name="vgp", x_unit="V")


def params(c1=0.3e-12, ca=1.2e-12, t1=0.5 * T, eps=0.0, vr=0.060, g=1.0, vr_loop=None,
           exp_slope=0.0, vr_core=None, out0=None, i_m4=None, vgp=None):
    return pm.Params(temp_c=27.0, fclk=FCLK, c1=c1, ca=ca, t1=t1, eps_inj=eps,
                     vr_core=vr_core if vr_core is not None else flat("VR", vr),
                     vr_loop=vr_loop if vr_loop is not None else flat("VR_loop", vr),
                     vgp=vgp if vgp is not None else vgp_curve(),
                     out0=out0 if out0 is not None else out0_curve(g),
                     i_m4=i_m4, exp_slope=exp_slope)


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
    {"vr_core": "VR"}, {"vgp": [0.8, 0.8]}, {"out0": "x"}, {"i_m4": 20e-9}, {"exp_slope": -1.0}])
def test_garbled_parameters_raise(change):
    with pytest.raises(pm.ModelError):
        params(**change)


def test_missing_parameter_raises():
    with pytest.raises(TypeError):
        pm.Params(temp_c=27.0, fclk=FCLK, c1=0.3e-12, ca=1.2e-12, t1=0.5 * T, eps_inj=0.0,
                  vr_core=flat("VR", 0.06), vr_loop=flat("VR_loop", 0.06))
    # no output table: the balance is found, Iref is refused
    p = pm.Params(temp_c=27.0, fclk=FCLK, c1=0.3e-12, ca=1e-3, t1=0.5 * T, eps_inj=0.0,
                  vr_core=flat("VR", 0.06), vr_loop=flat("VR_loop", 0.06), vgp=vgp_curve(),
                  exp_slope=0.0)
    assert pm.balance_current(p) == pytest.approx(18e-9, rel=1e-8)
    with pytest.raises(pm.ModelError):
        pm.solve(p)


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


def test_iref_is_out0_at_the_loops_vgp():
    # out0(vgp(I)) = g I: Iref and g follow the output table, in both directions
    for g in (0.95, 1.05):
        sol = pm.solve(params(ca=1e-3, g=g))
        assert sol.iref == pytest.approx(g * sol.i_vr, rel=1e-9)
        assert sol.g == pytest.approx(g, rel=1e-9)
        assert sol.vgp == pytest.approx(VGP0 - VGP_SLOPE * sol.i_vr, rel=1e-12)
        assert sol.i_m4 is None and sol.eps_m4 is None and sol.eps_out is None


def test_eps_split_between_m4_and_the_output():
    # M4 carries 0.95 I (the start-up's share of vr), the output gives 1.05 I: eps_m4 = -5 %,
    # eps_out = 1.05 / 0.95 - 1; swapped, the signs swap
    for m4, g in ((0.95, 1.05), (1.05, 0.95)):
        i_m4 = pm.Curve("I_M4", I_GRID, m4 * I_GRID)
        sol = pm.solve(params(ca=1e-3, g=g, i_m4=i_m4))
        assert sol.eps_m4 == pytest.approx(m4 - 1, rel=1e-9)
        assert sol.eps_out == pytest.approx(g / m4 - 1, rel=1e-9)
        assert sol.eps_off == pytest.approx(g - 1, rel=1e-9)      # VR_loop = VR


def test_vgp_outside_the_output_table_raises():
    narrow = pm.Curve("out0", [0.85, 0.89], [1e-9, 2e-9], x_name="vgp", x_unit="V")
    with pytest.raises(pm.ModelError):
        pm.solve(params(ca=1e-3, out0=narrow))            # vgp = 0.81 V at 18 nA


def test_relative_move():
    assert pm.relative_move(20e-9, 20.02e-9) == pytest.approx(1e-3, rel=1e-9)
    assert pm.relative_move(20.02e-9, 20e-9) == pytest.approx(0.02 / 20.02, rel=1e-9)
    for before, after in ((0.0, 1.0), (float("nan"), 1.0), (1.0, None)):
        with pytest.raises(pm.ModelError):
            pm.relative_move(before, after)


def one(y):
    """A block's Y at one frequency, as loop_transfer takes it (frequencies first)."""
    return np.asarray(y, dtype=complex)[None, :, :]


def test_loop_transfer_divider():
    # R = 1 kOhm from a to b, R1 = 1 kOhm from a to ground, R2 = 3 kOhm from b to ground:
    # driven at a, vb / va = R2 / (R + R2) = 0.75; driven at b, va / vb = R1 / (R + R1) = 0.5
    g, g1, g2 = 1e-3, 1e-3, 1 / 3e3
    blocks = [(["a", "b"], one([[g, -g], [-g, g]])), (["a"], one([[g1]])), (["b"], one([[g2]]))]
    assert pm.loop_transfer(blocks, ["a", "b"], "a", "b")[0] == pytest.approx(0.75, rel=1e-12)
    assert pm.loop_transfer(blocks, ["a", "b"], "b", "a")[0] == pytest.approx(0.5, rel=1e-12)


def test_loop_transfer_transconductor_and_load():
    # a block drawing gm va from b (Y[b, a] = gm), R2 at b, a load Y at b: vb / va = -gm R2 / (1 + Y R2);
    # the block does not look back (va / vb = 0 driven at b)
    gm, r2, y = 2e-6, 1e6, 1e-6 + 2e-6j
    blocks = [(["a", "b"], one([[0, 0], [gm, 0]])), (["b"], one([[1 / r2]])), (["a"], one([[1e-3]])),
              (["b"], one([[y]]))]
    got = pm.loop_transfer(blocks, ["a", "b"], "a", "b")[0]
    assert got == pytest.approx(-gm * r2 / (1 + y * r2), rel=1e-12)
    assert pm.loop_transfer(blocks, ["a", "b"], "b", "a")[0] == pytest.approx(0, abs=1e-15)
    # a block's pins in either order give the same answer
    swapped = [(["b", "a"], one([[0, gm], [0, 0]]))] + blocks[1:]
    assert pm.loop_transfer(swapped, ["a", "b"], "a", "b")[0] == pytest.approx(got, rel=1e-12)


@pytest.mark.parametrize("blocks, nodes, drive, probe", [
    ([(["a"], one([[1.0]]))], ["a", "b"], "a", "c"),                       # probe not a node
    ([(["a", "c"], one([[1, 0], [0, 1]]))], ["a", "b"], "a", "b"),          # pin not a node
    ([(["a"], np.ones((1, 2, 2)))], ["a", "b"], "a", "b"),                  # Y of the wrong shape
    ([(["a"], one([[float("nan")]])), (["b"], one([[1.0]]))], ["a", "b"], "a", "b"),
    ([(["a"], one([[1.0]]))], ["a", "b"], "a", "b"),                        # b floats: singular
    ([(["a"], one([[1.0]])), (["b"], np.ones((2, 1, 1)))], ["a", "b"], "a", "b"),   # counts differ
    ([], ["a", "b"], "a", "b"),
    ([(["a", "a"], one([[1, 0], [0, 1]]))], ["a", "b"], "a", "b")])
def test_loop_transfer_refuses_garbled_blocks(blocks, nodes, drive, probe):
    with pytest.raises(pm.ModelError):
        pm.loop_transfer(blocks, nodes, drive, probe)


def test_filter_device_figures():
    ut = pm.ut(27.0)
    # n_eff = ID / (gm UT): 20 nA at gm = 20 nA / (1.5 UT) gives 1.5
    assert pm.n_eff(20e-9, 20e-9 / (1.5 * ut), 27.0) == pytest.approx(1.5, rel=1e-12)
    assert pm.slope_factor(3e-7, 0.9e-7) == pytest.approx(1.3, rel=1e-12)
    # EKV: x = gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)): IC = 2 gives x = 0.5, IC = 0 gives x = 1
    for ic in (0.0, 0.19, 2.0, 10.0):
        x = 2 / (1 + math.sqrt(1 + 4 * ic))
        gm = x * 20e-9 / (1.3 * ut)
        assert pm.inversion_coefficient(gm, 20e-9, 1.3, 27.0) == pytest.approx(ic, abs=1e-12)
    # a higher gm/ID is a lower IC; beyond weak inversion's limit (x > 1) is refused
    assert (pm.inversion_coefficient(5e-7, 20e-9, 1.3, 27.0)
            < pm.inversion_coefficient(4e-7, 20e-9, 1.3, 27.0))
    with pytest.raises(pm.ModelError):
        pm.inversion_coefficient(1.1 * 20e-9 / (1.3 * ut), 20e-9, 1.3, 27.0)
    for bad in ((0.0, 1e-8), (3e-7, -1e-8), (float("nan"), 1e-8)):
        with pytest.raises(pm.ModelError):
            pm.slope_factor(*bad)
    with pytest.raises(pm.ModelError):
        pm.n_eff(20e-9, 0.0, 27.0)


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


def write_blk2(path, i_draw, t_high, edge=2e-9, cint=1e-12):
    """A block-2 waveform: phi1 high for t_high each period (linear edges), and the charge drawn
    from vr as Cint's voltage: i_draw T more in each period, drawn over 4 ns after each rise."""
    rows = []
    for k in range(8):
        t0 = k * T
        for t, v in ((t0, 0.0), (t0 + edge, 1.8), (t0 + edge + t_high - edge, 1.8),
                     (t0 + t_high + edge, 0.0)):
            rows.append((t, v))
    rows.append((8 * T, 0.0))
    times = sorted({t for t, _ in rows} | {k * T + s for k in range(8) for s in (1e-9, 3e-9, 5e-9)})
    phi = np.interp(times, [t for t, _ in rows], [v for _, v in rows])
    charge = []
    for t in times:
        k = math.floor(t / T + 1e-9)
        u = t - k * T
        share = min(max((u - 1e-9) / 4e-9, 0.0), 1.0)
        charge.append((k + share) * i_draw * T / cint)
    with open(path, "w") as out:
        out.write("time v(qvr) v(phi1)\n")
        for t, q, v in zip(times, charge, phi):
            out.write(f"{t:.12e} {q:.12e} {v:.12e}\n")


def test_blk2_reading(tmp_path):
    write_blk2(tmp_path / "blk2.dat", 20.7e-9, 497e-9)
    env = {"dir": tmp_path, "vdd": 1.8}
    i_avg, eps, t_share = mb.blk2_figures(env, 0.060, 0.33e-12)
    assert i_avg == pytest.approx(20.7e-9, rel=1e-6)
    assert eps == pytest.approx(20.7e-9 / (1e6 * 0.33e-12 * 0.060) - 1, rel=1e-5)
    assert t_share == pytest.approx(497e-9, rel=1e-6)
    # the meter's capacitance comes from the deck (1 pF); another meter scales the current
    assert mb.deck_cap("blk2_inj.sp", "Cint") == pytest.approx(1e-12)
    write_blk2(tmp_path / "blk2.dat", 20.7e-9, 497e-9, cint=2e-12)
    i_avg, _, _ = mb.blk2_figures(env, 0.060, 0.33e-12, cint=2e-12)
    assert i_avg == pytest.approx(20.7e-9, rel=1e-6)


def test_blk2_reading_fails_without_phases(tmp_path):
    path = tmp_path / "blk2.dat"
    with open(path, "w") as out:
        out.write("time v(qvr) v(phi1)\n")
        for t in np.linspace(0, 8 * T, 50):
            out.write(f"{t:.12e} {t * 2e-8 / 1e-12:.12e} 0\n")
    with pytest.raises(mb.BenchError):
        mb.blk2_figures({"dir": tmp_path, "vdd": 1.8}, 0.060, 0.33e-12)


def test_blk2_reading_fails_on_the_old_columns(tmp_path):
    path = tmp_path / "blk2.dat"
    with open(path, "w") as out:
        out.write("time i(vvr) v(phi1)\n")
        for t in np.linspace(0, 8 * T, 50):
            out.write(f"{t:.12e} -2e-8 0\n")
    with pytest.raises(MeasureError):
        mb.blk2_figures({"dir": tmp_path, "vdd": 1.8}, 0.060, 0.33e-12)


def test_charge_rate():
    t = np.linspace(0.0, 8e-6, 801)
    q = 3e-8 * t + 1e-15 * np.sin(2 * np.pi * 1e6 * t)      # a ripple of whole periods
    assert mb.charge_rate(t, q, 3e-6, 8e-6) == pytest.approx(3e-8, rel=1e-9)
    assert mb.charge_rate(t, -q, 3e-6, 8e-6) == pytest.approx(-3e-8, rel=1e-9)
    for t0, t1 in ((-1e-6, 2e-6), (3e-6, 9e-6), (5e-6, 4e-6)):
        with pytest.raises(mb.BenchError):
            mb.charge_rate(t, q, t0, t1)


def test_deck_cap_refuses_a_missing_or_repeated_line():
    with pytest.raises(mb.BenchError):
        mb.deck_cap("blk2_inj.sp", "Cnone")
    with pytest.raises(mb.BenchError):
        mb.deck_cap("core_ports.sp", "Cint")


def test_stand_from_shares_of_m2():
    op = mb.Op(i_vr=21e-9, vr=0.063, vn=0.41, vgp=0.8, i_m2=20e-9)
    s = mb.stand_from(op, 6.5e-4, 1e-9, 2e-12, -1e-12, -13e-12)
    assert (s.voff, s.k_vr, s.k_vn) == (6.5e-4, pytest.approx(0.05), pytest.approx(1e-4))
    assert s.k_vgp == pytest.approx(-14e-12 / 20e-9)
    # a fault that sinks from vr gives a negative share
    assert mb.stand_from(op, 0.0, -4e-9, 0.0, 0.0, 0.0).k_vr == pytest.approx(-0.2)
    with pytest.raises(mb.BenchError):
        mb.stand_from(mb.Op(21e-9, 0.063, 0.41, 0.8, 0.0), 0.0, 1e-9, 0.0, 0.0, 0.0)


def write_core(path, voff=6.5e-4, vd2_error=0.0):
    i = np.arange(10e-9, 36.01e-9, 0.5e-9)
    vn = 0.41 + 0.034 * np.log(i / 20e-9)
    with open(path, "w") as out:
        out.write("i-sweep v(vr) v(vn) v(vgp) v(vd2) i(vmo)\n")
        for k in range(i.size):
            out.write(f"{i[k]:.10e} {0.063:.10e} {vn[k]:.10e} {0.8 - 0.01 * k:.10e} "
                      f"{vn[k] + voff + vd2_error:.10e} {0.95 * i[k]:.10e}\n")


def test_core_table(tmp_path):
    write_core(tmp_path / "core.dat")
    stand = mb.Stand(voff=6.5e-4, k_vr=0.05, k_vgp=-1e-3)
    core = mb.CoreTable(tmp_path / "core.dat", 27.0, stand)
    assert core.i_m2(20e-9) == pytest.approx(19e-9, rel=1e-9)
    assert core.i_m4(20e-9) == pytest.approx(19e-9 * 1.001, rel=1e-9)
    op = core.op(20.25e-9)
    assert op.vgp == pytest.approx(0.8 - 0.01 * 20.5, rel=1e-9)
    # vd2 not at vn + Voff: the controlled source did not hold, the table is refused
    write_core(tmp_path / "bad.dat", vd2_error=1e-4)
    with pytest.raises(mb.BenchError):
        mb.CoreTable(tmp_path / "bad.dat", 27.0, stand)
    with pytest.raises(mb.BenchError):
        mb.CoreTable(tmp_path / "core.dat", 27.0, mb.Stand(voff=0.0))


def test_out0_curve_takes_either_order():
    up = mb.out0_curve("o", [0.7, 0.8, 0.9], [30e-9, 20e-9, 10e-9])
    down = mb.out0_curve("o", [0.9, 0.8, 0.7], [10e-9, 20e-9, 30e-9])
    assert up(0.75) == down(0.75) == pytest.approx(25e-9)
    with pytest.raises(pm.ModelError):
        up(0.95)
    with pytest.raises(mb.BenchError):
        mb.out0_curve("o", [0.7, 0.8], [1e-9])


def test_read_complex(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("frequency y_re y_im\n1e6 1.5e-6 -2e-7\n2e6 1e-6 3e-7\n3e6 0 1e-7\n")
    freqs, got = mb.read_complex(path, ["y"])
    assert list(freqs) == [1e6, 2e6, 3e6]
    assert got["y"][0] == pytest.approx(1.5e-6 - 2e-7j) and got["y"][1] == pytest.approx(1e-6 + 3e-7j)
    with pytest.raises(MeasureError):
        mb.read_complex(path, ["z"])
    lines = mb.complex_parts([("y", "-i(vgp)")], "ac.dat")
    assert lines == ["let y = -i(vgp)", "let y_re = real(y)", "let y_im = imag(y)",
                     "wrdata ac.dat y_re y_im"]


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
