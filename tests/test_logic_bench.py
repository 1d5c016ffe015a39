"""Known-answer tests of the search bench around the model"""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import logic_bench as bench  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
MV = 1e-3

# hand-worked results of logic/tb_arclo_cal.sv, one step of 1 mV per code
ICARUS_RESULTS = {5.2: 36, -7.6: 23, 0.3: 31, -0.7: 30, 12.9: 44, -19.4: 12, 31.2: 62, 31.8: 63, 45.0: 63,
                  -30.2: 1, -31.2: 0, -45.0: 0}


# the expected search

def test_search_known_answer():
    path, margin = bench.expected_search(5.2 * MV, 1 * MV)
    assert path == [32, 48, 40, 36, 38, 37, 36]
    assert margin == pytest.approx(0.3 * MV)


def test_search_catches_a_step_off_by_two():
    assert bench.expected_search(5.2 * MV, 2 * MV)[0][-1] == 34
    assert bench.expected_search(5.2 * MV, 0.5 * MV)[0][-1] == 41


def test_search_mirrors_with_the_sign():
    assert bench.expected_search(-5.2 * MV, 1 * MV)[0][-1] == 26
    assert bench.expected_search(0.0, 1 * MV)[0][-1] == 31


def test_search_with_comparator_offset_both_signs():
    assert bench.expected_search(5.2 * MV, 1 * MV, 1.5 * MV)[0][-1] == 35
    assert bench.expected_search(5.2 * MV, 1 * MV, -1.5 * MV)[0][-1] == 38


@pytest.mark.parametrize("offset, code", sorted(ICARUS_RESULTS.items()))
def test_search_agrees_with_the_icarus_bench(offset, code):
    assert bench.expected_search(offset * MV, 1 * MV)[0][-1] == code


def test_search_beyond_the_range():
    assert bench.expected_search(45 * MV, 1 * MV)[0][-1] == 63
    assert bench.expected_search(-45 * MV, 1 * MV)[0][-1] == 0
    assert bench.trim_side(45 * MV, 1 * MV) == "high"
    assert bench.trim_side(-45 * MV, 1 * MV) == "low"
    assert bench.trim_side(5.2 * MV, 1 * MV) == "inside"


def test_range_edges():
    assert bench.trim_side(31.0 * MV, 1 * MV) == "inside"
    assert bench.trim_side(32.0 * MV, 1 * MV) == "high"
    assert bench.trim_side(-31.0 * MV, 1 * MV) == "inside"
    assert bench.trim_side(-32.0 * MV, 1 * MV) == "low"
    assert bench.trim_side(-30.5 * MV, 1 * MV, 1.5 * MV) == "low"
    assert bench.trim_side(-29.5 * MV, 1 * MV, 1.5 * MV) == "inside"


def test_search_needs_a_positive_step():
    with pytest.raises(MeasureError):
        bench.expected_search(5.2 * MV, 0.0)
    with pytest.raises(MeasureError):
        bench.expected_search(5.2 * MV, -1 * MV)


# the record readers

def test_record_known_code_and_done_time():
    t, columns = bench.read_record(CASES / "logic_record.txt")
    assert bench.code_level(t, columns, 1e-9, 19.9e-9, VDD) == 32
    assert bench.code_level(t, columns, 20.2e-9, 99e-9, VDD) == 37
    assert bench.code_level(t, columns, 15e-9, 25e-9, VDD) is None
    assert bench.first_rise(t, columns["v(done)"], 0.5 * VDD, 0, 100e-9) == pytest.approx(62.5e-9, abs=1e-12)
    assert bench.first_rise(t, columns["v(rst_n)"], 0.5 * VDD, 0, 100e-9) == pytest.approx(5.05e-9, abs=1e-12)
    edges = bench.crossings(t, columns["v(clk)"], 0.5 * VDD, 0, 100e-9)
    assert edges == pytest.approx([10.05e-9, 30.05e-9, 50.05e-9, 70.05e-9, 90.05e-9], abs=1e-12)
    falls = bench.crossings(t, columns["v(clk)"], 0.5 * VDD, 0, 100e-9, rising=False)
    assert falls == pytest.approx([20.05e-9, 40.05e-9, 60.05e-9, 80.05e-9], abs=1e-12)
    assert bench.level(t, columns["v(rst_n)"], 6e-9, 100e-9, VDD) == 1
    assert bench.level(t, columns["v(done)"], 0, 60e-9, VDD) == 0
    assert bench.level(t, columns["v(done)"], 60e-9, 70e-9, VDD) is None


