"""Tests of scripts/record.py's reading of `signoff sim` result lines."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from record import parse, table  # noqa: E402


def test_reads_figures_of_its_own_bench_and_corner():
    text = ("other tt: a=1\n"
            "blk_amp ss_cold: offset_mv=-2.5859, iamp_na=3.5729, gain_db=42.764\n"
            "Not a sign-off. Schematic of ptat_amp\n")
    figures, fault = parse("blk_amp", "ss_cold", text)
    assert fault == ""
    assert figures == {"offset_mv": "-2.5859", "iamp_na": "3.5729", "gain_db": "42.764"}


def test_a_line_of_another_corner_is_not_taken():
    figures, fault = parse("blk_amp", "tt", "blk_amp ss_cold: offset_mv=1\n")
    assert figures == {} and "no result line" in fault


def test_a_failed_run_gives_its_reason_and_no_figures():
    text = "blk_core tt: ngspice: Error: RHS invalid; see build/x/run.log\n"
    figures, fault = parse("blk_core", "tt", text)
    assert figures == {} and fault.startswith("ngspice: Error")


def test_garbled_and_empty_output_fail():
    assert parse("blk_core", "tt", "blk_core tt: vr_mv=63.4, garbage\n")[1] != ""
    assert parse("blk_core", "tt", "")[1] != ""


def test_table_keeps_failures_with_their_reason():
    results = {("b", "tt"): ({"x": "1"}, ""), ("b", "ss_cold"): ({}, "crashed")}
    text = table("T", "cfg.toml", results)
    assert "| tt | 1 | none |" in text
    assert "| ss_cold |  | crashed |" in text
