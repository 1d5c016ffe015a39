"""Model bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


# transconductor fit

def sweep(gm1, gm3, sign=1.0, offset=0.0):
    gate = np.linspace(-0.1, 0.1, 41)
    return gate, sign * (gm1 * gate + gm3 * gate ** 3) + offset


def test_fit_transconductor_known_cubic():
    gm1, gm3, polarity = model.fit_transconductor(*sweep(3e-3, -0.06))
    assert polarity == 1
    assert gm1 == pytest.approx(3e-3, rel=1e-6)
    assert gm3 == pytest.approx(-0.06, rel=1e-6)


def test_fit_transconductor_inverting_pair_keeps_compression_negative():
    gm1, gm3, polarity = model.fit_transconductor(*sweep(3e-3, -0.06, sign=-1.0, offset=2e-6))
    assert polarity == -1
    assert gm1 == pytest.approx(3e-3, rel=1e-6)
    assert gm3 == pytest.approx(-0.06, rel=1e-6)


def test_fit_transconductor_expansion_stays_positive():
    gm1, gm3, _ = model.fit_transconductor(*sweep(2e-3, 0.03))
    assert gm3 == pytest.approx(0.03, rel=1e-6)


def test_fit_transconductor_tanh_taylor_terms():
    gate = np.linspace(-0.1, 0.1, 41)
    for knee in (0.04, 0.15):
        gm1, gm3, _ = model.fit_transconductor(gate, 3e-4 * np.tanh(gate / knee))
        assert gm1 == pytest.approx(3e-4 / knee, rel=2e-3)
        assert gm3 == pytest.approx(-3e-4 / (3 * knee ** 3), rel=5e-2)


def test_fit_transconductor_rejects_short_sweep():
    gate = np.linspace(0, 0.1, 21)
    with pytest.raises(MeasureError):
        model.fit_transconductor(gate, 3e-3 * gate)
    with pytest.raises(MeasureError):
        model.fit_transconductor(np.linspace(-0.1, 0.1, 41), np.zeros(40))
    with pytest.raises(MeasureError):
        model.fit_transconductor(np.linspace(-0.2, 0.2, 21), 3e-3 * np.linspace(-0.2, 0.2, 21))


# IF load from a test current

def rc_response(resistance, capacitance, amplitude=2e-6, frequency=40e6, mean=1.5e-3, stop=45e-9):
    """V(IFP) - V(IFN) of a parallel RC with the bench load, driven by amplitude sin(w t)."""
    t = np.linspace(0, stop, int(round(stop / 1e-11)) + 1)
    omega = 2 * math.pi * frequency
    admittance = 1 / resistance + 1 / model.BENCH_RESISTANCE + 1j * omega * (capacitance + model.BENCH_CAPACITANCE)
    phasor = -1j * amplitude / admittance
    return t, mean + np.real(phasor * np.exp(1j * omega * t))


def test_load_from_injection_known_rc():
    t, v = rc_response(12.4e3, 0.1e-12)
    resistance, capacitance, mean = model.load_from_injection(t, v, 2e-6, 40e6, 20e-9, 45e-9)
    assert resistance == pytest.approx(12.4e3, rel=1e-3)
    assert capacitance == pytest.approx(0.1e-12, rel=1e-2)
    assert mean == pytest.approx(1.5e-3, abs=1e-7)


def test_load_from_injection_catches_reversed_current():
    t, v = rc_response(12.4e3, 0.1e-12)
    with pytest.raises(MeasureError):
        model.load_from_injection(t, -v, 2e-6, 40e6, 20e-9, 45e-9)


def test_load_from_injection_catches_wrong_amplitude():
    t, v = rc_response(12.4e3, 0.1e-12)
    resistance, _, _ = model.load_from_injection(t, v, 4e-6, 40e6, 20e-9, 45e-9)
    assert resistance != pytest.approx(12.4e3, rel=0.2)


def test_load_from_injection_rejects_partial_period_and_short_record():
    t, v = rc_response(12.4e3, 0.1e-12)
    with pytest.raises(MeasureError):
        model.load_from_injection(t, v, 2e-6, 40e6, 20e-9, 43e-9)
    with pytest.raises(MeasureError):
        model.load_from_injection(t[:3000], v[:3000], 2e-6, 40e6, 20e-9, 45e-9)


# switching

def test_tanh_fundamental_limits():
    assert model.tanh_fundamental(0.8, 1e-4) == pytest.approx(1.0, abs=1e-3)
    # far from saturation tanh(x) ~ x: fundamental A / edge against 4/pi
    assert model.tanh_fundamental(0.8, 80.0) == pytest.approx((0.8 / 80.0) / (4 / math.pi), rel=1e-3)


def test_fit_switching_known_edge():
    lo = np.linspace(-0.4, 0.4, 41)
    assert model.fit_switching(lo, 6e-5 * np.tanh(lo / 0.07)) == pytest.approx(0.07, rel=1e-2)
    # an inverted current and an offset leave the edge alone
    assert model.fit_switching(lo, -6e-5 * np.tanh(lo / 0.035) + 1e-7) == pytest.approx(0.035, rel=1e-2)


def test_fit_switching_rejects_one_sided_or_flat_sweeps():
    with pytest.raises(MeasureError):
        model.fit_switching(np.linspace(0, 0.4, 41), np.tanh(np.linspace(0, 0.4, 41) / 0.07))
    with pytest.raises(MeasureError):
        model.fit_switching(np.linspace(-0.4, 0.4, 41), 1e-3 * np.linspace(-0.4, 0.4, 41))
    with pytest.raises(MeasureError):
        model.fit_switching(np.linspace(-0.4, 0.4, 5), np.zeros(5))


# intercept

def cubic_levels(iip3_dbm, levels=(-35.0, -25.0)):
    """Fundamental and IM3 of a pure cubic: IM3 rises 3 dB a dB and meets the fundamental at the intercept."""
    fundamentals = [level + 20.0 for level in levels]
    products = [f - 2 * (iip3_dbm - level) for f, level in zip(fundamentals, levels)]
    return list(levels), fundamentals, products


def test_intercept_known_cubic():
    iip3, slope = model.intercept(*cubic_levels(-5.0))
    assert iip3 == pytest.approx(-5.0, abs=1e-9)
    assert slope == pytest.approx(3.0)


def test_intercept_levels_in_either_order():
    levels, fundamentals, products = cubic_levels(-2.5)
    iip3, _ = model.intercept(levels[::-1], fundamentals[::-1], products[::-1])
    assert iip3 == pytest.approx(-2.5, abs=1e-9)


def test_intercept_rejects_swapped_products_and_off_slope():
    levels, fundamentals, products = cubic_levels(-5.0)
    with pytest.raises(MeasureError):
        model.intercept(levels, fundamentals, products[::-1])
    with pytest.raises(MeasureError):
        model.intercept(levels, fundamentals, [products[0], products[0] + 20.0])
    with pytest.raises(MeasureError):
        model.intercept(levels, [fundamentals[0], fundamentals[0] + 5.0], products)
    with pytest.raises(MeasureError):
        model.intercept(levels[:1], fundamentals[:1], products[:1])


def test_tone_dbm_into_100_ohm():
    # 0.3162 V peak into 100 ohm is 0.5 mW
    assert model.tone_dbm(math.sqrt(0.1)) == pytest.approx(10 * math.log10(0.5), abs=1e-9)
    with pytest.raises(MeasureError):
        model.tone_dbm(0.0)


def test_gain_error_either_order():
    assert model.gain_error(15.7, 15.86) == pytest.approx(0.16)
    assert model.gain_error(15.86, 15.7) == pytest.approx(0.16)


# logs and records

def test_pair_points_reads_sweep(tmp_path):
    log = tmp_path / "pair.log"
    rows = "\n".join(f"pair_point {-0.2 + 0.01 * k:.4f} {1e-4 * k:.4e}" for k in range(41))
    log.write_text("Doing analysis\n" + rows + "\nac_gm_low = 0.003\n")
    gate, current = model.pair_points(log)
    assert gate[0] == pytest.approx(-0.2) and current[40] == pytest.approx(4e-3)


def test_pair_points_rejects_missing_or_garbled(tmp_path):
    log = tmp_path / "pair.log"
    log.write_text("\n".join(f"pair_point {k} 1e-4" for k in range(40)))
    with pytest.raises(MeasureError):
        model.pair_points(log)
    log.write_text("\n".join(f"pair_point {k} 1e-4x" for k in range(41)))
    with pytest.raises(MeasureError):
        model.pair_points(log)


def test_conversion_db_known_tones(tmp_path):
    t = np.linspace(0, 250e-9, 25001)
    if_diff = 0.05 * np.sin(2 * math.pi * 10e6 * t)
    rf_diff = 0.01 * np.sin(2 * math.pi * 2.41e9 * t)
    rows = np.column_stack([t, if_diff, t, rf_diff])
    np.savetxt(tmp_path / "gain.txt", rows)
    assert model.conversion_db(tmp_path, "gain.txt") == pytest.approx(20 * math.log10(5), abs=0.01)
    (tmp_path / "bad.txt").write_text("0 1 0\n")
    with pytest.raises(MeasureError):
        model.conversion_db(tmp_path, "bad.txt")


# the DAC and the block runs' figures

def test_dac_current_bits_steer_into_ifn():
    unit = {"i_unit": 1e-7}
    assert model.dac_current(0, unit) == pytest.approx(63e-7)
    assert model.dac_current(63, unit) == pytest.approx(-63e-7)
    assert model.dac_current(32, unit) == pytest.approx(-1e-7)
    assert model.dac_current(31, unit) == pytest.approx(1e-7)
    heavy = dict(unit, i_bit5=3.3e-6)
    assert model.dac_current(32, heavy) - model.dac_current(31, heavy) == pytest.approx(-2 * (3.3e-6 - 3.1e-6))
    with pytest.raises(MeasureError):
        model.dac_current(64, unit)


LEVEL_WINDOWS = {16: (115e-9, 120e-9), 8: (150e-9, 155e-9), 4: (185e-9, 190e-9), 2: (220e-9, 225e-9),
                 1: (255e-9, 260e-9), 0: (290e-9, 295e-9)}


def write_load_run(folder, bits, r_out=12.4e3, mean=2e-3):
    """A load run: the test current at code 32 to 75 ns, then codes 16 down to 0, LO running."""
    total = 1 / (1 / r_out + 1 / model.BENCH_RESISTANCE)
    t, v = rc_response(r_out, 0.1e-12, mean=mean, stop=295e-9)
    start = 75e-9
    for code, (_, stop) in LEVEL_WINDOWS.items():
        level = mean + (model.dac_current(code, bits) - model.dac_current(32, bits)) * total / 2
        v[(t >= start) & (t <= stop)] = level
        start = stop
    np.savetxt(folder / "load.txt", np.column_stack([t, v]))
    log = ["if_code0_v = 0.03", "if_code1_v = 0.0285", "if_common_v = 1.06", "coupling_ratio = 0.94",
           "load_start = 4.5e-08", "load_stop = 7e-08", "running_bits = 1"]
    for code, (start, stop) in LEVEL_WINDOWS.items():
        log += [f"level_start_{code} = {start:.6g}", f"level_stop_{code} = {stop:.6g}"]
    (folder / "model_load.log").write_text("\n".join(log) + "\n")
    return folder / "model_load.log", folder / "load.txt"


def unit_bits(scale=1.0):
    return {f"i_bit{bit}": scale * (1 << bit) * 0.15e-6 for bit in range(6)}


def test_load_figures_known_answer(tmp_path):
    bits = unit_bits()
    bits["i_bit5"] *= 1.05
    log, record = write_load_run(tmp_path, bits)
    figures = model.load_figures(log, record)
    for bit in range(6):
        assert figures[f"i_bit{bit}"] == pytest.approx(bits[f"i_bit{bit}"], rel=2e-3)
    assert figures["i_unit"] == pytest.approx(sum(bits.values()) / 63, rel=2e-3)
    assert figures["r_out"] == pytest.approx(12.4e3, rel=1e-3)
    total = 1 / (1 / 12.4e3 + 1 / model.BENCH_RESISTANCE)
    i_os = 2 * 2e-3 / total - model.dac_current(32, figures)
    assert figures["i_os"] == pytest.approx(i_os, rel=1e-3)
    middle = (i_os + (model.dac_current(31, figures) + model.dac_current(32, figures)) / 2) * total / 2
    assert figures["offset_pre"] == pytest.approx(middle, rel=1e-3)
    # bit 5 heavy by 5%: the mid point sits 0.05 x 32 units x R / 2 below the code-32 level plus half a step
    assert figures["offset_pre"] != pytest.approx(2e-3 + figures["lsb"] / 2, abs=1e-5)
    assert figures["lsb"] == pytest.approx(figures["i_unit"] * total, rel=1e-3)
    assert figures["lsb_held"] == pytest.approx(1.5e-3, rel=1e-9)


def test_load_figures_bits_over_the_running_load(tmp_path):
    # the same currents on two loads: the levels differ, each bit divides out r_out with the bench load
    bits = unit_bits()
    for r_out in (12.4e3, 30e3):
        log, record = write_load_run(tmp_path, bits, r_out=r_out)
        figures = model.load_figures(log, record)
        assert figures["r_out"] == pytest.approx(r_out, rel=2e-3)
        assert figures["i_bit0"] == pytest.approx(bits["i_bit0"], rel=2e-3)
        assert figures["i_bit5"] == pytest.approx(bits["i_bit5"], rel=2e-3)
    with pytest.raises(MeasureError):
        model.bit_currents({0: 0.03, 1: 0.029, 2: 0.028, 4: 0.026, 8: 0.022, 16: 0.014, 32: -0.002}, 0.0)


def test_load_figures_refuse_reversed_bit_or_missing_level(tmp_path):
    bits = unit_bits()
    bits["i_bit2"] = -bits["i_bit2"]
    log, record = write_load_run(tmp_path, bits)
    with pytest.raises(MeasureError):
        model.load_figures(log, record)
    bits["i_bit2"] = -bits["i_bit2"]
    spoiled = [("level_start_8", "level_start_9"), ("level_stop_2 = 2.25e-07", "level_stop_2 = 2.252e-07"),
               ("load_stop = 7e-08", "load_stop = 6e-08"), ("level_start_0 = 2.9e-07", "level_start_0 = banana")]
    for old, new in spoiled:
        log, record = write_load_run(tmp_path, bits)
        assert old in log.read_text()
        log.write_text(log.read_text().replace(old, new))
        with pytest.raises(MeasureError):
            model.load_figures(log, record)
    log, record = write_load_run(tmp_path, bits)
    record.write_text("0 1\n1 2 3\n")
    with pytest.raises(MeasureError):
        model.load_figures(log, record)


def write_held_load_run(folder, bits, held_ohm=6.0e3, r_out=12.4e3, mean=2e-3):
    """A load run without running bits: held levels over the held resistance, the load to 70 ns."""
    t, v = rc_response(r_out, 0.1e-12, mean=mean, stop=70e-9)
    np.savetxt(folder / "load.txt", np.column_stack([t, v]))
    log = ["if_common_v = 1.06", "coupling_ratio = 0.94", "load_start = 4.5e-08", "load_stop = 7e-08",
           "running_bits = 0", f"if_held_ohm = {held_ohm:.9g}"]
    for code in (0, 1, 2, 4, 8, 16, 32):
        level = 0.03 + (model.dac_current(code, bits) - model.dac_current(0, bits)) * held_ohm / 2
        log.append(f"if_code{code}_v = {level:.12g}")
    (folder / "model_load.log").write_text("\n".join(log) + "\n")
    return folder / "model_load.log", folder / "load.txt"


def test_load_figures_held_bits_known_answer(tmp_path):
    bits = unit_bits()
    bits["i_bit3"] *= 0.97
    log, record = write_held_load_run(tmp_path, bits)
    figures = model.load_figures(log, record)
    for bit in range(6):
        assert figures[f"i_bit{bit}"] == pytest.approx(bits[f"i_bit{bit}"], rel=1e-6)
    # a held resistance twice as large halves each current read off the same levels
    text = log.read_text().replace("if_held_ohm = 6000", "if_held_ohm = 12000")
    log.write_text(text)
    assert model.load_figures(log, record)["i_bit5"] == pytest.approx(bits["i_bit5"] / 2, rel=1e-6)


def test_load_figures_refuse_unknown_or_missing_mode(tmp_path):
    bits = unit_bits()
    for old, new in (("running_bits = 0", "running_bits = 2"), ("running_bits = 0", "mode = 0"),
                     ("if_code16_v", "if_code17_v")):
        log, record = write_held_load_run(tmp_path, bits)
        log.write_text(log.read_text().replace(old, new))
        with pytest.raises(MeasureError):
            model.load_figures(log, record)


def test_load_parameters_writes_the_mode(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(model, "simulate", lambda folder, deck: seen.append((folder / "load_mode.inc").read_text()) or 0)
    monkeypatch.setattr(model, "load_figures", lambda log, record: {})
    model.load_parameters(tmp_path)
    model.load_parameters(tmp_path, running_bits=False)
    assert seen == [".param running_bits=1\n", ".param running_bits=0\n"]


def write_pair_run(folder, sign=-1.0, edge=0.1, if_amplitude=1.8e-5, gate_amplitude=0.01):
    gate = np.linspace(-0.1, 0.1, 41)
    current = sign * (3e-3 * gate - 0.06 * gate ** 3)
    lo = np.linspace(-0.4, 0.4, 41)
    steered = sign * 6e-5 * np.tanh(lo / edge)
    lines = [f"pair_point {g:.12g} {i:.12g}" for g, i in zip(gate, current)]
    lines += ["ac_gm_low = 0.003", "ac_gm_rf = 0.0028"]
    lines += [f"quad_point {v:.12g} {i:.12g}" for v, i in zip(lo, steered)]
    (folder / "model_pair.log").write_text("\n".join(lines) + "\n")
    t = np.linspace(0, 25e-9, 25001)
    rows = np.column_stack([t, if_amplitude * np.sin(2 * math.pi * 50e6 * t),
                            t, gate_amplitude * np.sin(2 * math.pi * 2.45e9 * t)])
    np.savetxt(folder / "quad.txt", rows)
    return folder / "model_pair.log", folder / "quad.txt"


def test_transconductor_figures_known_answer(tmp_path):
    log, record = write_pair_run(tmp_path)
    figures = model.transconductor_figures(log, record)
    assert figures["gm1"] == pytest.approx(3e-3, rel=1e-6)
    assert figures["gm3"] == pytest.approx(-0.06, rel=1e-4)
    assert figures["polarity"] == -1
    conversion = (1.8e-5 / 0.01) / ((2 / math.pi) * 3e-3)
    assert figures["conversion"] == pytest.approx(conversion, rel=1e-3)
    assert figures["v_sw"] == pytest.approx(0.1, rel=1e-2)
    assert figures["k_rf"] == pytest.approx(conversion / model.tanh_fundamental(model.LO_PEAK, figures["v_sw"]), rel=1e-6)
    assert figures["gm_rf_ratio"] == pytest.approx(0.0028 / 0.003)
    log, record = write_pair_run(tmp_path, sign=1.0, if_amplitude=3.6e-5)
    doubled = model.transconductor_figures(log, record)
    assert doubled["polarity"] == 1
    assert doubled["conversion"] == pytest.approx(2 * conversion, rel=1e-3)


def test_transconductor_figures_refuse_missing_tone(tmp_path):
    log, record = write_pair_run(tmp_path, gate_amplitude=0.0)
    with pytest.raises(MeasureError):
        model.transconductor_figures(log, record)
    log, record = write_pair_run(tmp_path)
    log.write_text(log.read_text().replace("ac_gm_low = 0.003", ""))
    with pytest.raises(MeasureError):
        model.transconductor_figures(log, record)
