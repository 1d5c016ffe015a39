#!/usr/bin/env python3
"""ARCLO search bench around the model"""
import argparse
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, window_mean  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "logic_model.sp"
LOGIC = ROOT / "top" / "arclo_logic.spice"
LIBRARY = ROOT / "build" / "logic" / "arclo_cal_cosim.so"
LIBRARY_SOURCES = (ROOT / "logic" / "arclo_cal.sv", ROOT / "logic" / "arclo_cal_cosim.v")

# the record the deck writes, in its order
RECORD = ("v(clk)", "v(rst_n)", "v(load)", "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)",
          "v(code0)", "v(done)", "v(comp_en)", "ifd")
CODE_BITS = ("v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)")

# the search
RESET_CODE = 32
TOP_CODE = 63
ENABLE_EDGE = 2           # COMP_EN rises at the second rising edge after release
LAST_DECISION_EDGE = 14   # one bit every two cycles from the fourth edge
DONE_LIMIT = 320e-9       # release to DONE, the specification's limit
SETTLE = 1e-9             # a logic output settles within this after its cause
DECISION_GUARD = 0.05     # the smallest decision margin a case may have, in LSB
# The model's comparator swings 76% of its output for 50 uV (v_res, about 0.05 LSB), so a decision
# closer than that could reach the logic as neither level.

# the schedule of each run (deck parameters), clock rising edges at 10 ns + k x 20 ns
PERIOD = 20e-9
LOAD_1, FLIP_1, UNLOAD_1 = 20e-9, 35e-9, 50e-9
RELEASE_1_EDGE = 70e-9
BACK_2, LOAD_2, FLIP_2, UNLOAD_2 = 400e-9, 405e-9, 425e-9, 445e-9
RESET_2 = 470e-9
RELEASE_2_EDGE = 510e-9
STOP = 860e-9
FIRST_EVALUATION = 15e-9  # Verilator first evaluates at the first clock edge, 10 ns
RESIDUAL_WINDOW = (365e-9, 403e-9)  # after the first search's latest DONE, 350 ns, before LOAD
LOAD_CODE = 45            # CODE_IN, its complement halfway through each LOAD pulse
PHASES = tuple(1.25e-9 + PERIOD / 8 * index for index in range(8))  # release after a rising edge

# cases: pre-trim offset and comparator offset in mV, or in LSB where marked
CASES = (
    ("extracted", None, 0.0),
    ("mV", -45.0, 0.0),
    ("mV", -31.0, 1.5),
    ("mV", -20.0, 0.0),
    ("mV", -5.2, -1.5),
    ("mV", -0.6, 0.0),
    ("mV", 0.0, 0.0),
    ("mV", 0.4, 1.5),
    ("mV", 3.3, -1.5),
    ("mV", 19.4, 0.0),
    ("mV", 31.0, -1.5),
    ("mV", 45.0, 1.5),
    ("LSB", 30.7, 0.0),
    ("LSB", 31.8, 0.0),
    ("LSB", -30.7, 0.0),
    ("LSB", -31.8, 0.0),
)


# the model's transfer

def if_difference(code, offset, lsb):
    """V(IFP) - V(IFN) at a code: the pre-trim offset less one step a code above the mid point."""
    return offset + lsb * (31.5 - code)


def expected_search(offset, lsb, comparator_offset=0.0):
    """The code after each decision of the search on the model's transfer, and the smallest margin.

    A trial bit stays when V(IFP) - V(IFN) at the trial code is above the comparator's offset.
    """
    if not lsb > 0:
        raise MeasureError(f"a trim step of {lsb:g} V: the expected search needs a positive step")
    code = RESET_CODE
    path = [code]
    margin = math.inf
    for bit in range(5, -1, -1):
        over = if_difference(code, offset, lsb) - comparator_offset
        margin = min(margin, abs(over))
        if not over > 0:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
        path.append(code)
    return path, margin


