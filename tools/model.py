#!/usr/bin/env python3
"""ARCLO model bench"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, log_value, read_columns, read_complex, tone_amplitude  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL_SOURCE = ROOT / "model" / "arclo_mixer.va"

# bench conditions the parameters refer to
LO_PEAK = 0.8             # differential LO peak at the model's pins, 0.4 V a side
BENCH_RESISTANCE = 20e3   # across the IF pins
BENCH_CAPACITANCE = 0.5e-12  # differential: 1 pF a side
F_IF = 10e6
F_RF = 2.41e9
F_QUAD_RF = 2.45e9
F_QUAD_IF = 50e6
IF_TEST_AMPLITUDE = 2e-6
IF_TEST_HZ = 40e6
PAIR_SPAN = 0.05          # largest gate difference in the transconductor fit
TONE_LEVELS_DBM = (-35.0, -25.0)


# measurements

def fit_transconductor(gate, current, span=PAIR_SPAN):
    """gm1, gm3 and the sign of I = s (gm1 v + gm3 v^3 + ... + c7 v^7), fitted over |v| <= span, gm1 > 0."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.shape != current.shape:
        raise MeasureError("the sweep's gate and current columns differ in length")
    inside = np.abs(gate) <= span + 1e-9
    if np.count_nonzero(inside) < 15:
        raise MeasureError(f"only {np.count_nonzero(inside)} sweep points within {span:g} V: too few for the fit")
    if gate[inside].max() < 0.9 * span or gate[inside].min() > -0.9 * span:
        raise MeasureError("the sweep does not reach both ends of the fit span")
    x = gate[inside]
    basis = np.column_stack([x, x ** 3, x ** 5, x ** 7, np.ones_like(x), x ** 2, x ** 4])
    coefficients, *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    slope, cubic = coefficients[0], coefficients[1]
    if slope == 0:
        raise MeasureError("the transconductor has no slope")
    sign = math.copysign(1.0, slope)
    return sign * slope, sign * cubic, sign


def load_from_injection(t, difference, amplitude, frequency, start, stop,
                        bench_resistance=BENCH_RESISTANCE, bench_capacitance=BENCH_CAPACITANCE):
    """IF resistance and capacitance, bench load taken out, and the mean, from a sine test current.

    The current amplitude * sin(2 pi f t) flows into IFP and out of IFN; difference is V(IFP) - V(IFN).
    """
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods of the test current")
    if not amplitude > 0:
        raise MeasureError("the test current has no amplitude")
    grid = np.linspace(start, stop, 20001)
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the window lies outside the record")
    values = np.interp(grid, t, difference)
    weights = np.full(grid.size, 1.0)
    weights[0] = weights[-1] = 0.5
    weights /= weights.sum()
    mean = float(np.sum(weights * values))
    phasor = 2 * np.sum(weights * values * np.exp(-2j * math.pi * frequency * grid))
    current = -1j * amplitude
    admittance = current / phasor - (1 / bench_resistance + 2j * math.pi * frequency * bench_capacitance)
    if not admittance.real > 0:
        raise MeasureError("the IF nodes show no positive conductance besides the bench load")
    if not admittance.imag > 0:
        raise MeasureError("the IF nodes show no positive capacitance besides the bench load")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency), mean


