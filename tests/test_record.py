"""Tests of scripts/record.py's reading of `signoff sim` result lines."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from record import conditions, figures_from_logs, parse, run_folder, table  # noqa: E402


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
    results = {("cfg.toml", "b", "tt", ()): ({"x": "1"}, ""), ("cfg.toml", "b", "ss_cold", ()): ({}, "crashed")}
    text = table("T", results)
    assert "| tt | 1 | none |" in text
    assert "| ss_cold |  | crashed |" in text
    assert "`signoff sim cfg.toml BENCH --corner CORNER`" in text


def test_a_result_line_with_conditions_is_taken_for_those_conditions_only():
    text = ("case_clock_stop tt stop_level=1.0: before_na=20.047, gate_max_v=2.4e-05\n"
            "case_clock_stop tt stop_level=0.0: before_na=20.046, gate_max_v=2.3e-05\n")
    figures, fault, _ = parse("case_clock_stop", "tt", text, [("stop_level", "0")])
    assert fault == "" and figures == {"before_na": "20.046", "gate_max_v": "2.3e-05"}
    figures, fault, _ = parse("case_clock_stop", "tt", text, [("stop_level", "1")])
    assert fault == "" and figures["before_na"] == "20.047"
    # other values, another name, conditions not asked for or missing: no result line
    assert "no result line" in parse("case_clock_stop", "tt", text, [("stop_level", "2")])[1]
    assert "no result line" in parse("case_clock_stop", "tt", text, [("trim_case", "0")])[1]
    assert "no result line" in parse("case_clock_stop", "tt", text)[1]
    assert "no result line" in parse("case_clock_stop", "tt", "case_clock_stop tt: a=1\n",
                                     [("stop_level", "0")])[1]
    two = "settle tt temp=0 vdd=1.62: settle_us=121.2\n"
    assert parse("settle", "tt", two, [("vdd", "1.62"), ("temp", "0")])[0] == {"settle_us": "121.2"}


def test_conditions_are_every_combination_and_garbled_ones_fail():
    assert conditions([]) == [()]
    assert conditions(["stop_level=0,1"]) == [(("stop_level", "0"),), (("stop_level", "1"),)]
    assert conditions(["a=1,2", "b=x"]) == [(("a", "1"), ("b", "x")), (("a", "2"), ("b", "x"))]
    for bad in (["stop_level"], ["=1"], ["a=1,"], ["a="], ["1a=2"]):
        with pytest.raises(ValueError):
            conditions(bad)
    with pytest.raises(ValueError):
        conditions(["a=1", "A=2"])


def test_table_with_conditions_and_two_configurations():
    results = {("main.toml", "s", "tt", (("stop_level", "0"),)): ({"x": "1"}, ""),
               ("main.toml", "s", "tt", (("stop_level", "1"),)): ({"x": "2"}, ""),
               ("cross.toml", "s", "ff_hot_cap_typ", (("stop_level", "0"),)): ({"x": "3", "y": "4"}, "")}
    text = table("T", results)
    assert "| corner | stop_level | x | y | fault |" in text
    assert "| tt | 0 | 1 |  | none |" in text and "| tt | 1 | 2 |  | none |" in text
    assert "| ff_hot_cap_typ | 0 | 3 | 4 | none |" in text
    assert "--at NAME=VALUE" in text
    assert "CONFIG is main.toml for tt; cross.toml for ff_hot_cap_typ." in text


def test_run_folder_is_the_one_folder_of_the_corner(tmp_path):
    spec = tmp_path / "spec" / "b"
    (spec / "tt_stop_level_0.0").mkdir(parents=True)
    assert run_folder(spec, "tt") == (spec / "tt_stop_level_0.0", "")
    (spec / "tt_stop_level_1.0").mkdir()
    assert run_folder(spec, "tt")[1] != ""                  # two: which is this run's is unknown
    assert run_folder(spec, "ss_cold")[1] != ""             # none
    assert run_folder(tmp_path / "none", "tt")[1] != ""     # no spec folder at all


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


def test_figures_from_logs_reads_a_measure_over_a_window(tmp_path):
    # ngspice prints an integ or avg measure with its window; the figure is the first number
    (tmp_path / "run.log").write_text("qn                  =  3.731341e-13 from=  0.000000e+00 to=  2.429050e-05\n"
                                      "v_end = 6.358e-02 from= 1.1e-04 to= 1.2e-04\n"
                                      "t_rel = 2.4e-05\n")
    figures, fault = figures_from_logs(tmp_path, {"qn": "3.7313e-13", "t_rel": "2.4e-05"}, 1)
    assert fault == ""
    assert figures == {"qn": "3.731341e-13", "v_end": "6.358e-02", "t_rel": "2.4e-05"}


def test_figures_from_logs_refuses_a_garbled_window(tmp_path):
    # anything after the number but a window of numbers is not a figure
    (tmp_path / "run.log").write_text("qn = 3.7e-13 from= later\nqm = 1.0 junk\nqk = 2.0\n")
    assert "lack" in figures_from_logs(tmp_path, {"qn": "3.7e-13", "qk": "2.0"}, 0)[1]
    assert figures_from_logs(tmp_path, {"qk": "2.0"}, 0) == ({"qk": "2.0"}, "")