def trim_side(offset, lsb, comparator_offset=0.0):
    """'inside' when the DAC can bring the IF difference across the comparator's offset, else the end code's side."""
    if if_difference(TOP_CODE, offset, lsb) > comparator_offset:
        return "high"
    if not if_difference(0, offset, lsb) > comparator_offset:
        return "low"
    return "inside"


# the record

def read_record(path, names=RECORD):
    """Time and the named columns of a wrdata record written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise MeasureError(f"{path}: columns {' '.join(header)[:120]!r}, expected time {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != len(header):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(header)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time does not rise")
    return t, {name: data[:, index + 1] for index, name in enumerate(names)}


def _span(t, v, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    return np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))


def level(t, v, start, stop, vdd):
    """1 or 0 when a logic signal stays above 80% or below 20% of the supply over the window, else None."""
    values = _span(t, v, start, stop)
    if np.all(values > 0.8 * vdd):
        return 1
    if np.all(values < 0.2 * vdd):
        return 0
    return None


def code_level(t, columns, start, stop, vdd):
    """The code held over the window, or None when a bit is unknown or moves."""
    code = 0
    for name in CODE_BITS:
        bit = level(t, columns[name], start, stop, vdd)
        if bit is None:
            return None
        code = 2 * code + bit
    return code


def crossings(t, v, threshold, start, stop, rising=True):
    """Interpolated times in (start, stop) where v crosses the threshold upwards (or downwards)."""
    above = v > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    times = t[index] + (threshold - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return [float(time) for time in times if start < time < stop]


def first_rise(t, v, threshold, start, stop):
    found = crossings(t, v, threshold, start, stop)
    return found[0] if found else None


# checks

class Checks:
    """A tally of checks; each failure keeps its message."""

    def __init__(self):
        self.count = 0
        self.failures = []

    def check(self, passed, message):
        self.count += 1
        if not passed:
            self.failures.append(message)
        return passed


def check_search(checks, t, columns, vdd, name, release, frame_end, after_windows, path):
    """Reset release to the end of a search's frame: enable, trial codes, DONE and the final code.

    after_windows are the spans after DONE where LOAD is low and the code must hold the search's result.
    Returns the release-to-DONE time (None when DONE never rose) and the code held after DONE.
    """
    half = 0.5 * vdd
    release_time = first_rise(t, columns["v(rst_n)"], half, release - 1e-9, release + 1e-9)
    if release_time is None:
        raise MeasureError(f"{name}: no reset release near {release * 1e9:.2f} ns in the record")
    edges = crossings(t, columns["v(clk)"], half, release_time, frame_end)
    if len(edges) < LAST_DECISION_EDGE + 1:
        raise MeasureError(f"{name}: {len(edges)} clock edges after release, expected {LAST_DECISION_EDGE + 1}")
    enable_edge, last_edge = edges[ENABLE_EDGE - 1], edges[LAST_DECISION_EDGE - 1]

    # check COMP_EN from R2 to the last decision
    before = level(t, columns["v(comp_en)"], release_time, enable_edge, vdd)
    during = level(t, columns["v(comp_en)"], enable_edge + SETTLE, last_edge, vdd)
    after = level(t, columns["v(comp_en)"], last_edge + SETTLE, frame_end, vdd)
    checks.check(before == 0 and during == 1 and after == 0,
                 f"{name}: COMP_EN {before}, {during}, {after} before R{ENABLE_EDGE}, to R{LAST_DECISION_EDGE}"
                 f" and after, expected 0, 1, 0")

    # compare the trial codes
    decision_edges = edges[3:LAST_DECISION_EDGE:2]
    starts = [release_time] + [edge + SETTLE for edge in decision_edges[:-1]]
    wrong = []
    for step, (start, stop) in enumerate(zip(starts, decision_edges)):
        found = code_level(t, columns, start, stop, vdd)
        if found != path[step]:
            wrong.append(f"{found} for {path[step]} after decision {step}")
    checks.check(not wrong, f"{name}: trial codes wrong: {'; '.join(wrong)}")

    # time DONE
    done = first_rise(t, columns["v(done)"], half, release_time, frame_end)
    done_time = None if done is None else done - release_time
    checks.check(done is not None and last_edge < done < last_edge + SETTLE,
                 f"{name}: DONE rose at {_ns(done)} ns, the last decision at {last_edge * 1e9:.2f} ns")
    checks.check(done_time is not None and done_time <= DONE_LIMIT,
                 f"{name}: DONE {_ns(done_time)} ns after release, limit {DONE_LIMIT * 1e9:g} ns")
    if done is None or done + 2 * SETTLE > frame_end:
        return done_time, None

    # check the state after DONE
    held = level(t, columns["v(done)"], done + SETTLE, frame_end, vdd)
    idle = level(t, columns["v(comp_en)"], done + SETTLE, frame_end, vdd)
    checks.check(held == 1 and idle == 0, f"{name}: after DONE, DONE {held} and COMP_EN {idle}, expected 1 and 0")
    spans = [(max(start, done + SETTLE), stop) for start, stop in after_windows]
    codes = [code_level(t, columns, start, stop, vdd) if start < stop else None for start, stop in spans]
    checks.check(len(set(codes)) == 1 and codes[0] is not None,
                 f"{name}: code after DONE {', '.join(str(code) for code in codes)}, not one steady code")
    final = codes[0] if len(set(codes)) == 1 else None
    checks.check(final == path[-1], f"{name}: code {final}, expected {path[-1]}")
    return done_time, final


def check_reset(checks, t, columns, vdd, name, span, code_windows):
    """DONE and COMP_EN low over the reset span, the reset code over its windows without LOAD."""
    done = level(t, columns["v(done)"], *span, vdd)
    enable = level(t, columns["v(comp_en)"], *span, vdd)
    codes = [code_level(t, columns, start, stop, vdd) for start, stop in code_windows]
    checks.check(done == 0 and enable == 0 and codes == [RESET_CODE] * len(codes),
                 f"{name}: in reset DONE {done}, COMP_EN {enable}, code {', '.join(str(code) for code in codes)},"
                 f" expected 0, 0, {RESET_CODE}")


def check_load(checks, t, columns, vdd, name, load, flip, unload, underneath):
    """CODE follows CODE_IN while LOAD is high, and returns to the code underneath when it falls."""
    value = LOAD_CODE
    first = code_level(t, columns, load + 2 * SETTLE, flip, vdd)
    second = code_level(t, columns, flip + 2 * SETTLE, unload, vdd)
    back = code_level(t, columns, unload + 2 * SETTLE, unload + 10e-9, vdd)
    checks.check(first == value and second == TOP_CODE - value and back == underneath,
                 f"{name}: LOAD codes {first}, {second}, then {back}, expected {value}, {TOP_CODE - value},"
                 f" then {underneath}")


def _ns(value):
    return "none" if value is None else f"{value * 1e9:.2f}"


def _millivolts(value):
    return "none" if value is None else f"{value * 1e3:.4f}"


def check_run(checks, record, vdd, index, offset, lsb, comparator_offset):
    """Every check of one run: reset and LOAD, both searches, the trimmed IF difference."""
    name = f"case {index}"
    t, columns = read_record(record)
    if t[0] > 0 or t[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"{record}: the record spans {t[0]:g} to {t[-1]:g} s, not the run")
    path, _ = expected_search(offset, lsb, comparator_offset)
    release_1, release_2 = releases(index)

    # check reset, LOAD and the first search
    check_reset(checks, t, columns, vdd, f"{name} reset 1", (FIRST_EVALUATION, release_1),
                [(FIRST_EVALUATION, LOAD_1), (UNLOAD_1 + 2 * SETTLE, release_1)])
    check_load(checks, t, columns, vdd, f"{name} reset 1", LOAD_1, FLIP_1, UNLOAD_1, RESET_CODE)
    done_1, code_1 = check_search(checks, t, columns, vdd, f"{name} search 1", release_1, RESET_2,
                                  [(release_1, LOAD_2), (UNLOAD_2 + 2 * SETTLE, RESET_2)], path)
    check_load(checks, t, columns, vdd, f"{name} search 1", LOAD_2, FLIP_2, UNLOAD_2,
               path[-1] if code_1 is None else code_1)

    # measure the trimmed IF difference
    residual = window_mean(t, columns["ifd"], *RESIDUAL_WINDOW)
    side = trim_side(offset, lsb, comparator_offset)
    residual_lsb = (residual - comparator_offset) / lsb
    if side == "inside":
        checks.check(abs(residual_lsb) <= 1.0, f"{name}: residual {residual_lsb:.3f} LSB from the comparator's offset")
    else:
        end = TOP_CODE if side == "high" else 0
        checks.check(code_1 == end, f"{name}: offset beyond the {side} end, code {code_1}, expected {end}")

    # compare the bench with the model's transfer
    # A mismatch here means the expected codes above were worked out on the wrong transfer.
    model_difference = None if code_1 is None else if_difference(code_1, offset, lsb)
    checks.check(model_difference is not None and abs(residual - model_difference) <= 0.05 * lsb,
                 f"{name}: IF difference {residual * 1e3:.4f} mV after trim at code {code_1}, the model's transfer"
                 f" gives {_millivolts(model_difference)} mV")

    # check the second reset and search
    check_reset(checks, t, columns, vdd, f"{name} reset 2", (RESET_2 + 2 * SETTLE, release_2),
                [(RESET_2 + 2 * SETTLE, release_2)])
    done_2, code_2 = check_search(checks, t, columns, vdd, f"{name} search 2", release_2, STOP,
                                  [(release_2, STOP)], path)
    checks.check(code_2 is not None and code_2 == code_1, f"{name}: second search code {code_2}, first {code_1}")
    return {"done": [value for value in (done_1, done_2) if value is not None], "codes": (code_1, code_2),
            "residual_lsb": residual_lsb if side == "inside" else None}


def releases(index):
    """Both reset releases of a run, each at its own phase of the clock."""
    return (RELEASE_1_EDGE + PHASES[index % len(PHASES)],
            RELEASE_2_EDGE + PHASES[(index + 3) % len(PHASES)])


# the report

def report(checks, figures):
    """The bench's printed lines: one per failed check, the figures, then the failure count."""
    lines = [f"failed: {message}" for message in checks.failures]
    lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
    lines += [f"checks = {checks.count}", f"failures = {len(checks.failures)}"]
    return lines