def tanh_fundamental(amplitude, edge, points=4096):
    """Fundamental of tanh(amplitude sin(theta) / edge), as a share of a square wave's 4/pi."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    wave = np.tanh(amplitude * np.sin(theta) / edge)
    return 2 * np.mean(wave * np.sin(theta)) / (4 / math.pi)


def fit_switching(lo, current):
    """The edge v_sw of I = A tanh(V_LO / v_sw) + c that best fits a DC steering sweep."""
    lo = np.asarray(lo, dtype=float)
    current = np.asarray(current, dtype=float)
    if lo.shape != current.shape or lo.size < 9:
        raise MeasureError("the steering sweep is too short")
    if lo.max() < 0.2 or lo.min() > -0.2:
        raise MeasureError("the steering sweep does not reach both sides of the LO crossing")
    best = None
    for edge in np.geomspace(1e-3, 1.0, 3001):
        basis = np.column_stack([np.tanh(lo / edge), np.ones_like(lo)])
        coefficients, residual, *_ = np.linalg.lstsq(basis, current, rcond=None)
        error = float(np.sum((basis @ coefficients - current) ** 2))
        if best is None or error < best[0]:
            best = (error, edge, coefficients[0])
    error, edge, amplitude = best
    if edge in (1e-3, 1.0) or amplitude == 0:
        raise MeasureError("the steering sweep fits no tanh edge inside 1 mV to 1 V")
    return float(edge)


def intercept(levels_dbm, fundamental_db, im3_db, tolerance=0.3):
    """Input intercept from two levels: the mean of P + (F - I) / 2, once IM3 rises 3 dB a dB."""
    if len(levels_dbm) != 2 or len(fundamental_db) != 2 or len(im3_db) != 2:
        raise MeasureError("the intercept needs exactly two levels")
    rise = levels_dbm[1] - levels_dbm[0]
    if abs(rise) < 3:
        raise MeasureError("the two levels lie too close together for a slope")
    slope = (im3_db[1] - im3_db[0]) / rise
    if abs(slope - 3) > tolerance:
        raise MeasureError(f"IM3 rises {slope:.2f} dB a dB, not on the 3:1 slope")
    fundamental_slope = (fundamental_db[1] - fundamental_db[0]) / rise
    if abs(fundamental_slope - 1) > tolerance / 3:
        raise MeasureError(f"the fundamental rises {fundamental_slope:.2f} dB a dB: compressed")
    points = [p + (f - i) / 2 for p, f, i in zip(levels_dbm, fundamental_db, im3_db)]
    return sum(points) / 2, slope


def closed_form_intercept(gm1, gm3, coupling):
    """The cubic transconductor's input intercept at the RF pins, in dBm into 100 ohm.

    For I = gm1 v + gm3 v^3 two equal tones meet their IM3 at a differential gate peak of
    sqrt(4 gm1 / (3 |gm3|)); the pins sit 1 / coupling above the gates.
    """
    if not gm1 > 0:
        raise MeasureError("the transconductor has no positive gm1")
    if gm3 == 0 or not math.isfinite(gm3):
        raise MeasureError("the transconductor has no third-order term")
    if not 0 < coupling < 2:
        raise MeasureError(f"the coupling ratio {coupling:g} lies outside 0 to 2")
    return tone_dbm(math.sqrt(4 * gm1 / (3 * abs(gm3))) / coupling)


def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def tone_dbm(amplitude, reference=100.0):
    """Power of a differential peak amplitude into the reference resistance, in dBm."""
    if not amplitude > 0:
        raise MeasureError("no tone at the pins")
    return 10 * math.log10(amplitude ** 2 / 2 / reference / 1e-3)


def conversion_db(folder, name, start=50e-9, stop=250e-9):
    t, (if_diff, rf_diff) = read_columns(Path(folder, name), 2)
    rf = tone_amplitude(t, rf_diff, F_RF, start, stop)
    if not rf > 0:
        raise MeasureError("no RF tone at the pins")
    return 20 * math.log10(tone_amplitude(t, if_diff, F_IF, start, stop) / rf)


def pair_points(log, tag="pair_point"):
    """A sweep's (x, current) rows, tagged in an ngspice log."""
    rows = re.findall(rf"(?m)^{tag} (\S+) (\S+)\s*$", Path(log).read_text(errors="replace"))
    if len(rows) != 41:
        raise MeasureError(f"{log}: {len(rows)} {tag} rows, expected 41")
    try:
        return np.array([[float(a), float(b)] for a, b in rows]).T
    except ValueError:
        raise MeasureError(f"{log}: a sweep point is not a number") from None


# simulations

def prepare(folder, header, netlist, model=True):
    """Copy the corner's header and cells into the run folder and set up ngspice there."""
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if source and Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
    if model:
        osdi = folder / "arclo_mixer.osdi"
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
        if result.returncode != 0 or not osdi.is_file():
            raise MeasureError(f"openvaf failed on {MODEL_SOURCE.name}: {result.stderr.strip()[:300]}")
        lines.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, deck, log_name=None):
    """Run one deck in the run folder; any ngspice error voids the run."""
    log = folder / (log_name or (Path(deck).stem + ".log"))
    print(f"model: running {Path(deck).name}", flush=True)
    # signoff points ngspice at its own start-up file; this run needs the folder's, with the model
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    # ngspice's notes on stderr can land inside a printed number, so they go to a file of their own
    errors = log.with_suffix(".err")
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=error_handle,
                                env=environment)
    text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "no such vector" in line
           or "Timestep too small" in line or "singular matrix" in line]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise MeasureError(f"{Path(deck).name} failed: {detail.strip()[:200]}")
    return log


def transconductor_parameters(folder):
    """Pair and quad parameters from the transconductor sweep and the switching quad."""
    pair_log = simulate(folder, BENCHES / "model_pair.sp")
    drive = log_value(pair_log, "drive_v")
    clamp_p = log_value(pair_log, "if_free_p_v")
    clamp_n = log_value(pair_log, "if_free_n_v")
    (folder / "model_bias.inc").write_text(
        f".param drive={drive:.9g} clamp_p={clamp_p:.9g} clamp_n={clamp_n:.9g}\n")
    simulate(folder, BENCHES / "model_quad.sp")
    return transconductor_figures(pair_log, folder / "quad.txt")


