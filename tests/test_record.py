"""Tests of scripts/record.py's reading of `signoff sim` result lines."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from record import figures_from_logs, parse, table  # noqa: E402


def test_reads_figures_of_its_own_bench_and_corner():
    text = ("other tt: a=1\n"
            "blk_amp ss_cold: offset_mv=-2.5859, iamp_na=3.5729, gain_db=42.764\n"
            "Not a sign-off. Schematic of ptat_amp\n")
    figures, fault, more = parse("blk_amp", "ss_cold", text)
    assert fault == "" and more == 0
    assert figures == {"offset_mv": "-2.5859", "iamp_na": "3.5729", "gain_db": "42.764"}


def test_a_line_of_another_corner_is_not_taken():
    figures, fault, _ = parse("blk_amp", "tt", "blk_amp ss_cold: offset_mv=1\n")
    assert figures == {} and "no result line" in fault


def test_a_failed_run_gives_its_reason_and_no_figures():
    text = "blk_core tt: ngspice: Error: RHS invalid; see build/x/run.log\n"
    figures, fault, _ = parse("blk_core", "tt", text)
    assert figures == {} and fault.startswith("ngspice: Error")


def test_garbled_and_empty_output_fail():
    assert parse("blk_core", "tt", "blk_core tt: vr_mv=63.4, garbage\n")[1] != ""
    assert parse("blk_core", "tt", "")[1] != ""


def test_table_keeps_failures_with_their_reason():
    results = {("b", "tt"): ({"x": "1"}, ""), ("b", "ss_cold"): ({}, "crashed")}
    text = table("T", "cfg.toml", results)
    assert "| tt | 1 | none |" in text
    assert "| ss_cold |  | crashed |" in text


def test_a_shortened_line_says_how_many_more():
    text = "loop tt: c1_ff=329.6, req_mohm=3.0339 and 7 more\n"
    figures, fault, more = parse("loop", "tt", text)
    assert fault == "" and more == 7
    assert figures == {"c1_ff": "329.6", "req_mohm": "3.0339"}
    # "and N more" after something that is not a figure is no figure list
    assert parse("loop", "tt", "loop tt: ngspice failed and 7 more\n")[1] != ""


def write_logs(folder, command=None, run=None, post=None):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (("command.log", command), ("run.log", run), ("post.log", post)):
        if text is not None:
            (folder / name).write_text(text)


def test_figures_from_logs_reads_every_printed_figure(tmp_path):
    write_logs(tmp_path, command="# a comment\nc1_ff = 329.604\nreq_mohm = 3.03394\nx_db = -9.44\n"
                                 "not a figure = here\nlocal_pm_lo_deg = 70.4437\n")
    figures, fault = figures_from_logs(tmp_path, {"c1_ff": "329.6", "req_mohm": "3.0339"}, 2)
    assert fault == ""
    assert figures == {"c1_ff": "329.604", "req_mohm": "3.03394", "x_db": "-9.44",
                       "local_pm_lo_deg": "70.4437"}
    # a deck's figures come from its ngspice log and its post script's output together
    deck = tmp_path / "deck"
    write_logs(deck, run="No. of Data Rows : 26689\nvr_mv = 63.4\n", post="peak_mv = 1.5\n")
    assert figures_from_logs(deck, {"vr_mv": "63.4"}, 1) == ({"vr_mv": "63.4", "peak_mv": "1.5"}, "")


def test_figures_from_logs_refuses_other_counts_or_missing_names(tmp_path):
    write_logs(tmp_path, command="a = 1\nb = 2\nc = 3\n")
    assert figures_from_logs(tmp_path, {"a": "1"}, 1)[1] != ""        # 3 found, 2 said
    assert figures_from_logs(tmp_path, {"a": "1"}, 3)[1] != ""        # 3 found, 4 said
    assert "lack" in figures_from_logs(tmp_path, {"z": "1"}, 2)[1]    # a listed name missing
    assert figures_from_logs(tmp_path / "none", {"a": "1"}, 2)[1] != ""   # no logs at all
