"""Tests of scripts/samples.py: reading each mismatch sample's figures, and the per-corner summary."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from samples import collect, corner_of, main, read_figures, summary, table  # noqa: E402


def sample(root, name, run="", post=None):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_reads_the_figures_asked_for_and_ignores_meas_lines(tmp_path):
    run = ("vr_rel              =  5.150000e-02\n"
           "vgp_rel             =  9.910000e-01 at=  1.0e-05\n"
           "kick_na = 3.3249833695e+01\n"
           "vr_release_mv = 5.1500000000e+01\n")
    folder = sample(tmp_path, "tt_sample_1", run, post="settle_us = 87.25\n")
    got = read_figures(folder, ["vr_release_mv", "kick_nA", "settle_us"])
    assert got == {"vr_release_mv": 51.5, "kick_nA": pytest.approx(33.249833695), "settle_us": 87.25}


def test_the_last_line_of_a_name_counts(tmp_path):
    folder = sample(tmp_path, "tt_sample_1", "x = 1\nx = 2\n")
    assert read_figures(folder, ["x"]) == {"x": 2.0}


def test_missing_garbled_or_absent_logs_fail(tmp_path):
    folder = sample(tmp_path, "tt_sample_1", "vr_release_mv = abc\nkick_na = nan\n")
    with pytest.raises(ValueError, match="vr_release_mv"):
        read_figures(folder, ["vr_release_mv"])
    with pytest.raises(ValueError, match="kick_na"):
        read_figures(folder, ["kick_na"])
    empty = tmp_path / "tt_sample_2"
    empty.mkdir()
    with pytest.raises(ValueError, match="no run.log"):
        read_figures(empty, ["x"])


def test_a_command_benchs_log_is_read(tmp_path):
    folder = tmp_path / "ff_hot_sample_3"
    folder.mkdir()
    (folder / "command.log").write_text("code = 17\ntrim_err_pct = -0.42\n")
    assert read_figures(folder, ["code", "trim_err_pct"]) == {"code": 17.0, "trim_err_pct": -0.42}
    with pytest.raises(ValueError, match="untrimmed_err_pct"):
        read_figures(folder, ["untrimmed_err_pct"])


def test_summary_known_answer_in_both_orders():
    for values in ([1.0, 2.0, 3.0, 4.0], [4.0, 1.0, 3.0, 2.0]):
        s = summary(values, bound=3.5)
        assert s["n"] == 4 and s["mean"] == 2.5
        assert s["sigma"] == pytest.approx(1.2909944)
        assert (s["min"], s["max"]) == (1.0, 4.0)
        assert s["above"] == 1
        assert s["margin_sigma"] == pytest.approx(1.0 / 1.2909944)


def test_summary_of_nothing_is_not_a_number():
    s = summary([])
    assert s["n"] == 0 and math.isnan(s["mean"]) and math.isnan(s["sigma"])


def test_collect_keeps_failed_samples_in_order_and_only_the_corners_asked(tmp_path):
    sample(tmp_path, "tt_sample_10", "a = 3\n")
    sample(tmp_path, "tt_sample_2", "a = 1\n")
    sample(tmp_path, "tt_sample_3", "ngspice: Error\n")
    sample(tmp_path, "ff_hot_sample_1", "a = 9\n")
    got = collect(tmp_path, ["tt"], ["a"])
    assert [k for k, _, _ in got["tt"]] == [2, 3, 10]
    assert got["tt"][0][1] == {"a": 1.0} and got["tt"][2][1] == {"a": 3.0}
    assert got["tt"][1][1] == {} and "not printed: a" in got["tt"][1][2]
    assert set(got) == {"tt"}


def test_table_lists_each_sample_and_the_count_above_the_bound(tmp_path):
    results = {"tt": [(1, {"a": 1.0}, ""), (2, {"a": 5.0}, ""), (3, {}, "crashed")]}
    text = table("T", "signoff sim x", ["a"], {("a", "tt"): 4.0}, results)
    assert "| 1 | 1 | none |" in text and "| 3 |  | crashed |" in text
    assert "| a | 2 | 3 | 2.83 | 1 | 5 | 4 | 1 | 0.354 |" in text


def test_sample_folders_with_conditions_belong_to_their_corner():
    corners = ["tt", "ss_cold", "ss"]
    assert corner_of("tt_vdd_1.62", corners) == "tt"
    assert corner_of("ss_cold_vdd_1.62", corners) == "ss_cold"
    assert corner_of("ss_vdd_1.62", corners) == "ss"
    assert corner_of("ff_hot", corners) is None
    assert corner_of("ttx", corners) is None


def test_a_failed_post_keeps_its_figures_and_gives_its_reason(tmp_path):
    sample(tmp_path, "tt_vdd_1.62_sample_1", "", post="settle_us = 114\n"
           "post.py settle: settle: the run ends at 18.52 nA: not the same state\n")
    got = collect(tmp_path, ["tt"], ["settle_us"])
    k, figures, fault = got["tt"][0]
    assert k == 1 and figures == {"settle_us": 114.0}
    assert fault.startswith("post.py settle:") and "not the same state" in fault


def test_main_tabulates_the_runs_folder_given_and_fails_on_too_few_samples(tmp_path):
    runs = tmp_path / "runs"
    spec = runs / "spec" / "settle"
    sample(spec, "tt_vdd_1.62_sample_1", "", post="settle_us = 100\nfirst_current_us = 2.5\n")
    sample(spec, "tt_vdd_1.62_sample_2", "", post="settle_us = 120\nfirst_current_us = 3.5\n")
    out = tmp_path / "table.md"
    args = ["--config", "c.toml", "--bench", "settle", "--corners", "tt", "--figures", "settle_us",
            "first_current_us", "--bound", "settle_us", "tt", "112", "--title", "T", "--out", str(out),
            "--no-run", "--runs", str(runs)]
    assert main(args + ["--samples", "2"]) == 0
    text = out.read_text()
    assert "| 1 | 100 | 2.5 | none |" in text and "| 2 | 120 | 3.5 | none |" in text
    assert "| settle_us | 2 | 110 | 14.1 | 100 | 120 | 112 | 1 | 0.141 |" in text
    # three asked, two there; and a runs folder that holds none
    assert main(args + ["--samples", "3"]) == 1
    args[args.index(str(runs))] = str(tmp_path / "nowhere")
    assert main(args + ["--samples", "2"]) == 1