def transconductor_figures(pair_log, quad_record):
    """Pair and quad parameters from the pair run's log and the quad run's record."""
    gate, current = pair_points(pair_log)
    gm1, gm3, polarity = fit_transconductor(gate, current)
    gm_low = log_value(pair_log, "ac_gm_low")
    gm_rf = log_value(pair_log, "ac_gm_rf")
    if not gm_low > 0:
        raise MeasureError("the transconductor's .ac shows no gain")
    t, (quad_current, quad_gate) = read_columns(quad_record, 2)
    if_current = tone_amplitude(t, quad_current, F_QUAD_IF, 5e-9, 25e-9)
    gate_tone = tone_amplitude(t, quad_gate, F_QUAD_RF, 5e-9, 25e-9)
    if not gate_tone > 0:
        raise MeasureError("no tone on the pair's gates in the quad run")
    # the pair and quad together at 2.4 GHz against an ideal switch on the DC transconductance
    conversion = (if_current / gate_tone) / ((2 / math.pi) * gm1)
    lo, steered = pair_points(pair_log, "quad_point")
    edge = fit_switching(lo, steered)
    return {"gm1": gm1, "gm3": gm3, "polarity": polarity, "v_sw": edge,
            "k_rf": conversion / tanh_fundamental(LO_PEAK, edge),
            "conversion": conversion, "gm_rf_ratio": gm_rf / gm_low}


BITS = (5, 4, 3, 2, 1, 0)


def dac_current(code, parameters):
    """The DAC's current into IFP less that into IFN at a code: a high bit steers into IFN.

    A bit without its own current takes 2^k unit currents, as in the model.
    """
    if not 0 <= code <= 63:
        raise MeasureError(f"code {code} lies outside 0 to 63")
    return sum(parameters.get(f"i_bit{bit}", (1 << bit) * parameters.get("i_unit", 0.0)) * (-1 if code >> bit & 1 else 1)
               for bit in BITS)


def bit_currents(levels, resistance):
    """Each bit's current from the IF difference at code 0 and at that bit alone, over the IF load.

    The levels and the load are both taken with the LO running.
    """
    if not resistance > 0:
        raise MeasureError("the IF resistance is not positive")
    currents = {}
    for bit in BITS:
        current = (levels[0] - levels[1 << bit]) / resistance
        if not current > 0:
            raise MeasureError(f"bit {bit} does not lower the IF difference")
        currents[f"i_bit{bit}"] = current
    return currents


def load_parameters(folder, running_bits=True):
    """Coupling, DAC bits, IF load and pre-trim offset with the LO running, from the load run.

    Without running_bits the bits are the held levels over the held resistance, and the run stops
    after the load's window.
    """
    (Path(folder) / "load_mode.inc").write_text(f".param running_bits={int(bool(running_bits))}\n")
    return load_figures(simulate(folder, BENCHES / "model_load.sp"), folder / "load.txt")


def load_figures(load_log, record):
    """The load run's parameters from its log and its record of the IF difference, LO running.

    The deck echoes its windows: the test current's period at code 32 (load_start, load_stop) and
    one window of whole LO periods at code 0 and at each bit alone (level_start_N, level_stop_N).
    """
    from measure import window_levels

    t, (difference,) = read_columns(record, 1)
    load_window = (log_value(load_log, "load_start"), log_value(load_log, "load_stop"))
    r_out, c_out, code32 = load_from_injection(t, difference, IF_TEST_AMPLITUDE, IF_TEST_HZ, *load_window)
    total = 1 / (1 / r_out + 1 / BENCH_RESISTANCE)
    mode = log_value(load_log, "running_bits")
    if mode == 1:
        # the bits over the same load as the model's: r_out with the bench load across
        windows = [(code, log_value(load_log, f"level_start_{code}"), log_value(load_log, f"level_stop_{code}"))
                   for code in (0, 1, 2, 4, 8, 16)]
        levels = {**window_levels(t, difference, windows, 2.4e9), 32: code32}
        bits = bit_currents(levels, total)
    elif mode == 0:
        held = {code: log_value(load_log, f"if_code{code}_v") for code in (0, 1, 2, 4, 8, 16, 32)}
        bits = bit_currents(held, log_value(load_log, "if_held_ohm"))
    else:
        raise MeasureError(f"running_bits = {mode:g} is neither 0 nor 1")
    i_unit = sum(bits.values()) / 63
    i_os = 2 * code32 / total - dac_current(32, bits)
    # the mid point between codes 31 and 32, as the cal bench reports it
    middle = (i_os + (dac_current(31, bits) + dac_current(32, bits)) / 2) * total / 2
    return {"a_in": log_value(load_log, "coupling_ratio"), "r_out": r_out, "c_out": c_out,
            "vcm": log_value(load_log, "if_common_v"), "i_os": i_os, "i_unit": i_unit, **bits,
            "offset_pre": middle, "lsb": i_unit * total,
            "lsb_held": log_value(load_log, "if_code0_v") - log_value(load_log, "if_code1_v")}


