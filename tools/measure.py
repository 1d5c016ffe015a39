#!/usr/bin/env python3
"""ARCLO bench measurements"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# waveform files

def read_columns(path, count):
    """Columns of an ngspice wrdata file: x, y1, x, y2 ... ; returns x and the y columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    x = data[:, 0]
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return x, [data[:, 2 * index + 1] for index in range(count)]


def read_complex(path, count):
    """Complex columns of wrdata for .ac: freq, re1, im1, freq, re2, im2 ..."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 3 * count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {3 * count}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


# waveform measures

def _window(t, v, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return grid, np.interp(grid, t, v)


def tone_amplitude(t, v, frequency, start, stop):
    """Peak amplitude of one tone, by a single-bin Fourier integral over whole periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    grid, values = _window(t, v, start, stop)
    phase = 2 * math.pi * frequency * grid
    real = np.trapezoid(values * np.cos(phase), grid)
    imaginary = np.trapezoid(values * np.sin(phase), grid)
    return 2 * math.hypot(real, imaginary) / (stop - start)


def window_mean(t, v, start, stop):
    grid, values = _window(t, v, start, stop)
    return np.trapezoid(values, grid) / (stop - start)


def settle_time(t, v, start, tolerance, final_span):
    """Time after start until v stays within tolerance of its final value (the mean of the last final_span)."""
    final = window_mean(t, v, t[-1] - final_span, t[-1])
    outside = np.nonzero((np.abs(v - final) > tolerance) & (t >= start))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("the signal never settles within the record")
    # interpolate the crossing back into the band
    t0, t1, e0, e1 = t[last], t[last + 1], abs(v[last] - final), abs(v[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1) if e0 != e1 else t1
    return max(crossing - start, 0.0), final


def corner_frequency(frequency, magnitude, reference, drop_db=3.0):
    """First frequency above reference where |H| falls drop_db below |H(reference)| (log interpolation)."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(f"reference {reference:g} Hz lies outside the sweep")
    decibels = 20 * np.log10(np.abs(magnitude))
    level = np.interp(math.log10(reference), np.log10(frequency), decibels) - drop_db
    above = np.nonzero((frequency > reference) & (decibels < level))[0]
    if len(above) == 0:
        raise MeasureError("the response never falls by the drop within the sweep")
    index = above[0]
    f0, f1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    d0, d1 = decibels[index - 1], decibels[index]
    return 10 ** (f0 + (f1 - f0) * (d0 - level) / (d0 - d1))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (T > 0 at low frequency)."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the first frequency")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("the loop gain is not positive at low frequency: the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below 1 within the sweep")
    index = below[0]
    if np.any(magnitude[index:] > 1):
        raise MeasureError("the loop gain rises above 1 again after its crossing: the loop break is not valid there")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    m0, m1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
    share = m0 / (m0 - m1)
    unity = 10 ** (math.log10(frequency[index - 1]) + share * (math.log10(frequency[index]) - math.log10(frequency[index - 1])))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + angle, unity


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from a voltage-injection and a current-injection return ratio at one break point."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    if voltage_ratio.shape != current_ratio.shape or voltage_ratio.size == 0:
        raise MeasureError("the two return ratios do not cover the same frequencies")
    if not (np.all(np.isfinite(voltage_ratio)) and np.all(np.isfinite(current_ratio))):
        raise MeasureError("a return ratio is not finite")
    denominator = voltage_ratio + current_ratio + 2
    if np.any(np.abs(denominator) < 1e-12):
        raise MeasureError("the two return ratios cancel: no loop gain can be formed")
    return (voltage_ratio * current_ratio - 1) / denominator


def replica_loop(folder):
    """Loop gain of the replica loop from loop.txt (v(ampo), v(vlg)) and loopi.txt (i(vinj), v(vlg))."""
    frequency, (source_side, load_side) = read_complex(Path(folder, "loop.txt"), 2)
    current_frequency, (source_current, _) = read_complex(Path(folder, "loopi.txt"), 2)
    if len(frequency) != len(current_frequency) or np.any(np.abs(frequency - current_frequency) > 1e-6 * frequency):
        raise MeasureError("the voltage and current injections were swept over different frequencies")
    if np.any(load_side == 0) or np.any(source_current == 1):
        raise MeasureError("a return ratio has a zero denominator")
    # the amplifier returns -i(vinj); the gates take that plus the injected 1 A
    voltage_ratio = -source_side / load_side
    current_ratio = source_current / (1 - source_current)
    return frequency, double_injection(voltage_ratio, current_ratio)


def trim_figures(codes, differential):
    """Span each side of mid code and the largest step between adjacent codes, from a sweep of all codes."""
    codes = np.asarray(codes)
    differential = np.asarray(differential, dtype=float)
    if sorted(codes.tolist()) != list(range(64)):
        raise MeasureError("the sweep does not hold each of the 64 codes once")
    order = np.argsort(codes)
    values = differential[order]
    middle = (values[31] + values[32]) / 2
    steps = np.diff(values)
    if np.any(steps >= 0):
        raise MeasureError("the IF difference does not fall at every code step")
    span = min(values[0] - middle, middle - values[63])
    return span, float(np.max(np.abs(steps)))


def largest_steps(held, count=3):
    """Lower codes of the count largest steps k to k + 1 of a 64-code sweep, the largest first."""
    held = np.asarray(held, dtype=float)
    if held.size != 64:
        raise MeasureError("the held sweep does not hold 64 codes")
    steps = held[:-1] - held[1:]
    # the lower code first among equal steps, as the deck's scan takes them
    return [int(code) for code in np.argsort(-steps, kind="stable")[:count]]


def window_levels(t, v, windows, lo_hz):
    """The mean of v over each (code, start, stop) window, each window whole LO periods."""
    levels = {}
    for code, start, stop in windows:
        periods = (stop - start) * lo_hz
        if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
            raise MeasureError(f"the window of code {code} holds {periods:.4f} LO periods, not a whole number")
        if code in levels:
            raise MeasureError(f"code {code} has two windows")
        levels[code] = window_mean(t, v, start, stop)
    return levels


def trim_running_figures(held, levels, count=3, span=True):
    """The trim rows from running levels: the held sweep's largest steps and, with span, the ends and mid codes.

    held is the IF difference at codes 0 to 63 with the quad held; levels maps a code to its IF
    difference with the LO running.
    """
    held = np.asarray(held, dtype=float)
    span_held, lsb_held = trim_figures(np.arange(64), held)
    largest = largest_steps(held, count)
    needed = {code for step in largest for code in (step, step + 1)}
    if span:
        needed |= {0, 31, 32, 63}
    missing = sorted(needed - set(levels))
    if missing:
        raise MeasureError(f"no running level at codes {missing}")
    steps = {code: levels[code] - levels[code + 1] for code in sorted(levels) if code + 1 in levels}
    falling = [code for code, step in steps.items() if not step > 0]
    if falling:
        raise MeasureError(f"the running IF difference does not fall from code {falling[0]} to {falling[0] + 1}")
    worst = max(steps, key=lambda code: steps[code])
    ratios = [steps[code] / (held[code] - held[code + 1]) for code in steps]
    figures = {"lsb_mv": 1e3 * steps[worst], "range_held_mv": 1e3 * span_held, "lsb_held_mv": 1e3 * lsb_held,
               "lsb_code": worst, "lsb_held_code": largest[0], "steps_measured": len(steps),
               "step_ratio_min": min(ratios), "step_ratio_max": max(ratios)}
    if span:
        middle = (levels[31] + levels[32]) / 2
        running_span = min(levels[0] - middle, middle - levels[63])
        if not running_span > 0:
            raise MeasureError("the running span is not positive")
        figures["range_mv"] = 1e3 * running_span
        figures["span_ratio"] = (levels[0] - levels[63]) / (held[0] - held[63])
    return figures


def running_windows(log):
    """The running run's (code, start, stop) windows as the deck echoes them, in time order."""
    count = log_value(log, "running_count")
    if count != int(count) or count < 1:
        raise MeasureError(f"{log}: running_count = {count:g} is not a count")
    windows = []
    for index in range(1, int(count) + 1):
        code = log_value(log, f"running_code_{index}")
        if code != int(code) or not 0 <= code <= 63:
            raise MeasureError(f"{log}: running_code_{index} = {code:g} is not a code")
        start, stop = log_value(log, f"running_start_{index}"), log_value(log, f"running_stop_{index}")
        if not start < stop or (windows and start < windows[-1][2]):
            raise MeasureError(f"{log}: window {index} does not follow the one before")
        windows.append((int(code), start, stop))
    return windows


def post_trim(folder, lo_hz, count=3):
    """The trim rows from the held sweep (held.txt), the running record (running.txt) and the log."""
    log = Path(folder, "run.log")
    codes, (held,) = read_columns(Path(folder, "held.txt"), 1)
    if codes.size != 64 or np.any(np.abs(codes - np.arange(64)) > 1e-6):
        raise MeasureError("the held sweep does not hold codes 0 to 63 in order")
    # check the deck's pick of the largest steps against the held sweep
    steps = held[:-1] - held[1:]
    ranked = np.sort(steps)[::-1]
    for rank in range(1, count + 1):
        code = log_value(log, f"held_step_code_{rank}")
        if code != int(code) or not 0 <= code <= 62 or abs(steps[int(code)] - ranked[rank - 1]) > 1e-9:
            raise MeasureError(f"the deck's step {rank} at code {code:g} is not rank {rank} of the held sweep's steps")
    span = log_value(log, "span_levels")
    if span not in (0, 1):
        raise MeasureError(f"span_levels = {span:g} is neither 0 nor 1")
    t, (running,) = read_columns(Path(folder, "running.txt"), 1)
    levels = window_levels(t, running, running_windows(log), lo_hz)
    return trim_running_figures(held, levels, count, span=bool(span))


# log reading

def log_value(path, name):
    """The last value printed as 'name = number' in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{path}: no line '{name} = ...'")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{path}: '{name} = {found[-1]}' is not a number") from None


# bench post-processing

def post_gain(folder, start, stop, f_if, f_rf):
    log = Path(folder, "run.log")
    if log_value(log, "search_done") < 0.5:
        raise MeasureError("the search had not finished in run 1, so no gain is given")
    found, loaded = log_value(log, "search_code"), log_value(log, "loaded_code")
    if found != loaded:
        raise MeasureError(f"run 2 mixed with code {loaded:g}, not the code {found:g} that the search found")
    t, (if_diff, rf_diff) = read_columns(Path(folder, "gain.txt"), 2)
    if_amplitude = tone_amplitude(t, if_diff, f_if, start, stop)
    rf_amplitude = tone_amplitude(t, rf_diff, f_rf, start, stop)
    if rf_amplitude <= 0:
        raise MeasureError("no RF tone at the pins")
    return {"cg_db": 20 * math.log10(if_amplitude / rf_amplitude), "if_mv": 1e3 * if_amplitude, "rf_mv": 1e3 * rf_amplitude}


NOISE_PARTS = ("if_load",)


def post_noise(folder, start, stop, f_if, f_rf):
    log = Path(folder, "run.log")
    output = log_value(log, "noise_out")
    if not output > 0:
        raise MeasureError("the output noise is not positive")
    t, (if_diff, rf_diff) = read_columns(Path(folder, "gain.txt"), 2)
    gain = tone_amplitude(t, if_diff, f_if, start, stop) / tone_amplitude(t, rf_diff, f_rf, start, stop)
    figures = {"vn_nv": 1e9 * output / gain, "noise_gain_db": 20 * math.log10(gain), "out_nv": 1e9 * output}
    for part in NOISE_PARTS:
        figures[f"vn_{part}_nv"] = 1e9 * log_value(log, f"part_{part}") / gain
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    gain = sub.add_parser("gain")
    gain.add_argument("folder")
    gain.add_argument("--start", type=float, required=True)
    gain.add_argument("--stop", type=float, required=True)
    gain.add_argument("--if-hz", type=float, default=10e6)
    gain.add_argument("--rf-hz", type=float, default=2.41e9)
    trim = sub.add_parser("trim")
    trim.add_argument("folder")
    trim.add_argument("--lo-hz", type=float, default=2.4e9)
    noise = sub.add_parser("noise")
    noise.add_argument("folder")
    noise.add_argument("--start", type=float, required=True)
    noise.add_argument("--stop", type=float, required=True)
    noise.add_argument("--if-hz", type=float, default=10e6)
    noise.add_argument("--rf-hz", type=float, default=2.41e9)
    replica = sub.add_parser("replica")
    replica.add_argument("folder")
    startup = sub.add_parser("startup")
    startup.add_argument("folder")
    startup.add_argument("--start", type=float, required=True)
    startup.add_argument("--tolerance", type=float, default=0.01)
    ifbw = sub.add_parser("ifbw")
    ifbw.add_argument("folder")
    ifbw.add_argument("--reference", type=float, default=1e5)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        if arguments.what == "gain":
            figures = post_gain(folder, arguments.start, arguments.stop, arguments.if_hz, arguments.rf_hz)
        elif arguments.what == "noise":
            figures = post_noise(folder, arguments.start, arguments.stop, arguments.if_hz, arguments.rf_hz)
        elif arguments.what == "trim":
            figures = post_trim(folder, arguments.lo_hz)
        elif arguments.what == "replica":
            frequency, loop_gain = replica_loop(folder)
            margin, unity = phase_margin(frequency, loop_gain)
            figures = {"pm_deg": margin, "unity_mhz": unity / 1e6}
        elif arguments.what == "startup":
            t, (common_mode,) = read_columns(folder / "startup.txt", 1)
            settle, final = settle_time(t, common_mode, arguments.start, arguments.tolerance, 20e-9)
            figures = {"settle_ns": settle * 1e9, "cm_v": final}
        else:
            frequency, (response,) = read_complex(folder / "ifbw.txt", 1)
            figures = {"bw_mhz": corner_frequency(frequency, response, arguments.reference) / 1e6}
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
