"""Known-answer tests of the flow figures"""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402
from figures import FlowError  # noqa: E402


def edited(tmp_path, case, old, new):
    """A copy of a case with one piece of text replaced."""
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new, 1))
    return path


# route violations

def test_route_violations_known_answer():
    found = figures.route_violations(CASES / "flow_route.json", CASES / "flow_route.log")
    assert found == {"drc": 2, "antenna_nets": 1, "antenna_pins": 3, "total": 6}


def test_route_violations_take_the_last_antenna_check():
    # the case holds 4 nets and 9 pins from an earlier check
    found = figures.route_violations(CASES / "flow_route.json", CASES / "flow_route.log")
    assert (found["antenna_nets"], found["antenna_pins"]) == (1, 3)


def test_last_violation_count_is_the_final_iteration():
    assert figures.last_violation_count(CASES / "flow_route.log") == 2


def test_route_log_and_json_must_agree(tmp_path):
    log = edited(tmp_path, "flow_route.log", "Number of violations = 2.", "Number of violations = 0.")
    with pytest.raises(FlowError, match="says"):
        figures.route_violations(CASES / "flow_route.json", log)


def test_route_log_without_count_fails(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(FlowError, match="Number of violations"):
        figures.last_violation_count(path)


def test_route_log_garbled_count_fails(tmp_path):
    log = edited(tmp_path, "flow_route.log", "Number of violations = 2.", "Number of violations = two.")
    with pytest.raises(FlowError):
        figures.last_violation_count(log)


def test_route_json_missing_key_fails(tmp_path):
    path = edited(tmp_path, "flow_route.json", '"detailedroute__route__drc_errors": 2,', "")
    with pytest.raises(FlowError, match="drc_errors"):
        figures.route_violations(path, CASES / "flow_route.log")


def test_route_json_string_count_fails(tmp_path):
    path = edited(tmp_path, "flow_route.json", '"detailedroute__antenna__violating__pins": 3',
                  '"detailedroute__antenna__violating__pins": "3"')
    with pytest.raises(FlowError, match="not a number"):
        figures.route_violations(path, CASES / "flow_route.log")


def test_route_json_fractional_count_fails(tmp_path):
    path = edited(tmp_path, "flow_route.json", '"detailedroute__antenna__violating__nets": 1',
                  '"detailedroute__antenna__violating__nets": 1.5')
    with pytest.raises(FlowError, match="not a count"):
        figures.route_violations(path, CASES / "flow_route.log")


def test_route_json_missing_file_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        figures.route_violations(tmp_path / "5_2_route.json", CASES / "flow_route.log")


def test_route_json_garbled_fails(tmp_path):
    path = edited(tmp_path, "flow_route.json", "}", "")
    with pytest.raises(FlowError, match="not json"):
        figures.read_metrics(path)


def test_metrics_must_be_an_object(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[1, 2]")
    with pytest.raises(FlowError, match="object"):
        figures.read_metrics(path)


# corner slack

def slack_text(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"corner_slack slow setup {slow_setup}\ncorner_slack slow hold {slow_hold}\n"
            f"corner_slack fast setup {fast_setup}\ncorner_slack fast hold {fast_hold}\n")


def test_corner_slack_known_answer():
    slack = figures.read_corner_slack((CASES / "flow_slack.log").read_text())
    assert slack[("slow", "setup")] == pytest.approx(6.856505, abs=1e-6)
    assert slack[("slow", "hold")] == pytest.approx(0.198945, abs=1e-6)
    assert slack[("fast", "setup")] == pytest.approx(7.705779, abs=1e-6)
    assert slack[("fast", "hold")] == pytest.approx(0.122335, abs=1e-6)


def test_worst_slack_from_the_case():
    slack = figures.read_corner_slack((CASES / "flow_slack.log").read_text())
    assert figures.worst_slack(slack, "setup") == ("slow", pytest.approx(6.856505, abs=1e-6))
    assert figures.worst_slack(slack, "hold") == ("fast", pytest.approx(0.122335, abs=1e-6))


def test_worst_corner_in_both_orders():
    assert figures.worst_corner({"slow": 0.30, "fast": 0.12}) == ("fast", 0.12)
    assert figures.worst_corner({"slow": 0.12, "fast": 0.30}) == ("slow", 0.12)
    assert figures.worst_corner({"fast": 0.30, "slow": 0.12}) == ("slow", 0.12)
    assert figures.worst_corner({"fast": 0.12, "slow": 0.30}) == ("fast", 0.12)


def test_worst_slack_swapped_corners():
    slack = figures.read_corner_slack(slack_text(7.7, 0.12, 6.9, 0.20))
    assert figures.worst_slack(slack, "setup") == ("fast", 6.9)
    assert figures.worst_slack(slack, "hold") == ("slow", 0.12)


def test_negative_slack_stays_negative():
    slack = figures.read_corner_slack(slack_text(-0.25, 0.10, 1.5, -0.04))
    assert figures.worst_slack(slack, "setup") == ("slow", -0.25)
    assert figures.worst_slack(slack, "hold") == ("fast", -0.04)


def test_negative_beats_a_smaller_magnitude():
    assert figures.worst_corner({"slow": -0.5, "fast": 0.1}) == ("slow", -0.5)
    assert figures.worst_corner({"slow": 0.1, "fast": -0.5}) == ("fast", -0.5)


def test_worst_corner_of_nothing_fails():
    with pytest.raises(FlowError):
        figures.worst_corner({})


def test_corner_slack_missing_corner_fails():
    text = "corner_slack slow setup 6.8\ncorner_slack slow hold 0.2\ncorner_slack fast setup 7.7\n"
    with pytest.raises(FlowError, match="no hold slack at fast"):
        figures.read_corner_slack(text)


def test_corner_slack_garbled_number_fails():
    with pytest.raises(FlowError, match="not a number"):
        figures.read_corner_slack(slack_text(6.8, "0.2x", 7.7, 0.1))


def test_corner_slack_untimed_fails():
    with pytest.raises(FlowError, match="no path"):
        figures.read_corner_slack(slack_text(6.8, 0.2, 7.7, "1e+30"))


def test_corner_slack_not_finite_fails():
    with pytest.raises(FlowError, match="not finite"):
        figures.read_corner_slack(slack_text(6.8, 0.2, "nan", 0.1))


def test_corner_slack_repeated_fails():
    with pytest.raises(FlowError, match="twice"):
        figures.read_corner_slack(slack_text(6.8, 0.2, 7.7, 0.1) + "corner_slack fast hold 0.3\n")


def test_corner_slack_short_line_fails():
    with pytest.raises(FlowError, match="unreadable"):
        figures.read_corner_slack(slack_text(6.8, 0.2, 7.7, 0.1) + "corner_slack fast\n")


def test_corner_slack_empty_fails():
    with pytest.raises(FlowError):
        figures.read_corner_slack("")


# the flow's own slack

def test_flow_slack_known_answer():
    slack = figures.flow_slack(CASES / "flow_report.json")
    assert slack["setup"] == pytest.approx(6.8565, abs=1e-6)
    assert slack["hold"] == pytest.approx(0.122335, abs=1e-6)


def test_flow_slack_keeps_sign(tmp_path):
    path = edited(tmp_path, "flow_report.json", '"finish__timing__hold__ws": 0.122335',
                  '"finish__timing__hold__ws": -0.122335')
    assert figures.flow_slack(path)["hold"] == pytest.approx(-0.122335, abs=1e-6)


def test_flow_slack_missing_key_fails(tmp_path):
    path = edited(tmp_path, "flow_report.json", '"finish__timing__setup__ws"', '"finish__timing__setup__tns2"')
    with pytest.raises(FlowError, match="setup__ws"):
        figures.flow_slack(path)


def test_agreement_within_tolerance():
    figures.check_agreement(0.1223, 0.1224, 0.005, "hold slack")


def test_disagreement_fails():
    with pytest.raises(FlowError, match="hold slack"):
        figures.check_agreement(0.12, -0.12, 0.005, "hold slack")


# area and power

def test_logic_cells_known_answer():
    cells = figures.logic_cells(CASES / "flow_report.json")
    # 98 cells less 28 taps; fill is outside the flow's total
    assert cells["cells"] == 70
    assert cells["area_um2"] == pytest.approx(944.656 - 35.0336, abs=1e-3)


def test_logic_cells_class_total_must_match(tmp_path):
    path = edited(tmp_path, "flow_report.json", '"finish__design__instance__count__stdcell": 98',
                  '"finish__design__instance__count__stdcell": 99')
    with pytest.raises(FlowError, match="the total is 99"):
        figures.logic_cells(path)


def test_logic_cells_missing_area_fails(tmp_path):
    metrics = json.loads((CASES / "flow_report.json").read_text())
    del metrics["finish__design__instance__area__class:sequential_cell"]
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="sequential_cell"):
        figures.logic_cells(path)


def test_power_known_answer():
    power = figures.read_power(CASES / "flow_finish.rpt")
    assert power["slow"] == pytest.approx(50.3e-6, rel=1e-6)
    assert power["fast"] == pytest.approx(73.4e-6, rel=1e-6)


def test_power_missing_corner_fails(tmp_path):
    path = edited(tmp_path, "flow_finish.rpt", "Corner: fast", "Corner: typical")
    with pytest.raises(FlowError, match="no total power at fast"):
        figures.read_power(path)


def test_power_garbled_total_fails(tmp_path):
    path = edited(tmp_path, "flow_finish.rpt", "5.03e-05 100.0%", "5.03e-0x 100.0%")
    with pytest.raises(FlowError, match="not a number"):
        figures.read_power(path)


def test_power_zero_total_fails(tmp_path):
    path = edited(tmp_path, "flow_finish.rpt", "5.03e-05 100.0%", "0.00e+00 100.0%")
    with pytest.raises(FlowError, match="total power at slow"):
        figures.read_power(path)


def test_power_in_other_units_fails(tmp_path):
    path = edited(tmp_path, "flow_finish.rpt", "Power (Watts)", "Power (mW)")
    with pytest.raises(FlowError, match="watts"):
        figures.read_power(path)


def test_power_without_section_fails(tmp_path):
    path = edited(tmp_path, "flow_finish.rpt", "finish report_power", "finish report_nothing")
    with pytest.raises(FlowError, match="no report_power"):
        figures.read_power(path)


def test_power_missing_file_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        figures.read_power(tmp_path / "6_finish.rpt")


# power activity

def test_activity_known_answer():
    activity = figures.read_activity((CASES / "flow_slack.log").read_text())
    assert activity["per_cycle"] == pytest.approx(0.1, rel=1e-6)
    assert activity["per_second"] == pytest.approx(5e6, rel=1e-6)
    assert activity["duty"] == pytest.approx(0.5)
    assert activity["period_ns"] == pytest.approx(20.0)
    assert activity["origin"] == "input"


def test_activity_missing_period_fails():
    with pytest.raises(FlowError, match="clock_period_ns"):
        figures.read_activity("input_activity 5.00000e+06 0.500 input\n")


def test_activity_garbled_fails():
    with pytest.raises(FlowError, match="fields"):
        figures.read_activity("input_activity 5.00000e+06 input\nclock_period_ns 20.0\n")
