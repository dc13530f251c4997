"""Tests of benches/trim.py: the Iref law, the code it picks, and the sweep's table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from trim import code_for, iref_model  # noqa: E402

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
