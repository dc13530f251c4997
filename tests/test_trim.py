"""Tests of benches/trim.py: C1 by code from a cell netlist, the Iref law, and the code it picks."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from trim import C1Table, NetlistError, code_for, iref_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SMALL = (CASES / "core_trim_small.spice").read_text()
BASE = 2e-15 * 50 + 0.19e-15 * 30 + 1e-15      # the 10 x 5 MIM with its edge, and the 1 fF wire
CA = 2e-15 * 1000 + 0.19e-15 * 140


def test_c1_by_code_known_answer():
    table = C1Table(SMALL)
    assert table.ca == pytest.approx(CA)
    assert table.c1(0) == pytest.approx(BASE)
    assert table.c1(1) == pytest.approx(BASE + 5e-15)
    assert table.c1(8) == pytest.approx(BASE + 40e-15)       # the switch written source first
    assert table.c1(14) == pytest.approx(BASE + 70e-15)
    assert table.c1(31) == pytest.approx(BASE + 155e-15)


def test_bad_codes_are_refused():
    table = C1Table(SMALL)
    for code in (-1, 32, 3.0, "3"):
        with pytest.raises(ValueError):
            table.c1(code)


def test_a_netlist_without_what_the_calculation_needs_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        C1Table(SMALL.replace("ptat_core", "other_cell"))
    with pytest.raises(NetlistError, match="trim\\[2\\]"):
        C1Table(SMALL.replace("trim2 a_3#", "trimx a_3#"))
    with pytest.raises(NetlistError, match="no capacitor"):
        C1Table(SMALL.replace("C4 a_5# vss 80f", ""))
    with pytest.raises(NetlistError, match="CA"):
        C1Table(SMALL.replace("X7 vr vss", "X7 vx vss"))
    with pytest.raises(NetlistError, match="not a number"):
        C1Table(SMALL.replace("l=20 w=50", "l=20 w=fifty"))
    with pytest.raises(NetlistError, match=".ends"):
        C1Table(SMALL.replace(".ends ptat_core", ""))
    with pytest.raises(NetlistError, match="unknown unit"):
        C1Table(SMALL.replace("C2 a_3# vss 20f", "C2 a_3# vss 20q"))


def test_iref_law():
    # with CA much larger than C1 the law is k C1; a finite CA lowers it by 1 + C1/(2 CA)
    assert iref_model(300e-15, 1.0, 2.0) == pytest.approx(600e-15, rel=1e-9)
    assert iref_model(300e-15, 1.5e-12, 1.0) == pytest.approx(300e-15 / 1.1)


def test_code_for_moves_the_right_way_and_by_the_right_amount():
    c1 = {code: 300e-15 + code * 6e-15 for code in range(32)}        # 14: 384 fF, LSB 6 fF
    big = 1.0                                                         # CA far above C1: Iref ~ C1
    assert code_for(20e-9, 20e-9, c1, big) == 14
    # 5 % too low needs 5 % more C1: 19.2 fF, 3.2 LSBs, so code 17; too high, the other way
    assert code_for(20e-9, 19.0e-9 / 1.0, c1, big) == 14 + round(384 * (20 / 19 - 1) / 6)
    assert code_for(20e-9, 21.0e-9, c1, big) == 14 + round(384 * (20 / 21 - 1) / 6)
    assert code_for(20e-9, 30e-9, c1, big) == 0                       # beyond the range: the end
    assert code_for(20e-9, 10e-9, c1, big) == 31


def test_code_for_refuses_garbled_inputs():
    c1 = {code: 300e-15 + code * 6e-15 for code in range(32)}
    with pytest.raises(ValueError):
        code_for(20e-9, 0.0, c1, 1.0)
    with pytest.raises(ValueError):
        code_for(20e-9, 20e-9, {k: v for k, v in c1.items() if k != 7}, 1.0)
    with pytest.raises(ValueError):
        code_for(20e-9, 20e-9, c1, 0.0)


def sweep_log(order=range(32)):
    lines = []
    for code in order:
        lines += [f"iref_{code:02d}_nA = {15 + 0.4 * code:.4f}", f"c1_{code:02d}_fF = {250 + 6 * code}"]
    lines += ["step_max_pct = 2.1", "step_min_pct = 1.9", "range_low_pct = -27", "range_high_pct = 32",
              "nonmonotonic_steps = 0"]
    return "\n".join(lines)


def test_sweep_table_known_answer_in_either_order():
    from trim import sweep_table
    for order in (range(32), reversed(range(32))):
        text = sweep_table(sweep_log(order))
        rows = [row for row in text.splitlines() if row.startswith("| 14 |")]
        # code 14: 20.6 nA, 01110, step 0.4 nA = 1.942 % of 20.6
        assert rows == ["| 14 | 01110 | 20.6000 | 334.00 | 1.942 |"]


def test_sweep_table_fails_on_a_missing_code_or_figure():
    from trim import sweep_table
    with pytest.raises(ValueError, match="iref_07_na"):
        sweep_table(sweep_log([c for c in range(32) if c != 7]))
    with pytest.raises(ValueError, match="range_low_pct"):
        sweep_table(sweep_log().replace("range_low_pct = -27", "range_low_pct = n/a"))
