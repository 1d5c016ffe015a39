"""Tests of the crossing-run reader"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402

REPLICA_TT = """replica tt: vlg_v=0.98984, vlg_margin_v=0.66016, tail_margin_v=0.12275, pm_deg=76.928, unity_mhz=8.5808
Not a sign-off. Schematic of arclo_bias, arclo_rfin, arclo_core, arclo_replica, arclo_trimdac and 1 more; runs in /tmp/probe/spec
"""


def values(figures):
    return {figure.name: figure.value for figure in figures}


# printed figures

def test_known_line_gives_known_figures():
    figures, failure = crossings.read_output(REPLICA_TT, "replica", "tt", 0)
    assert failure == ""
    assert values(figures) == {"vlg_v": "0.98984", "vlg_margin_v": "0.66016", "tail_margin_v": "0.12275",
                               "pm_deg": "76.928", "unity_mhz": "8.5808"}
    assert all(figure.condition == "" and not figure.failed for figure in figures)


def test_samples_give_least_greatest_and_sigma():
    text = "comp ss_cold_res_low mismatch: offset_mv=-0.53..1.2(sigma 0.71), decisions=12\n"
    figures, _ = crossings.read_output(text, "comp", "ss_cold_res_low", 0)
    assert values(figures) == {"offset_mv least": "-0.53", "offset_mv greatest": "1.2",
                               "offset_mv sigma": "0.71", "decisions": "12"}
    assert {figure.condition for figure in figures} == {"mismatch"}


def test_range_must_rise():
    assert values(crossings.read_figures("step_mv=-2..-1")) == {"step_mv least": "-2", "step_mv greatest": "-1"}
    with pytest.raises(CrossingError):
        crossings.read_figures("step_mv=-1..-2")


def test_supply_condition_and_exponent():
    text = "trim ff_hot_res_high vdd=1.98: range_mv=38.5, lsb_mv=1.4, leak_a=-2.5e-09\n"
    figures, _ = crossings.read_output(text, "trim", "ff_hot_res_high", 0)
    assert values(figures) == {"range_mv": "38.5", "lsb_mv": "1.4", "leak_a": "-2.5e-09"}
    assert {figure.condition for figure in figures} == {"vdd=1.98"}


def test_figure_without_a_number_is_failed():
    figures, _ = crossings.read_output("noise sf_typical: vn_nv=none, gain_db=10.9\n", "noise", "sf_typical", 0)
    run = crossings.Run("sf_typical", "noise", ["signoff"], figures)
    assert crossings.failed(run)
    assert [row[5] for row in crossings.rows(run)] == ["failed", "ok"]


# garbled or missing output

@pytest.mark.parametrize("body", ["vlg_v=0.98, pm_d", "pm_deg=7.6e", "pm_deg=", "=3", "pm_deg 76.9",
                                  "pm_deg=76.9,unity_mhz=3", "pm_deg=76.9, pm_deg=77", "pm_deg=nan", ""])
def test_garbled_line_fails(body):
    with pytest.raises(CrossingError):
        crossings.read_output(f"replica tt: {body}\n", "replica", "tt", 0)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CrossingError):
        crossings.read_log(tmp_path / "replica.log", "replica", "tt", 0)


def test_empty_log_fails(tmp_path):
    log = tmp_path / "replica.log"
    log.write_text("\n")
    with pytest.raises(CrossingError):
        crossings.read_log(log, "replica", "tt", 0)


def test_line_of_another_corner_fails():
    with pytest.raises(CrossingError):
        crossings.read_output(REPLICA_TT, "replica", "ss_cold_res_low", 0)


# failed runs

def test_failed_run_is_recorded(tmp_path):
    text = ("startup ff_hot_res_high: ngspice: Error: unknown parameter (nonsense), Simulation interrupted; "
            "see build/crossings/ff_hot_res_high/startup/spec/startup/ff_hot_res_high/run.log\n")
    figures, failure = crossings.read_output(text, "startup", "ff_hot_res_high", 1)
    assert figures == []
    assert "exited with 1" in failure and "ngspice: Error: unknown parameter" in failure
    run = crossings.Run("ff_hot_res_high", "startup", ["signoff", "sim"], figures, failure)
    record = tmp_path / "crossings.csv"
    crossings.write_record(record, [run], "Trial")
    lines = record.read_text().splitlines()
    assert lines[0] == "# Trial"
    assert lines[1] == ",".join(crossings.COLUMNS)
    assert len(lines) == 3 and lines[2].startswith("ff_hot_res_high,startup,,,") and ",failed," in lines[2]


def test_failure_without_a_bench_line_keeps_the_message():
    text = "SIGNOFF ERROR: there is no corner nokit_corner; there are tt\n"
    _, failure = crossings.read_output(text, "replica", "nokit_corner", 2)
    assert failure == "signoff sim exited with 2: SIGNOFF ERROR: there is no corner nokit_corner; there are tt"


def test_failure_with_no_output_is_recorded(tmp_path):
    log = tmp_path / "idd.log"
    log.write_text("")
    _, failure = crossings.read_log(log, "idd", "sf_typical", -9)
    assert failure == "signoff sim exited with -9: no output"


# configuration

def test_command_line_of_trim():
    command = crossings.command_for("trim", ["--at", "vdd={vdd}"], "ss_hot_low_supply", 1.62, "build/crossings")
    assert command == ["signoff", "sim", crossings.CONFIG, "trim", "--corner", "ss_hot_low_supply",
                       "--at", "vdd=1.62", "--out", "build/crossings/ss_hot_low_supply/trim", "-j", "1"]


def test_copies_match_the_project_configuration():
    config = crossings.load(crossings.CONFIG)
    original = crossings.load(crossings.ORIGINAL)
    names = [name for name, _ in crossings.BENCHES]
    assert crossings.copy_problems(config, original, names) == []
    changed = dict(config, bench=[dict(bench, deck="benches/other.sp") if bench["name"] == "trim" else bench
                                  for bench in config["bench"]])
    assert crossings.copy_problems(changed, original, names) == [
        f"bench trim: copy its [[bench]] table from {crossings.ORIGINAL} into {crossings.CONFIG}"]


def test_crossing_configuration_holds_no_locked_corner():
    config = crossings.load(crossings.CONFIG)
    assert "include" not in config
    assert [corner["name"] for corner in config["corner"]] == [
        "ss_hot_low_supply", "ff_hot_low_supply", "ss_cold_res_low", "ff_hot_res_high", "sf_typical", "fs_typical"]


# lines that signoff sim cut short

CUT_TRIM = ("trim ss_hot_low_supply vdd=1.62: span_levels=1, held_step_code_1=32, "
            "lsb_mv=1.1808 and 9 more\n")


def post_folder(tmp_path, text, runs=("ss_hot_low_supply_vdd_1.62",)):
    folder = tmp_path / "spec" / "trim"
    for name in runs:
        (folder / name).mkdir(parents=True)
        (folder / name / "post.log").write_text(text)
    return folder


def test_cut_line_is_completed_from_the_post(tmp_path):
    folder = post_folder(tmp_path, "lsb_mv = 1.18082\nrange_mv = 37.0773\nspan_ratio = 0.816206\n")
    figures, failure = crossings.read_output(CUT_TRIM, "trim", "ss_hot_low_supply", 0, folder)
    assert failure == ""
    assert values(figures) == {"span_levels": "1", "held_step_code_1": "32", "lsb_mv": "1.1808",
                               "range_mv": "37.0773", "span_ratio": "0.816206"}
    assert {figure.condition for figure in figures} == {"vdd=1.62"}


def test_uncut_line_stays_as_printed():
    assert crossings.cut_line("a=1, b=2..3") == ("a=1, b=2..3", False)
    assert crossings.cut_line("a=1, b=2 and 4 more") == ("a=1, b=2", True)


def test_cut_line_without_run_folder_fails():
    with pytest.raises(CrossingError, match="cut short"):
        crossings.read_output(CUT_TRIM, "trim", "ss_hot_low_supply", 0)


def test_cut_line_with_garbled_post_fails(tmp_path):
    folder = post_folder(tmp_path, "lsb_mv = 1.18082\nrange_mv = lots\n")
    with pytest.raises(CrossingError, match="not a figure"):
        crossings.read_output(CUT_TRIM, "trim", "ss_hot_low_supply", 0, folder)


def test_cut_line_with_missing_or_doubled_post_fails(tmp_path):
    with pytest.raises(CrossingError, match="0 run folders"):
        crossings.read_output(CUT_TRIM, "trim", "ss_hot_low_supply", 0, tmp_path / "none")
    folder = post_folder(tmp_path, "lsb_mv = 1\n", runs=("a", "b"))
    with pytest.raises(CrossingError, match="2 run folders"):
        crossings.read_output(CUT_TRIM, "trim", "ss_hot_low_supply", 0, folder)
    empty = tmp_path / "empty" / "spec" / "trim"
    (empty / "run").mkdir(parents=True)
    with pytest.raises(CrossingError, match="no such file"):
        crossings.read_output(CUT_TRIM, "trim", "ss_hot_low_supply", 0, empty)