def worst_figures(done_times, residuals):
    """The longest release-to-DONE time and the residual farthest from the comparator's offset, signed."""
    if not done_times or not residuals:
        raise MeasureError("no search reached DONE inside the trim range: no figures to give")
    return {"done_worst_ns": 1e9 * max(done_times), "residual_worst_lsb": max(residuals, key=abs)}


# the runs

def write_logic(folder, library):
    """The search's d_cosim wrapper with the project root and the library's path written in."""
    text = LOGIC.read_text()
    default = "$ROOT/build/logic/arclo_cal_cosim.so"
    if text.count(default) != 1:
        raise MeasureError(f"{LOGIC.name}: the library path {default} is not there once")
    text = text.replace(default, str(library)).replace("$ROOT", str(ROOT))
    (folder / "arclo_logic.spice").write_text(text)


def write_case(folder, index):
    """The run's schedule and loaded code as deck parameters."""
    release_1, release_2 = releases(index)
    values = {"release_1": release_1, "reset_2": RESET_2, "release_2": release_2,
              "load_1": LOAD_1, "unload_1": UNLOAD_1, "load_2": LOAD_2, "unload_2": UNLOAD_2,
              "flip_1": FLIP_1, "back_2": BACK_2, "flip_2": FLIP_2}
    bits = {f"ci{bit}": (LOAD_CODE >> bit) & 1 for bit in range(5, -1, -1)}
    lines = [f".param {key}={value:.6g}" for key, value in values.items()]
    lines.append(".param " + " ".join(f"{key}={value}" for key, value in bits.items()))
    (folder / "logic_case.inc").write_text("\n".join(lines) + "\n")


