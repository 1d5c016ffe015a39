"""Offset after trim on the model"""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import offset_mc  # noqa: E402
from measure import MeasureError  # noqa: E402

RECORD = CASES / "offset_search_known.txt"
COMPARATOR_LOG = CASES / "offset_comp_known.log"
SUPPLY = 1.8

# 12k || 20k = 7.5 kohm: LSB 0.9 mV, V(IFP) - V(IFN) = 37.35 mV - 0.9 mV * code
LOAD = {"r_out": 12e3, "c_out": 0.1e-12, "vcm": 1.06, "i_os": 2.4e-6, "i_unit": 1.2e-7}
LSB = 0.9e-3


def rows():
    return RECORD.read_text().splitlines()


def write_record(tmp_path, lines):
    path = tmp_path / "search.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def set_column(line, column, value):
    words = line.split()
    words[2 * column + 1] = f"{value:.8e}"
    return " ".join(words)


# comparator log

def test_comparator_offset_signed_in_volts():
    assert offset_mc.comparator_offset(COMPARATOR_LOG) == pytest.approx(-0.4375e-3, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "offset_mv = \n",
    "offset_mv = nan\n",
    "offset_mv = 0.4.1\n",
    "offset_mv = -0.5\noffset_mv = -0.4\n",
])
def test_comparator_offset_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "offset_comp.log"
    log.write_text(COMPARATOR_LOG.read_text().replace("offset_mv = -0.4375\n", text))
    with pytest.raises(MeasureError):
        offset_mc.comparator_offset(log)


def test_comparator_log_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        offset_mc.comparator_offset(tmp_path / "offset_comp.log")


# search record

def test_search_record_known_answer():
    # code 41 (101001) from CODE5 down, DONE through half supply at 305.05 ns, and -0.75 mV
    # under a 2 mV triangle at the LO's rate that whole periods cancel
    found = offset_mc.read_search(RECORD, SUPPLY)
    assert found["code"] == 41
    assert found["done"] == pytest.approx(305.05e-9, abs=1e-12)
    assert found["after"] == pytest.approx(-0.75e-3, abs=1e-8)


def test_search_record_window_after_done(tmp_path):
    # a step inside the window moves the mean; one before it does not
    lines = rows()
    early = [set_column(line, 0, 9e-3) if float(line.split()[0]) < 344e-9 else line for line in lines]
    assert offset_mc.read_search(write_record(tmp_path, early), SUPPLY)["after"] == pytest.approx(-0.75e-3, abs=1e-8)
    late = [set_column(line, 0, 9e-3) if float(line.split()[0]) > 355.05e-9 else line for line in lines]
    assert offset_mc.read_search(write_record(tmp_path, late), SUPPLY)["after"] > 3e-3


def test_search_record_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        offset_mc.read_search(tmp_path / "search.txt", SUPPLY)


@pytest.mark.parametrize("damage", ["text", "columns", "short"])
def test_search_record_garbled_fails(tmp_path, damage):
    lines = rows()
    if damage == "text":
        lines[100] = lines[100].replace("e-07", "e-O7", 1)
    elif damage == "columns":
        lines[100] = " ".join(lines[100].split()[:-2])
    else:
        lines = [line for line in lines if float(line.split()[0]) < 360e-9]
    with pytest.raises(MeasureError):
        offset_mc.read_search(write_record(tmp_path, lines), SUPPLY)


@pytest.mark.parametrize("level, message", [(0.0, "never rises"), (SUPPLY, "from the start")])
def test_search_record_without_done_edge_fails(tmp_path, level, message):
    lines = [set_column(line, 1, level) for line in rows()]
    with pytest.raises(MeasureError, match=message):
        offset_mc.read_search(write_record(tmp_path, lines), SUPPLY)


