#!/usr/bin/env python3
"""ARCLO two-tone intercept on transistors"""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, log_value, read_columns, tone_amplitude  # noqa: E402

# Each product with the fundamental beside it and the RF tone that makes that fundamental:
# 2 f1 - f2 falls at 9 MHz next to f1 at 10 MHz, 2 f2 - f1 at 12 MHz next to f2 at 11 MHz.
PRODUCTS = (
    ("9", 9e6, 10e6, 2.410e9),
    ("12", 12e6, 11e6, 2.411e9),
)
REFERENCE_OHM = 100.0
# 1 us: whole periods of both tones, the LO, the products and the clock. At tt, -27 dBm, the
# intercepts moved 0.3 dB as the window's start went from 200 to 400 ns, and under 0.02 dB after.
WINDOW = (0.5e-6, 1.5e-6)
SETTLE_SHIFT = 0.1e-6       # the same window 100 ns earlier, to show the IF had settled
SLOPE_TOLERANCE = 0.3       # dB a dB off 3 before a level is called wrong for the figure


def power_dbm(amplitude, reference=REFERENCE_OHM):
    """Power of a differential peak amplitude into the reference resistance, in dBm."""
    if not amplitude > 0:
        raise MeasureError("no tone at the pins")
    return 10 * math.log10(amplitude ** 2 / 2 / reference / 1e-3)


def level_db(amplitude):
    if not amplitude > 0:
        raise MeasureError("a tone or product of zero amplitude at the IF")
    return 20 * math.log10(amplitude)


def intercept(pin_dbm, fundamental_db, product_db):
    """Input intercept from one level: P + (F - I) / 2."""
    return pin_dbm + (fundamental_db - product_db) / 2


def level_figures(t, if_diff, rf_diff, start, stop):
    """Pin level, fundamental, product and intercept of each product over one window."""
    figures = {}
    for name, product_hz, fundamental_hz, tone_hz in PRODUCTS:
        pin = power_dbm(tone_amplitude(t, rf_diff, tone_hz, start, stop))
        fundamental = level_db(tone_amplitude(t, if_diff, fundamental_hz, start, stop))
        product = level_db(tone_amplitude(t, if_diff, product_hz, start, stop))
        figures[f"pin_{name}_dbm"] = pin
        figures[f"fund_{name}_dbv"] = fundamental
        figures[f"im3_{name}_dbv"] = product
        figures[f"iip3_{name}_dbm"] = intercept(pin, fundamental, product)
    return figures


def run_figures(t, if_diff, rf_diff, window=WINDOW, shift=SETTLE_SHIFT):
    """One run's figures, and how far the intercepts move when the window starts earlier."""
    start, stop = window
    figures = level_figures(t, if_diff, rf_diff, start, stop)
    earlier = level_figures(t, if_diff, rf_diff, start - shift, stop - shift)
    figures["settle_shift_db"] = max(abs(figures[f"iip3_{name}_dbm"] - earlier[f"iip3_{name}_dbm"])
                                     for name, *_ in PRODUCTS)
    return figures


def read_run(folder, window=WINDOW):
    t, (if_diff, rf_diff) = read_columns(Path(folder, "twotone.txt"), 2)
    return run_figures(t, if_diff, rf_diff, window)


def slope(low, high, name):
    """IM3 rise in dB a dB of pin level between two runs' figures, in either order."""
    rise = high[f"pin_{name}_dbm"] - low[f"pin_{name}_dbm"]
    if abs(rise) < 1:
        raise MeasureError(f"the two levels lie {abs(rise):.2f} dB apart: too close for a slope")
    return (high[f"im3_{name}_dbv"] - low[f"im3_{name}_dbv"]) / rise


# the record of make twotone

def level_folder(runs, corner, level):
    """The transistor run folder of one corner and tone level (signoff names it CORNER_tone_dbm_LEVEL)."""
    found = []
    for folder in Path(runs).glob(f"{corner}_tone_dbm_*"):
        try:
            value = float(folder.name[len(f"{corner}_tone_dbm_"):])
        except ValueError:
            continue
        if abs(value - level) < 1e-9:
            found.append(folder)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} runs at {corner} and {level:g} dBm in {runs}")
    return found[0]


def model_iip3(runs, corner):
    folder = Path(runs, corner)
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{folder}: no log of the model bench")
    return log_value(logs[0], "iip3_dbm")


def corner_line(runs, model_runs, corner, levels):
    """One corner's line of the record; a failed run is named in it, never dropped."""
    words = [f"{corner:8s}"]
    failed = False
    transistors = None
    try:
        figures = [read_run(level_folder(runs, corner, level)) for level in levels]
        values = []
        for level, run in zip(levels, figures):
            words.append(f"pin@{level:g}={run['pin_9_dbm']:.2f}")
            for name, *_ in PRODUCTS:
                values.append(run[f"iip3_{name}_dbm"])
                words.append(f"iip3_{name}@{level:g}={run[f'iip3_{name}_dbm']:.2f}")
        slopes = [slope(figures[0], figures[-1], name) for name, *_ in PRODUCTS]
        words += [f"slope_{name}={value:.2f}" for (name, *_), value in zip(PRODUCTS, slopes)]
        words.append(f"settle={max(run['settle_shift_db'] for run in figures):.3f}dB")
        transistors = sum(values) / len(values)
        words.append(f"transistors={transistors:.2f}")
        off = [f"{value:.2f}" for value in slopes if abs(value - 3) > SLOPE_TOLERANCE]
        if off:
            words.append(f"(IM3 slope {', '.join(off)}, not 3: a level is wrong for the figure)")
    except MeasureError as error:
        words.append(f"transistors=failed ({error})")
        failed = True
    try:
        model = model_iip3(model_runs, corner)
        words.append(f"model={model:.2f}")
        if transistors is not None:
            words.append(f"model-transistors={model - transistors:+.2f}")
    except MeasureError as error:
        words.append(f"model=failed ({error})")
        failed = True
    return " ".join(words), failed


def write_record(runs, model_runs, corners, levels, out, header):
    lines, failed = [header], False
    for corner in corners:
        line, corner_failed = corner_line(runs, model_runs, corner, levels)
        lines.append(line)
        failed = failed or corner_failed
    text = "\n".join(lines) + "\n"
    if out:
        Path(out).write_text(text)
    print(text, end="")
    return failed


def number_list(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    run = sub.add_parser("run", help="one run's figures (the bench's post)")
    run.add_argument("folder")
    record = sub.add_parser("record", help="the record of make twotone")
    record.add_argument("--runs", required=True, help="the transistor runs' folder: spec/twotone")
    record.add_argument("--model", required=True, help="the model runs' folder: spec/model")
    record.add_argument("--corners", required=True)
    record.add_argument("--levels", required=True, type=number_list, help="tone levels in dBm, low first")
    record.add_argument("--out")
    record.add_argument("--header", default="# two-tone intercepts in dBm")
    arguments = parser.parse_args(argv)
    if arguments.what == "run":
        try:
            figures = read_run(arguments.folder)
        except MeasureError as error:
            print(f"twotone: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    if len(arguments.levels) != 2 or not arguments.levels[0] < arguments.levels[1]:
        print("twotone: give two levels, low first", file=sys.stderr)
        return 1
    corners = [corner for corner in re.split(r"[,\s]+", arguments.corners) if corner]
    failed = write_record(arguments.runs, arguments.model, corners, arguments.levels,
                          arguments.out, arguments.header)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
