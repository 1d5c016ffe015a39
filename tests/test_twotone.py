"""Known-answer tests of the two-tone intercept"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import twotone  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 10e-12
STOP = 1.5e-6
IIP3_DBM = -5.0
GAIN = 4.0   # IF volts a volt at the pins, any value


def cubic_for(iip3_dbm, gain):
    """i = a v + b v^3 whose input intercept is iip3_dbm: A_ip3^2 = 4/3 |a / b|."""
    amplitude_squared = 2 * twotone.REFERENCE_OHM * 1e-3 * 10 ** (iip3_dbm / 10)
    return gain, -4 / 3 * gain / amplitude_squared


def synthetic(level_dbm, iip3_dbm=IIP3_DBM, gain=GAIN, rf_scale=1.0):
    """Two tones at the pins and their IF difference through the cubic, sampled every 10 ps."""
    t = np.arange(0, STOP + STEP / 2, STEP)
    amplitude = math.sqrt(2 * twotone.REFERENCE_OHM * 1e-3 * 10 ** (level_dbm / 10))
    rf = rf_scale * amplitude * (np.cos(2 * math.pi * 2.410e9 * t) + np.cos(2 * math.pi * 2.411e9 * t))
    baseband = amplitude * (np.cos(2 * math.pi * 10e6 * t) + np.cos(2 * math.pi * 11e6 * t + 0.3))
    a, b = cubic_for(iip3_dbm, gain)
    return t, a * baseband + b * baseband ** 3 + 0.02, rf


def write_run(folder, level_dbm, **options):
    folder.mkdir(parents=True, exist_ok=True)
    t, if_diff, rf = synthetic(level_dbm, **options)
    np.savetxt(folder / "twotone.txt", np.column_stack([t, if_diff, t, rf]), fmt="%.10e")
    return folder


# intercept from one level

def test_cubic_intercept_at_both_levels():
    for level in (-35.0, -27.0):
        figures = twotone.run_figures(*synthetic(level))
        for name in ("9", "12"):
            assert figures[f"pin_{name}_dbm"] == pytest.approx(level, abs=0.01)
            assert figures[f"iip3_{name}_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
        assert figures["settle_shift_db"] < 0.01


def test_intercept_moves_with_its_closed_form():
    for target in (-10.0, 0.0):
        figures = twotone.run_figures(*synthetic(target - 25.0, iip3_dbm=target, gain=0.5))
        assert figures["iip3_9_dbm"] == pytest.approx(target, abs=0.1)


def test_intercept_arithmetic_sign():
    assert twotone.intercept(-20.0, -10.0, -50.0) == pytest.approx(0.0)
    assert twotone.intercept(-20.0, -50.0, -10.0) == pytest.approx(-40.0)


def test_pin_level_is_the_differential_peak_into_100_ohm():
    assert twotone.power_dbm(0.2) == pytest.approx(10 * math.log10(0.04 / 200 / 1e-3))
    assert twotone.power_dbm(0.4) - twotone.power_dbm(0.2) == pytest.approx(6.0206, abs=1e-4)


def test_pin_amplitude_doubled_moves_intercept_6_db():
    plain = twotone.run_figures(*synthetic(-30.0))
    doubled = twotone.run_figures(*synthetic(-30.0, rf_scale=2.0))
    assert doubled["iip3_9_dbm"] - plain["iip3_9_dbm"] == pytest.approx(6.02, abs=0.01)


def test_expanding_cubic_gives_the_same_intercept():
    t, if_diff, rf = synthetic(-35.0)
    a, b = cubic_for(IIP3_DBM, GAIN)
    amplitude = math.sqrt(2 * twotone.REFERENCE_OHM * 1e-3 * 10 ** (-35.0 / 10))
    baseband = amplitude * (np.cos(2 * math.pi * 10e6 * t) + np.cos(2 * math.pi * 11e6 * t + 0.3))
    figures = twotone.run_figures(t, a * baseband - b * baseband ** 3, rf)
    assert figures["iip3_12_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)


def test_unsettled_if_shows_in_the_shift():
    t, if_diff, rf = synthetic(-27.0)
    settling = 0.005 * np.exp(-t / 200e-9) * np.cos(2 * math.pi * 9e6 * t)
    figures = twotone.run_figures(t, if_diff + settling, rf)
    assert figures["settle_shift_db"] > 0.2


# slope between two levels

def test_slope_is_three_for_a_cubic_in_either_order():
    low = twotone.run_figures(*synthetic(-33.0))
    high = twotone.run_figures(*synthetic(-27.0))
    for name in ("9", "12"):
        assert twotone.slope(low, high, name) == pytest.approx(3.0, abs=0.05)
        assert twotone.slope(high, low, name) == pytest.approx(3.0, abs=0.05)


def test_slope_of_a_floor_is_not_three():
    low = {"pin_9_dbm": -30.0, "im3_9_dbv": -80.0}
    high = {"pin_9_dbm": -24.0, "im3_9_dbv": -79.0}
    assert twotone.slope(low, high, "9") == pytest.approx(1 / 6)


def test_slope_needs_two_levels_apart():
    figures = {"pin_9_dbm": -27.0, "im3_9_dbv": -60.0}
    with pytest.raises(MeasureError):
        twotone.slope(figures, figures, "9")


# records

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        twotone.read_run(tmp_path)
    assert twotone.main(["run", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "twotone.txt").write_text("0 1 0 2\n1e-9 nan? 1e-9 2\n")
    assert twotone.main(["run", str(tmp_path)]) == 1
    (tmp_path / "twotone.txt").write_text("0 1 0\n1e-9 1 1e-9\n")
    assert twotone.main(["run", str(tmp_path)]) == 1


def test_short_record_fails(tmp_path):
    t, if_diff, rf = synthetic(-30.0)
    keep = t < 1.3e-6
    np.savetxt(tmp_path / "twotone.txt", np.column_stack([t[keep], if_diff[keep], t[keep], rf[keep]]))
    assert twotone.main(["run", str(tmp_path)]) == 1


def test_run_prints_figures(tmp_path, capsys):
    write_run(tmp_path, -30.0)
    assert twotone.main(["run", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_9_dbm"]) == pytest.approx(IIP3_DBM, abs=0.1)


def model_log(folder, corner, value):
    (folder / corner).mkdir(parents=True)
    (folder / corner / "command.log").write_text(f"gain_err_db = 0.1\niip3_dbm = {value}\n")


def test_record_lines_and_difference(tmp_path):
    runs, models = tmp_path / "twotone", tmp_path / "model"
    for level in (-33.0, -27.0):
        write_run(runs / f"tt_tone_dbm_{level}", level)
        write_run(runs / f"ff_cold_tone_dbm_{level}", level, iip3_dbm=-8.0)
    model_log(models, "tt", -6.0)
    model_log(models, "ff_cold", -7.5)
    out = tmp_path / "twotone.txt"
    assert twotone.main(["record", "--runs", str(runs), "--model", str(models), "--corners", "tt,ff_cold",
                         "--levels=-33,-27", "--out", str(out), "--header", "# test"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "# test"
    tt, ff_cold = lines[1], lines[2]
    assert tt.startswith("tt ") and ff_cold.startswith("ff_cold ")
    for line, model, transistors in ((tt, -6.0, IIP3_DBM), (ff_cold, -7.5, -8.0)):
        words = dict(word.split("=") for word in line.split()[1:])
        assert float(words["model"]) == pytest.approx(model)
        assert float(words["transistors"]) == pytest.approx(transistors, abs=0.2)
        assert float(words["model-transistors"]) == pytest.approx(model - float(words["transistors"]), abs=0.011)
    assert "slope_9=3.0" in tt and "not 3" not in tt


def test_record_keeps_a_failed_run(tmp_path):
    runs, models = tmp_path / "twotone", tmp_path / "model"
    write_run(runs / "tt_tone_dbm_-33.0", -33.0)
    model_log(models, "tt", -6.0)
    out = tmp_path / "twotone.txt"
    assert twotone.main(["record", "--runs", str(runs), "--model", str(models), "--corners", "tt,ss_cold",
                         "--levels=-33,-27", "--out", str(out)]) == 1
    lines = out.read_text().splitlines()
    assert len(lines) == 3
    assert "transistors=failed" in lines[1] and "model=-6.00" in lines[1]
    assert lines[2].startswith("ss_cold ") and "transistors=failed" in lines[2] and "model=failed" in lines[2]


def test_record_flags_a_slope_off_three(tmp_path):
    runs, models = tmp_path / "twotone", tmp_path / "model"
    write_run(runs / "tt_tone_dbm_-33.0", -33.0)
    # the same IF at the higher level: the products do not rise
    folder = runs / "tt_tone_dbm_-27.0"
    folder.mkdir(parents=True)
    t, if_diff, _ = synthetic(-33.0)
    _, _, rf = synthetic(-27.0)
    np.savetxt(folder / "twotone.txt", np.column_stack([t, if_diff, t, rf]), fmt="%.10e")
    model_log(models, "tt", -6.0)
    assert twotone.main(["record", "--runs", str(runs), "--model", str(models), "--corners", "tt",
                         "--levels=-33,-27", "--out", str(tmp_path / "r.txt")]) == 0
    assert "not 3: a level is wrong for the figure" in (tmp_path / "r.txt").read_text()


def test_record_needs_two_levels_low_first(tmp_path):
    assert twotone.main(["record", "--runs", str(tmp_path), "--model", str(tmp_path), "--corners", "tt",
                         "--levels=-27,-33"]) == 1