def block_parameters(folder):
    """The model's parameters from the transconductor, quad and load block simulations."""
    return {**transconductor_parameters(folder), **load_parameters(folder)}


MODEL_KEYS = ("a_in", "gm1", "gm3", "polarity", "k_rf", "v_sw", "r_out", "c_out", "vcm", "i_os", "i_unit",
              "i_bit5", "i_bit4", "i_bit3", "i_bit2", "i_bit1", "i_bit0", "vos_comp")


def write_card(folder, parameters, name="arclo_mixer_fit"):
    values = " ".join(f"{key}={parameters[key]:.9g}" for key in MODEL_KEYS if key in parameters)
    (folder / "model_card.inc").write_text(f".model {name} arclo_mixer {values}\n")


def model_intercept(folder):
    levels, fundamentals, products = [], [], []
    for level in TONE_LEVELS_DBM:
        # each tone at the level, as a differential peak at the pins, half a side
        peak = math.sqrt(2 * 100 * 1e-3 * 10 ** (level / 10))
        (folder / "model_level.inc").write_text(f".param tone_amp={peak / 2:.9g}\n")
        simulate(folder, BENCHES / "model_twotone.sp", f"model_twotone_{level:g}.log")
        t, (if_diff, rf_diff) = read_columns(folder / "twotone.txt", 2)
        start, stop = 0.1e-6, 1.1e-6
        levels.append(tone_dbm(tone_amplitude(t, rf_diff, 2.410e9, start, stop)))
        fundamentals.append(20 * math.log10(tone_amplitude(t, if_diff, 10e6, start, stop)))
        products.append(20 * math.log10(tone_amplitude(t, if_diff, 9e6, start, stop)))
    return intercept(levels, fundamentals, products)


def run_model_bench(folder, header, netlist):
    prepare(folder, header, netlist)
    parameters = block_parameters(folder)
    parameters["vos_comp"] = 0.0
    write_card(folder, parameters)
    simulate(folder, BENCHES / "model_gain.sp")
    transistors = conversion_db(folder, "gain.txt")
    simulate(folder, BENCHES / "model_va_gain.sp")
    model = conversion_db(folder, "model_gain.txt")
    iip3, slope = model_intercept(folder)
    return {
        "gain_err_db": gain_error(model, transistors),
        "iip3_dbm": iip3,
        "cg_model_db": model,
        "cg_transistors_db": transistors,
        "im3_slope": slope,
        "gm1_ms": 1e3 * parameters["gm1"],
        "gm3_ma_v3": 1e3 * parameters["gm3"],
        "coupling": parameters["a_in"],
        "gm_rf_ratio": parameters["gm_rf_ratio"],
        "switching_edge_mv": 1e3 * parameters["v_sw"],
        "conversion": parameters["conversion"],
        "r_out_kohm": 1e-3 * parameters["r_out"],
        "lsb_running_mv": 1e3 * parameters["lsb"],
        "lsb_held_mv": 1e3 * parameters["lsb_held"],
        "c_out_ff": 1e15 * parameters["c_out"],
    }


def run_pair_bench(folder, header, netlist):
    """The model's intercept in closed form from its pair sweep and coupling, without a transient."""
    prepare(folder, header, netlist, model=False)
    pair_log = simulate(folder, BENCHES / "model_pair.sp")
    gate, current = pair_points(pair_log)
    gm1, gm3, _ = fit_transconductor(gate, current)
    coupling = log_value(simulate(folder, BENCHES / "model_coupling.sp"), "coupling_ratio")
    return {
        "iip3_fit_dbm": closed_form_intercept(gm1, gm3, coupling),
        "gm1_ms": 1e3 * gm1,
        "gm3_ma_v3": 1e3 * gm3,
        "coupling": coupling,
        "drive_v": log_value(pair_log, "drive_v"),
    }


def environment_paths():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return [Path(os.environ[name]) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["bench", "pair"])
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = environment_paths()
        if arguments.what == "pair":
            figures = run_pair_bench(folder, header, netlist)
        else:
            figures = run_model_bench(folder, header, netlist)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