def test_record_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_record(tmp_path / "logic.txt")


def test_record_garbled_fails():
    with pytest.raises(MeasureError):
        bench.read_record(CASES / "logic_record_garbled.txt")


def test_record_with_swapped_columns_fails(tmp_path):
    lines = (CASES / "logic_record.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(code5)", "v(swap)").replace("v(code0)", "v(code5)").replace("v(swap)", "v(code0)")
    (tmp_path / "swapped.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.read_record(tmp_path / "swapped.txt")


def test_record_cut_short_fails(tmp_path):
    lines = (CASES / "logic_record.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:5] + [lines[5][:40]]) + "\n")
    with pytest.raises(MeasureError):
        bench.read_record(tmp_path / "short.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError):
        bench.read_record(tmp_path / "empty.txt")


def test_window_outside_the_record_fails():
    t, columns = bench.read_record(CASES / "logic_record.txt")
    with pytest.raises(MeasureError):
        bench.code_level(t, columns, 90e-9, 110e-9, VDD)


# the checks on an ideal search

DELAY = 0.3e-9     # clock edge to a logic output
RAMP = 0.1e-9


def ideal_record(path, index, offset, lsb, comparator=0.0, fault=None, done_delay=0.0):
    """A record of the search as the RTL runs it, written as the deck would; a fault bends one part."""
    expected = bench.expected_search(offset, lsb, comparator)[0]
    release_1, release_2 = bench.releases(index)
    edges = [10e-9 + 20e-9 * k + 0.5 * RAMP for k in range(44)]
    code = [(0.0, 0), (edges[0] + DELAY, 32)]
    enable, done = [], []

    def search(release, enable_end):
        after = [edge for edge in edges if edge > release + 0.5 * RAMP]
        for step in range(1, 7):
            value = expected[step] ^ (1 if fault == "last_bit" and step == 6 else 0)
            code.append((after[2 * step + 1] + DELAY, value))
        enable.append((after[1] + DELAY, 1))
        enable.append((enable_end if fault == "enable_held" else after[13] + DELAY, 0))
        done.append((after[13] + DELAY + done_delay, 1))
        return code[-1][1]

    # reset, LOAD in reset, first search, LOAD after it, second reset and search
    code += [(bench.LOAD_1 + DELAY, 45), (bench.FLIP_1 + DELAY, 18), (bench.UNLOAD_1 + DELAY, 32)]
    final = search(release_1, bench.RESET_2 + DELAY)
    loaded = 45 if fault != "load_ignored" else final
    code += [(bench.LOAD_2 + DELAY, loaded), (bench.FLIP_2 + DELAY, 63 - loaded if loaded == 45 else final),
             (bench.UNLOAD_2 + DELAY, final), (bench.RESET_2 + DELAY, 0 if fault == "reset_code" else 32)]
    done.append((bench.RESET_2 + DELAY, 0))
    search(release_2, bench.STOP + 1e-9)

    knots = set(np.arange(0, bench.STOP + 1e-12, 0.05e-9))
    clock = [(0.0, 0)]
    for edge in edges:
        clock += [(edge - 0.5 * RAMP, 1), (edge + 10e-9 - 0.5 * RAMP, 0)]
    reset = [(0.0, 0), (release_1, 1), (bench.RESET_2, 0), (release_2, 1)]
    load = [(0.0, 0), (bench.LOAD_1, 1), (bench.UNLOAD_1, 0), (bench.LOAD_2, 1), (bench.UNLOAD_2, 0)]

    def wave(events):
        times, values = [0.0], [events[0][1]]
        for time, value in events[1:]:
            times += [time, time + RAMP]
            values += [values[-1], value]
            knots.update((time, time + RAMP))
        return times, values

    signals = {"v(clk)": wave(clock), "v(rst_n)": wave(reset), "v(load)": wave(load),
               "v(done)": wave([(0.0, 0)] + sorted(done)), "v(comp_en)": wave([(0.0, 0)] + enable)}
    for bit in range(6):
        signals[f"v(code{bit})"] = wave([(time, (value >> bit) & 1) for time, value in code])
    grid = np.array(sorted(time for time in knots if time <= bench.STOP))
    columns = {name: VDD * np.interp(grid, *signals[name]) for name in signals}
    held = np.array([value for _, value in code])[np.searchsorted([time for time, _ in code], grid, side="right") - 1]
    columns["ifd"] = np.array([bench.if_difference(value, offset, lsb) for value in held])
    rows = np.column_stack([grid] + [columns[name] for name in bench.RECORD])
    np.savetxt(path, rows, fmt="%.9e", header=" ".join(("time",) + bench.RECORD), comments="")
    return expected[-1]


def checked(tmp_path, fault=None, offset=5.2 * MV, lsb=1 * MV, comparator=0.0, index=3, done_delay=0.0):
    record = tmp_path / "record.txt"
    ideal_record(record, index, offset, lsb, comparator, fault, done_delay)
    checks = bench.Checks()
    figures = bench.check_run(checks, record, VDD, index, offset, lsb, comparator)
    return checks, figures


def test_ideal_search_passes(tmp_path):
    checks, figures = checked(tmp_path)
    assert checks.failures == []
    assert checks.count == 21
    assert figures["codes"] == (36, 36)
    # release at 70 + 8.75 ns, R14 at 350.05 ns, DONE 0.35 ns later; release 2 at 510 + 16.25 ns
    assert figures["done"] == pytest.approx([350.4e-9 - 78.8e-9, 790.4e-9 - 526.3e-9], abs=2e-12)
    assert figures["residual_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_ideal_search_beyond_range_passes(tmp_path):
    checks, figures = checked(tmp_path, offset=-45 * MV, comparator=1.5 * MV, index=0)
    assert checks.failures == []
    assert figures["codes"] == (0, 0)
    assert figures["residual_lsb"] is None


@pytest.mark.parametrize("fault, words", [
    ("enable_held", ["search 1: COMP_EN 0, 1, 1", "search 2: COMP_EN 0, 1, 1", "COMP_EN 1, expected 1 and 0"]),
    ("last_bit", ["search 1: code 37, expected 36", "search 2: code 37, expected 36"]),
    ("reset_code", ["reset 2: in reset"]),
    ("load_ignored", ["search 1: LOAD codes 36, 36"]),
])
def test_faults_fail_their_checks(tmp_path, fault, words):
    checks, _ = checked(tmp_path, fault)
    assert checks.failures
    for word in words:
        assert any(word in message for message in checks.failures), checks.failures


def test_done_a_cycle_late(tmp_path):
    # released 1.25 ns after an edge: DONE 279.1 ns after release, 299.1 ns one cycle late
    checks, figures = checked(tmp_path, index=0, done_delay=20e-9)
    assert figures["done"][0] == pytest.approx(299.1e-9, abs=2e-12)
    assert any("search 1: DONE rose at" in message for message in checks.failures)
    assert not any("limit" in message for message in checks.failures)


def test_done_past_the_limit(tmp_path):
    # released 8.75 ns after an edge: DONE 271.6 ns after release, 331.6 ns three cycles late
    checks, figures = checked(tmp_path, index=3, done_delay=60e-9)
    assert figures["done"][0] == pytest.approx(331.6e-9, abs=2e-12)
    assert any("search 1: DONE 331.60 ns after release, limit 320 ns" in message for message in checks.failures)


# the counter and the worst figures

def test_report_counts_failures():
    checks = bench.Checks()
    for passed, message in ((True, "a"), (False, "case 1: code 3, expected 4"), (True, "b"), (False, "case 2: x")):
        checks.check(passed, message)
    lines = bench.report(checks, {"done_worst_ns": 279.04})
    assert [line for line in lines if line.startswith("failures = ")] == ["failures = 2"]
    assert "checks = 4" in lines
    assert "done_worst_ns = 279.04" in lines
    assert sum(line.startswith("failed: ") for line in lines) == 2
    assert not any(line.lower().startswith(("error", "fatal")) for line in lines)


def test_report_with_no_failures():
    lines = bench.report(bench.Checks(), {})
    assert lines[-1] == "failures = 0"


def test_worst_figures_in_both_orders():
    for residuals in ([0.3, -0.9, 0.5], [-0.9, 0.5, 0.3]):
        assert bench.worst_figures([261e-9, 279e-9], residuals)["residual_worst_lsb"] == -0.9
    for residuals in ([0.9, -0.3], [-0.3, 0.9]):
        assert bench.worst_figures([1e-9], residuals)["residual_worst_lsb"] == 0.9
    for times in ([261e-9, 279e-9], [279e-9, 261e-9]):
        assert bench.worst_figures(times, [0.5])["done_worst_ns"] == pytest.approx(279)


def test_worst_figures_need_values():
    with pytest.raises(MeasureError):
        bench.worst_figures([], [0.5])
    with pytest.raises(MeasureError):
        bench.worst_figures([270e-9], [])


def test_header_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.62\n")
    assert bench.header_vdd(header) == 1.62
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(MeasureError):
        bench.header_vdd(header)


def test_logic_wrapper_gets_the_library(tmp_path):
    bench.write_logic(tmp_path, Path("/somewhere/broken.so"))
    text = (tmp_path / "arclo_logic.spice").read_text()
    assert 'simulation="/somewhere/broken.so"' in text
    assert "$ROOT" not in text


# one case through ngspice

def test_one_case_in_cosimulation(tmp_path):
    assert bench.LIBRARY.is_file(), "run make logic first: the co-simulation library is missing"
    header = tmp_path / "corner.spice"
    header.write_text("* test corner\n.temp 27\n.param vdd=1.8\n")
    model.prepare(tmp_path, header, None)
    bench.write_logic(tmp_path, bench.LIBRARY)
    # 20 kohm of IF resistance and 0.1 uA a unit: 1 mV a step with the bench's 20 kohm across
    offset, comparator, index = 5.2 * MV, 0.0, 5
    model.write_card(tmp_path, {"r_out": 20e3, "c_out": 0.1e-12, "vcm": 1.05, "i_unit": 0.1e-6,
                                "i_os": 2 * offset / 10e3, "vos_comp": comparator})
    bench.write_case(tmp_path, index)
    model.simulate(tmp_path, bench.DECK)
    shutil.move(tmp_path / "logic.txt", tmp_path / "record.txt")
    checks = bench.Checks()
    figures = bench.check_run(checks, tmp_path / "record.txt", VDD, index, offset, 1 * MV, comparator)
    assert checks.failures == []
    assert figures["codes"] == (36, 36)
    assert figures["residual_lsb"] == pytest.approx(0.7, abs=0.02)


def test_case_offsets_whole_steps_from_the_comparator():
    parameters = {"lsb": 1e-3, "offset_pre": 1.71e-3}
    assert bench.case_offsets(("mV", 5.2, 0.0), parameters) == pytest.approx((5e-3, 0.0))
    assert bench.case_offsets(("mV", -5.2, 0.0), parameters) == pytest.approx((-5e-3, 0.0))
    assert bench.case_offsets(("mV", 5.2, 1.5), parameters) == pytest.approx((5.5e-3, 1.5e-3))
    assert bench.case_offsets(("LSB", 30.7, 0.0), parameters) == pytest.approx((30.7e-3, 0.0))
    assert bench.case_offsets(("extracted", None, 0.0), parameters) == pytest.approx((2e-3, 0.0))
    # every decision of a moved case is half a step from its threshold
    for case in bench.CASES:
        offset, comparator = bench.case_offsets(case, {"lsb": 0.9e-3, "offset_pre": 1.23e-3})
        _, margin = bench.expected_search(offset, 0.9e-3, comparator)
        assert margin >= 0.19 * 0.9e-3
