"""Tests of benches/trim.py: the Iref law, the code it picks, and the sweep's table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from trim import code_for, code_steps, iref_model  # noqa: E402


def test_iref_law():
    assert iref_model(300e-15, 2.0) == pytest.approx(600e-15, rel=1e-12)


def test_code_for_moves_the_right_way_and_by_the_right_amount():
    c1 = {code: 300e-15 + code * 6e-15 for code in range(32)}        # 14: 384 fF, LSB 6 fF
    assert code_for(20e-9, 20e-9, c1) == 14
    # 5 % too low needs 5 % more C1: 19.2 fF, 3.2 LSBs, so code 17; too high, the other way
    assert code_for(20e-9, 19.0e-9 / 1.0, c1) == 14 + round(384 * (20 / 19 - 1) / 6)
    assert code_for(20e-9, 21.0e-9, c1) == 14 + round(384 * (20 / 21 - 1) / 6)
    assert code_for(20e-9, 30e-9, c1) == 0                       # beyond the range: the end
    assert code_for(20e-9, 10e-9, c1) == 31


def test_code_for_refuses_garbled_inputs():
    c1 = {code: 300e-15 + code * 6e-15 for code in range(32)}
    with pytest.raises(ValueError):
        code_for(20e-9, 0.0, c1)
    with pytest.raises(ValueError):
        code_for(20e-9, 20e-9, {k: v for k, v in c1.items() if k != 7})
    with pytest.raises(ValueError):
        code_for(20e-9, 20e-9, {**c1, 3: -1e-15})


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


def c1_table(base=250e-15, lsb=6e-15):
    return {code: base + code * lsb for code in range(32)}


def test_c1_steps_known_answer():
    # 250 fF + 6 fF a code: C1(14) = 334 fF, every step 6 fF = 1.796 % of it; code 0 is 84 fF
    # (25.15 %) below, code 31 102 fF (30.54 %) above
    got = code_steps(c1_table())
    assert got["step_max_pct"] == pytest.approx(100 * 6 / 334, rel=1e-9)
    assert got["step_min_pct"] == pytest.approx(100 * 6 / 334, rel=1e-9)
    assert got["range_low_pct"] == pytest.approx(-100 * 84 / 334, rel=1e-9)
    assert got["range_high_pct"] == pytest.approx(100 * 102 / 334, rel=1e-9)


def test_c1_steps_takes_the_worst_in_either_place():
    # one step made larger (into 16) and one smaller (into 3); then the same two swapped in place
    for big, small in ((16, 3), (3, 16)):
        c1 = c1_table()
        for code in range(big, 32):
            c1[code] += 1e-15                                   # step into `big`: 7 fF
        for code in range(small, 32):
            c1[code] -= 2e-15                                   # step into `small`: 4 fF
        got = code_steps(c1)
        ref = c1[14]
        assert got["step_max_pct"] == pytest.approx(100 * 7e-15 / ref, rel=1e-9)
        assert got["step_min_pct"] == pytest.approx(100 * 4e-15 / ref, rel=1e-9)


def test_c1_steps_sees_a_code_that_lowers_c1():
    c1 = c1_table()
    for code in range(8, 32):
        c1[code] -= 8e-15                                       # 7 to 8: 6 - 8 = -2 fF
    got = code_steps(c1)
    assert got["step_min_pct"] == pytest.approx(-100 * 2e-15 / c1[14], rel=1e-9)
    assert got["step_min_pct"] < 0


def test_c1_steps_refuses_garbled_tables():
    c1 = c1_table()
    with pytest.raises(ValueError):
        code_steps({k: v for k, v in c1.items() if k != 31})
    with pytest.raises(ValueError):
        code_steps({**c1, 9: 0.0})
    with pytest.raises(ValueError):
        code_steps({**c1, 9: -3e-15})
    with pytest.raises(ValueError):
        code_steps({**c1, 9: float("nan")})
    with pytest.raises(ValueError):
        code_steps({**c1, 32: 450e-15})
