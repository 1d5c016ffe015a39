#!/usr/bin/env python3
"""ARCLO offset after trim on the model"""
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from measure import MeasureError, read_columns, window_mean  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LOGIC = ROOT / "top" / "arclo_logic.spice"
LIBRARY = ROOT / "build" / "logic" / "arclo_cal_cosim.so"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODE_BITS = 6

# the search record's window after DONE
LO_PERIOD = 1 / 2.4e9
SETTLE = 40e-9            # eight IF time constants after the last code change
WINDOW_PERIODS = 48       # 20 ns

# agreement of the search with the model's own equations
TRIP_MARGIN = 50e-6       # the model's v_res: nearer the trip point COMP leaves its logic levels
AVERAGE_MARGIN = 0.02     # share of an LSB between the record's mean and the model's IF level


# readers

def read_figure(text, name):
    """The one value printed as `name = number`; a missing, repeated or garbled line fails."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise MeasureError(f"{name}: {len(lines)} lines printed, expected one")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0])
    if not match:
        raise MeasureError(f"{name}: garbled line {lines[0].strip()!r}")
    return float(match.group(1))


def comparator_offset(log):
    """Input-referred comparator offset in volts, V(INP) - V(INN) at the trip point."""
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return 1e-3 * read_figure(path.read_text(errors="replace"), "offset_mv")


def rising_edge(t, signal, level):
    """Time of the first rise of signal through level, interpolated; the signal must start below it."""
    above = np.nonzero(signal > level)[0]
    if len(above) == 0:
        raise MeasureError("DONE never rises")
    index = above[0]
    if index == 0:
        raise MeasureError("DONE is high from the start of the record")
    t0, t1, v0, v1 = t[index - 1], t[index], signal[index - 1], signal[index]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def logic_value(t, signal, start, stop, supply, name):
    """1 or 0 for a signal held at one logic level over the window, else an error."""
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError(f"{name}: no points in the window")
    values = signal[inside]
    if np.all(values > 0.8 * supply):
        return 1
    if np.all(values < 0.2 * supply):
        return 0
    raise MeasureError(f"{name} is at no steady logic level after DONE")


def read_search(path, supply):
    """DONE's rise, the code after it and the IF difference over whole LO periods after it."""
    t, columns = read_columns(path, 2 + CODE_BITS)
    difference, done, bits = columns[0], columns[1], columns[2:]
    finished = rising_edge(t, done, 0.5 * supply)
    start = finished + SETTLE
    stop = start + WINDOW_PERIODS * LO_PERIOD
    if stop > t[-1]:
        raise MeasureError(f"the record ends at {t[-1] * 1e9:.1f} ns, before the window after DONE")
    if logic_value(t, done, finished + 1e-9, t[-1], supply, "DONE") != 1:
        raise MeasureError("DONE falls again")
    code = 0
    for position, bit in enumerate(bits):
        code += logic_value(t, bit, finished + 1e-9, t[-1], supply, f"CODE{CODE_BITS - 1 - position}") \
            << (CODE_BITS - 1 - position)
    return {"done": finished, "code": code, "after": window_mean(t, difference, start, stop)}


# the model's own answer

def if_level(parameters, code):
    """V(IFP) - V(IFN) of the model at a code, with the bench's 20 kohm across the pins."""
    total = 1 / (1 / parameters["r_out"] + 1 / model.BENCH_RESISTANCE)
    return (parameters["i_os"] + model.dac_current(code, parameters)) * total / 2


def search_code(level, threshold):
    """The code the search finds: it keeps a trial bit while the IF difference is above threshold."""
    code = 0
    for bit in reversed(range(CODE_BITS)):
        if level(code | 1 << bit) > threshold:
            code |= 1 << bit
    return code


def check_search(parameters, found, lsb):
    """Fail unless the search's code and IF level are what the model's equations give."""
    threshold = parameters["vos_comp"]
    expected = search_code(lambda code: if_level(parameters, code), threshold)
    if found["code"] != expected:
        nearest = min(abs(if_level(parameters, code) - threshold) for code in (found["code"], expected))
        if abs(found["code"] - expected) > 1 or nearest > TRIP_MARGIN:
            raise MeasureError(f"the search found code {found['code']}, the model's equations give {expected}")
    predicted = if_level(parameters, found["code"])
    if abs(found["after"] - predicted) > AVERAGE_MARGIN * lsb:
        raise MeasureError(f"the IF difference after DONE is {found['after'] * 1e3:.4f} mV, "
                           f"the model gives {predicted * 1e3:.4f} mV at code {found['code']}")
    return expected


# runs

def cpu_seconds():
    """CPU time of the finished simulations."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_logic(folder):
    """The co-simulated search's wrapper in the run folder, with the project's root written out."""
    if not LIBRARY.is_file():
        raise MeasureError(f"{LIBRARY}: no such file; run make logic")
    # ngspice knows no $ROOT
    (folder / "arclo_logic.spice").write_text(LOGIC.read_text().replace("$ROOT", str(ROOT)))


def run_sample(folder, header, netlist, supply):
    """The figures of one corner and sample."""
    times = {}
    model.prepare(folder, header, netlist)

    # take the load and the pre-trim offset, LO running
    # The bits are the held currents here: the running levels of each bit would add about 50
    # CPU-seconds to each of the 48 samples, and the search moves by whole codes.
    start = cpu_seconds()
    parameters = model.load_parameters(folder, running_bits=False)
    times["load"] = cpu_seconds() - start
    print(f"offset_mc: pre-trim offset {parameters['offset_pre'] * 1e3:.3f} mV, "
          f"LSB {parameters['lsb'] * 1e3:.4f} mV", flush=True)

    # find the comparator's offset on its own deck
    start = cpu_seconds()
    log = model.simulate(folder, BENCHES / "offset_comp.sp")
    parameters["vos_comp"] = comparator_offset(log)
    times["comparator"] = cpu_seconds() - start
    print(f"offset_mc: comparator offset {parameters['vos_comp'] * 1e3:.3f} mV", flush=True)

    # run the search on the model
    start = cpu_seconds()
    model.write_card(folder, parameters)
    write_logic(folder)
    model.simulate(folder, BENCHES / "offset_search.sp")
    found = read_search(folder / "search.txt", supply)
    times["search"] = cpu_seconds() - start
    print(f"offset_mc: code {found['code']} at {found['done'] * 1e9:.1f} ns", flush=True)

    # check the code and the IF level against the model's equations
    check_search(parameters, found, parameters["lsb"])

    # report the CPU time of each part
    own = resource.getrusage(resource.RUSAGE_SELF)
    times["python"] = own.ru_utime + own.ru_stime
    times["total"] = times["python"] + cpu_seconds()
    print("offset_mc: CPU seconds " + ", ".join(f"{name} {value:.1f}" for name, value in times.items()),
          flush=True)

    return {
        "offset_mv": abs(found["after"]) * 1e3,
        "offset_pre_mv": parameters["offset_pre"] * 1e3,
        "comp_offset_mv": parameters["vos_comp"] * 1e3,
        "lsb_mv": parameters["lsb"] * 1e3,
        "code": found["code"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder, header, netlist = model.environment_paths()
        try:
            supply = float(os.environ.get("SIGNOFF_VDD", ""))
        except ValueError:
            raise MeasureError("not run by signoff: SIGNOFF_VDD unset or not a number") from None
        figures = run_sample(folder, header, netlist, supply)
    except MeasureError as error:
        print(f"offset_mc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
