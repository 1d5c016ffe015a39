"""Comparator trip-point search against a behavioural comparator"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "comp_known_offset.sp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the stand-in's flop adds 0.1 ns, its output ramp 0.05 ns to 50 %
FIXED_DELAY_NS = 0.15


def read_figure(text, name):
    """Return the one value printed as `name = value`, failing when it is missing or garbled."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise ValueError(f"{name}: {len(lines)} lines printed, expected one")
    match = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", lines[0])
    if not match:
        raise ValueError(f"{name}: garbled line {lines[0]!r}")
    return float(match.group(1))


def run_standin(tmp_path, **params):
    """Run the stand-in deck with some of its parameters replaced and return (exit code, output)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = STANDIN.read_text()
    for name, value in params.items():
        deck, count = re.subn(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value}", deck)
        assert count == 1, name
    deck = deck.replace("../../benches/", f"{ROOT}/benches/")
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running the stand-in with {params}", flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_trip_point_found(tmp_path, offset_mv):
    code, output = run_standin(tmp_path, offset_mv=offset_mv)
    assert code == 0, output
    assert read_figure(output, "offset_mv") == pytest.approx(offset_mv, abs=0.1)


@pytest.mark.parametrize("rise_ns, fall_ns", [(2.0, 1.0), (1.0, 2.0)])
def test_slower_decision_reported(tmp_path, rise_ns, fall_ns):
    code, output = run_standin(tmp_path, rise_ns=rise_ns, fall_ns=fall_ns)
    assert code == 0, output
    expected = max(rise_ns, fall_ns) + FIXED_DELAY_NS
    assert read_figure(output, "decision_ns") == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("low_level", [-2e-10, 2e-10])
def test_low_just_off_ground_accepted(tmp_path, low_level):
    code, output = run_standin(tmp_path, low_level=low_level)
    assert code == 0, output
    assert read_figure(output, "decision_ns") == pytest.approx(2.0 + FIXED_DELAY_NS, abs=0.05)


def test_low_far_below_ground_fails(tmp_path):
    code, output = run_standin(tmp_path, low_level=-0.5)
    assert code != 0
    assert "no rising decision" in output
    assert "decision_ns" not in output


@pytest.mark.parametrize("dp_above_mv, dp_below_mv, dn_over_mv, expected_mv", [
    (400, 200, 100, 400),
    (200, 400, 100, 400),
    (100, 200, 400, 400),
    (200, 100, 400, 400),
])
def test_largest_overshoot_reported(tmp_path, dp_above_mv, dp_below_mv, dn_over_mv, expected_mv):
    code, output = run_standin(tmp_path, dp_above_mv=dp_above_mv, dp_below_mv=dp_below_mv,
                               dn_over_mv=dn_over_mv)
    assert code == 0, output
    assert read_figure(output, "overshoot_mv") == pytest.approx(expected_mv, abs=1)


@pytest.mark.parametrize("device", ["BDP dp ", "BDN dn "])
def test_missing_drain_node_fails(tmp_path, device):
    deck = STANDIN.read_text()
    assert device in deck
    deck = deck.replace(device, device.split()[0] + " drain ")
    standin = tmp_path / "missing.sp"
    standin.write_text(deck.replace("../../benches/", f"{ROOT}/benches/"))
    print(f"running the stand-in without the node of {device.split()[0]}", flush=True)
    result = subprocess.run(["ngspice", "-b", standin.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "overshoot_mv" not in result.stdout
    assert "decision_ns" not in result.stdout


def test_idle_current_taken_with_enable_low(tmp_path):
    code, output = run_standin(tmp_path, idle_ua=2.5)
    assert code == 0, output
    assert read_figure(output, "idle_na") == pytest.approx(2500, rel=0.01)


def test_comp_off_logic_level_fails(tmp_path):
    code, output = run_standin(tmp_path, high_level=0.5)
    assert code != 0
    assert "offset_mv" not in output


@pytest.mark.parametrize("offset_mv", [25.0, -25.0])
def test_trip_point_outside_window_fails(tmp_path, offset_mv):
    code, output = run_standin(tmp_path, offset_mv=offset_mv)
    assert code != 0
    assert "offset_mv" not in output


def test_missing_comp_node_fails(tmp_path):
    deck = STANDIN.read_text()
    for text in ["clk comp standin", "CCOMP comp "]:
        assert text in deck
        deck = deck.replace(text, text.replace("comp ", "compout "))
    standin = tmp_path / "missing.sp"
    standin.write_text(deck.replace("../../benches/", f"{ROOT}/benches/"))
    print("running the stand-in without a comp node", flush=True)
    result = subprocess.run(["ngspice", "-b", standin.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "offset_mv = \n",
    "offset_mv = 3.0.1\n",
    "offset_mv = three\n",
    "offset_mv = 1.0\noffset_mv = 2.0\n",
])
def test_reader_rejects_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        read_figure(text, "offset_mv")
