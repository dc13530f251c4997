"""Tests of scripts/c1_caps.py on a small hand-written netlist with known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from c1_caps import c1, read, report, value, wiring, CJ, CJSW, CJSWG  # noqa: E402

NETLIST = """* two groups only, the others absent
.subckt ptat_core c1t vss trim0 trim1
X0 c1t vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 c1g0 vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X2 c1g1 vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X3 c1g1 vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X5 c1t trim0 c1g0 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.42 as=0.05 ps=0.71 w=0.42 l=0.5
Cw0 c1g0 vss 1f
Cw1 c1g0 c1t 0.5f
Cw2 c1g1 c1g0 0.25f
Cw3 c1t vss 2e-15
.ends ptat_core
"""


def junction(area, perim, w=0.42):
    return CJ * area * 1e-12 + CJSW * (perim - w) * 1e-6 + CJSWG * w * 1e-6


def test_numbers_with_scale_letters():
    assert value("1f") == pytest.approx(1e-15)
    assert value("2.5e-18") == pytest.approx(2.5e-18)
    with pytest.raises(ValueError):
        value("f1")


def test_mim_wiring_and_junctions_per_net():
    wire, mim, junc = read(NETLIST.splitlines())
    unit = (2 * 1.5 * 1.5 + 0.19 * 6) * 1e-15
    assert mim["c1t"] == pytest.approx((50 + 0.19 * 20) * 1e-15)
    assert mim["c1g0"] == pytest.approx(unit)
    assert mim["c1g1"] == pytest.approx(2 * unit)
    assert "vss" not in mim                      # a dummy with both plates on vss
    assert wiring(wire, "c1g0") == pytest.approx(1.75e-15)
    assert junc["c1t"] == pytest.approx(junction(0.1, 1.42))
    assert junc["c1g0"] == pytest.approx(junction(0.05, 0.71))


def test_c1_counts_only_capacitance_leaving_the_nets_switched_on():
    wire, mim, junc = read(NETLIST.splitlines())
    base = mim["c1t"] + junc["c1t"] + 2e-15 + 0.5e-15
    assert c1(wire, mim, junc, 0) == pytest.approx(base)
    # group 0 on: its coupling to c1t is inside C1, its coupling to the group that is off is not
    assert c1(wire, mim, junc, 1) == pytest.approx(mim["c1t"] + junc["c1t"] + 2e-15
                                                   + mim["c1g0"] + junc["c1g0"] + 1e-15 + 0.25e-15)
    # both on: the coupling between them is inside C1 as well
    assert c1(wire, mim, junc, 3) - c1(wire, mim, junc, 1) == pytest.approx(mim["c1g1"] - 0.25e-15)


def test_report_names_code_14_and_the_range():
    lines = report(*read(NETLIST.splitlines()))
    assert any(line.startswith("C1 at code 14:") for line in lines)
    assert any(line.startswith("code 0:") for line in lines)
    assert any(line.startswith("code 31:") for line in lines)