def case_offsets(case, parameters):
    """The pre-trim and comparator offsets of a case, in V.

    The decisions' thresholds lie half a step either side of whole steps from the comparator's offset,
    so a case given in mV (or the extracted offset) is moved to the nearest whole step: no decision
    then falls within the comparator's resolution, whatever the corner's step.
    """
    unit, offset, comparator = case
    lsb = parameters["lsb"]
    comparator_v = comparator * 1e-3
    if unit == "LSB":
        return comparator_v + offset * lsb, comparator_v
    wanted = parameters["offset_pre"] if unit == "extracted" else offset * 1e-3
    return comparator_v + round((wanted - comparator_v) / lsb) * lsb, comparator_v


def run_bench(folder, header, netlist, library):
    """Every case through the model and the search; the tally of checks and the figures."""
    # check the library
    if not library.is_file():
        raise MeasureError(f"{library}: no co-simulation library (make logic)")
    if library == LIBRARY and any(source.stat().st_mtime > library.stat().st_mtime for source in LIBRARY_SOURCES):
        raise MeasureError(f"{library} is older than the search's source (make logic)")

    # take the model's parameters from the load run
    # The RF input stays at its bias, so the transconductor's parameters are not needed.
    print("logic: model parameters from the load run", flush=True)
    model.prepare(folder, header, netlist)
    # The search is judged on an ideal DAC of the measured mean step, so each bit's own current is left
    # out of the card; offset_mc keeps them.
    parameters = {key: value for key, value in model.load_parameters(folder).items() if not key.startswith("i_bit")}
    lsb = parameters["lsb"]
    total = 1 / (1 / parameters["r_out"] + 1 / model.BENCH_RESISTANCE)
    vdd = header_vdd(folder / "header.spice")
    write_logic(folder, library)

    # run and check each case
    checks = Checks()
    done_times, residuals = [], []
    for index, case in enumerate(CASES):
        offset, comparator = case_offsets(case, parameters)
        path, margin = expected_search(offset, lsb, comparator)
        if margin < DECISION_GUARD * lsb:
            raise MeasureError(f"case {index}: a decision {margin * 1e6:.1f} uV from the comparator's threshold,"
                               f" inside the guard of {DECISION_GUARD:g} LSB: move the case")
        name = f"case {index}"

        # set the offsets and the schedule
        print(f"logic: {name}, offset {offset * 1e3:.3f} mV, comparator {comparator * 1e3:.1f} mV,"
              f" expected code {path[-1]}, smallest decision margin {margin / lsb:.2f} LSB", flush=True)
        model.write_card(folder, {**parameters, "i_os": 2 * offset / total, "vos_comp": comparator})
        write_case(folder, index)

        # simulate and keep the record
        record = folder / "logic.txt"
        record.unlink(missing_ok=True)
        model.simulate(folder, DECK, f"logic_case_{index}.log")
        kept = folder / f"logic_case_{index}.txt"
        shutil.move(record, kept)

        # check the record
        failed = len(checks.failures)
        figures = check_run(checks, kept, vdd, index, offset, lsb, comparator)
        print(f"logic: {name}: codes {figures['codes'][0]} and {figures['codes'][1]},"
              f" DONE after {', '.join(f'{1e9 * value:.2f}' for value in figures['done'])} ns,"
              f" {len(checks.failures) - failed} failed", flush=True)
        done_times += figures["done"]
        if figures["residual_lsb"] is not None:
            residuals.append(figures["residual_lsb"])

    # give the worst figures
    figures = {**worst_figures(done_times, residuals), "lsb_mv": 1e3 * lsb,
               "offset_pre_mv": 1e3 * parameters["offset_pre"], "cases": len(CASES)}
    return checks, figures


def header_vdd(header):
    """The supply of the corner's header."""
    found = re.findall(r"(?mi)^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise MeasureError(f"{header}: {len(found)} lines '.param vdd=', expected one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{header}: vdd {found[0]!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--library", type=Path, default=LIBRARY, help="the search's d_cosim library")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = model.environment_paths()
        checks, figures = run_bench(folder.resolve(), header, netlist, arguments.library.resolve())
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in report(checks, figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