def test_search_record_bit_at_no_level_fails(tmp_path):
    # columns: IF difference, DONE, then CODE5 down to CODE0
    lines = [set_column(line, 5, 0.5 * SUPPLY) if float(line.split()[0]) > 350e-9 else line for line in rows()]
    with pytest.raises(MeasureError, match="CODE2"):
        offset_mc.read_search(write_record(tmp_path, lines), SUPPLY)


# the model's answer

@pytest.mark.parametrize("i_os, threshold, code", [
    (2.4e-6, 0.0, 41),      # 37.35 - 0.9 * 41 = 0.45 mV
    (2.4e-6, 0.5e-3, 40),   # the trip point above zero ends a code lower
    (2.4e-6, -0.5e-3, 42),
    (-2.4e-6, 0.0, 21),     # 19.35 - 0.9 * 21 = 0.45 mV
    (2.4e-5, 0.0, 63),      # beyond the span
    (-2.4e-5, 0.0, 0),
])
def test_search_code_known(i_os, threshold, code):
    parameters = dict(LOAD, i_os=i_os)
    assert offset_mc.search_code(lambda trial: offset_mc.if_level(parameters, trial), threshold) == code


def test_if_level_known():
    assert offset_mc.if_level(LOAD, 40) == pytest.approx(1.35e-3, abs=1e-9)
    assert offset_mc.if_level(dict(LOAD, i_os=-2.4e-6), 40) == pytest.approx(-16.65e-3, abs=1e-9)


@pytest.mark.parametrize("code, after, accepted", [
    (40, 1.35e-3, True),
    (40, -1.35e-3, False),  # sign swapped
    (40, 2.70e-3, False),   # twice the level
    (41, 0.45e-3, False),   # a code off, away from a trip point
    (38, 3.15e-3, False),
])
def test_check_search(code, after, accepted):
    parameters = dict(LOAD, vos_comp=0.6e-3)
    found = {"code": code, "after": after}
    if accepted:
        assert offset_mc.check_search(parameters, found, LSB) == 40
    else:
        with pytest.raises(MeasureError):
            offset_mc.check_search(parameters, found, LSB)


def test_check_search_either_code_at_trip_point():
    # the trip point 10 uV from code 41's level: either neighbour is a right answer
    parameters = dict(LOAD, vos_comp=0.44e-3)
    offset_mc.check_search(parameters, {"code": 40, "after": 1.35e-3}, LSB)
    offset_mc.check_search(parameters, {"code": 41, "after": 0.45e-3}, LSB)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert offset_mc.main([]) == 1
    captured = capsys.readouterr()
    assert "offset_mv" not in captured.out


# the search deck on the model, about 2 s

@pytest.mark.parametrize("vos_comp, code, after", [(0.5e-3, 40, 1.35e-3), (-0.5e-3, 42, -0.45e-3)])
def test_search_deck_on_the_model(tmp_path, vos_comp, code, after):
    for tool in ("ngspice", "openvaf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    header = tmp_path / "header.spice"
    header.write_text(f"* offset test\n.temp 27\n.param vdd={SUPPLY}\n")
    model.prepare(tmp_path, header, None)
    model.write_card(tmp_path, dict(LOAD, vos_comp=vos_comp))
    offset_mc.write_logic(tmp_path)
    print(f"running offset_search.sp with vos_comp {vos_comp * 1e3:g} mV", flush=True)
    model.simulate(tmp_path, offset_mc.BENCHES / "offset_search.sp")
    found = offset_mc.read_search(tmp_path / "search.txt", SUPPLY)
    assert found["code"] == code
    assert found["after"] == pytest.approx(after, abs=0.01e-3)
    assert 0 < found["after"] - vos_comp <= LSB


def test_search_deck_missing_card_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* offset test\n.temp 27\n.param vdd={SUPPLY}\n")
    model.prepare(tmp_path, header, None)
    offset_mc.write_logic(tmp_path)
    with pytest.raises(MeasureError):
        model.simulate(tmp_path, offset_mc.BENCHES / "offset_search.sp")
