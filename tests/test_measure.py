"""Known-answer tests of the bench measurements"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def uneven_time(stop, count, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, count)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * stop / t[-1]


# tone amplitude

def test_tone_amplitude_known_answer():
    t = uneven_time(300e-9, 60000)
    wave = 0.010 * np.sin(2 * math.pi * 10e6 * t + 0.4) + 0.8 + 0.003 * np.sin(2 * math.pi * 2.4e9 * t)
    assert measure.tone_amplitude(t, wave, 10e6, 100e-9, 300e-9) == pytest.approx(0.010, rel=2e-3)


def test_tone_amplitude_separates_two_tones():
    t = uneven_time(300e-9, 200000)
    wave = 0.004 * np.cos(2 * math.pi * 2.41e9 * t) + 0.050 * np.sin(2 * math.pi * 10e6 * t)
    assert measure.tone_amplitude(t, wave, 2.41e9, 100e-9, 300e-9) == pytest.approx(0.004, rel=5e-3)
    assert measure.tone_amplitude(t, wave, 10e6, 100e-9, 300e-9) == pytest.approx(0.050, rel=2e-3)


def test_tone_amplitude_needs_whole_periods():
    t = uneven_time(300e-9, 1000)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.sin(2 * math.pi * 10e6 * t), 10e6, 100e-9, 250e-9 + 3e-9)


def test_tone_amplitude_window_outside_record():
    t = uneven_time(300e-9, 1000)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.sin(2 * math.pi * 10e6 * t), 10e6, 200e-9, 400e-9)


# gain post

def write_gain_case(folder, if_amplitude, rf_amplitude, done, loaded=37):
    t = uneven_time(300e-9, 100000)
    if_wave = if_amplitude * np.sin(2 * math.pi * 10e6 * t)
    rf_wave = rf_amplitude * np.sin(2 * math.pi * 2.41e9 * t)
    rows = np.column_stack([t, if_wave, t, rf_wave])
    np.savetxt(folder / "gain.txt", rows)
    (folder / "run.log").write_text(f"search_done = {done}\nsearch_code = 37\nloaded_code = {loaded}\n")


def test_gain_known_answer(tmp_path):
    write_gain_case(tmp_path, 0.040, 0.010, 1)
    figures = measure.post_gain(tmp_path, 100e-9, 300e-9, 10e6, 2.41e9)
    assert figures["cg_db"] == pytest.approx(20 * math.log10(4), abs=0.05)


def test_gain_swapped_is_negative(tmp_path):
    write_gain_case(tmp_path, 0.010, 0.040, 1)
    figures = measure.post_gain(tmp_path, 100e-9, 300e-9, 10e6, 2.41e9)
    assert figures["cg_db"] == pytest.approx(-20 * math.log10(4), abs=0.05)


def test_gain_refused_before_done(tmp_path):
    write_gain_case(tmp_path, 0.040, 0.010, 0)
    with pytest.raises(MeasureError):
        measure.post_gain(tmp_path, 100e-9, 300e-9, 10e6, 2.41e9)


def test_gain_refused_with_another_code(tmp_path):
    write_gain_case(tmp_path, 0.040, 0.010, 1, loaded=0)
    with pytest.raises(MeasureError):
        measure.post_gain(tmp_path, 100e-9, 300e-9, 10e6, 2.41e9)


def test_gain_garbled_file(tmp_path):
    (tmp_path / "gain.txt").write_text("0 1 0 2\n1e-9 nonsense 1e-9 3\n")
    (tmp_path / "run.log").write_text("search_done = 1\nsearch_code = 3\nloaded_code = 3\n")
    with pytest.raises(MeasureError):
        measure.post_gain(tmp_path, 0, 1e-9, 10e6, 2.41e9)


def test_gain_missing_file(tmp_path):
    (tmp_path / "run.log").write_text("search_done = 1\nsearch_code = 3\nloaded_code = 3\n")
    with pytest.raises(MeasureError):
        measure.post_gain(tmp_path, 100e-9, 300e-9, 10e6, 2.41e9)


def test_gain_missing_done_line(tmp_path):
    write_gain_case(tmp_path, 0.040, 0.010, 1)
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(MeasureError):
        measure.post_gain(tmp_path, 100e-9, 300e-9, 10e6, 2.41e9)


# settling

def test_settle_known_answer():
    t = np.linspace(0, 1e-6, 20001)
    wave = 1.05 - 0.5 * np.exp(-(t - 100e-9).clip(0) / 50e-9) * (t >= 100e-9) - 0.5 * (t < 100e-9)
    settle, final = measure.settle_time(t, wave, 100e-9, 0.01, 20e-9)
    assert final == pytest.approx(1.05, abs=1e-4)
    assert settle == pytest.approx(50e-9 * math.log(0.5 / 0.01), rel=0.01)


def test_settle_from_above_and_below_agree():
    t = np.linspace(0, 1e-6, 20001)
    decay = np.exp(-t / 80e-9)
    below, _ = measure.settle_time(t, 1.0 - 0.3 * decay, 0, 0.01, 20e-9)
    above, _ = measure.settle_time(t, 1.0 + 0.3 * decay, 0, 0.01, 20e-9)
    assert below == pytest.approx(above, rel=1e-3)
    assert below == pytest.approx(80e-9 * math.log(30), rel=0.01)


def test_settle_never():
    t = np.linspace(0, 1e-6, 2001)
    with pytest.raises(MeasureError):
        measure.settle_time(t, 1.0 + 0.1 * np.sin(2 * math.pi * 20e6 * t) * (t > 0.5e-6) + 0.5 * (t > 0.9999e-6), 0, 0.01, 20e-9)


# corner frequency

def test_corner_frequency_single_pole():
    f = np.logspace(4, 9, 501)
    response = 3.0 / (1 + 1j * f / 30e6)
    assert measure.corner_frequency(f, response, 1e5) == pytest.approx(30e6, rel=0.01)


def test_corner_frequency_peaking_referenced_low():
    f = np.logspace(4, 12, 801)
    high_pass = (1j * f / 4e6) / (1 + 1j * f / 4e6)
    response = high_pass / (1 + 1j * f / 30e6)
    # a coupling high-pass left in the path: referenced at 100 kHz the corner reads far too high
    assert measure.corner_frequency(f, response, 1e5) > 100e6


def test_corner_frequency_never():
    f = np.logspace(4, 7, 101)
    with pytest.raises(MeasureError):
        measure.corner_frequency(f, 1 / (1 + 1j * f / 30e6), 1e5)


# phase margin

def two_pole_loop(f, gain, p1, p2):
    return gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_phase_margin_known_answer():
    f = np.logspace(3, 10, 2001)
    loop = two_pole_loop(f, 1000, 10e3, 10e6)
    margin, unity = measure.phase_margin(f, loop)
    # unity near 7.86 MHz, margin 180 - 90 - atan(0.786) = 51.8 deg
    assert unity == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_phase_margin_wider_second_pole_is_better():
    f = np.logspace(3, 10, 2001)
    low, _ = measure.phase_margin(f, two_pole_loop(f, 1000, 10e3, 10e6))
    high, _ = measure.phase_margin(f, two_pole_loop(f, 1000, 10e3, 100e6))
    assert high > low + 20


def test_phase_margin_positive_feedback_refused():
    f = np.logspace(3, 10, 201)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, -two_pole_loop(f, 1000, 10e3, 10e6))


# trim

def test_trim_known_answer():
    codes = np.arange(64)
    differential = 0.0012 * (31.5 - codes) + 0.003
    span, lsb = measure.trim_figures(codes, differential)
    assert span == pytest.approx(0.0012 * 31.5, rel=1e-6)
    assert lsb == pytest.approx(0.0012, rel=1e-6)


def test_trim_largest_step_found_in_either_half():
    codes = np.arange(64)
    steps = np.full(63, 0.001)
    steps[5] = 0.0018
    first = -np.concatenate(([0], np.cumsum(steps)))
    steps = np.full(63, 0.001)
    steps[58] = 0.0018
    second = -np.concatenate(([0], np.cumsum(steps)))
    assert measure.trim_figures(codes, first)[1] == pytest.approx(0.0018)
    assert measure.trim_figures(codes, second)[1] == pytest.approx(0.0018)


def test_trim_span_takes_the_shorter_side():
    codes = np.arange(64)
    values = 0.001 * (31.5 - codes)
    values[:32] *= 1.5
    span, _ = measure.trim_figures(codes, values)
    assert span == pytest.approx(0.001 * 31.5, rel=0.02)
    span_reversed, _ = measure.trim_figures(codes[::-1], values[::-1])
    assert span_reversed == pytest.approx(span)


def stepped_sweep(large):
    """A held sweep of 1.5 mV steps falling from +47.25 mV, with some steps set larger."""
    steps = np.full(63, 0.0015)
    for code, step in large.items():
        steps[code] = step
    return 0.04725 - np.concatenate(([0.0], np.cumsum(steps)))


LARGE = {15: 0.0019, 47: 0.0018, 31: 0.0017}
PICKED = (0, 15, 16, 31, 32, 47, 48, 63)


def test_largest_steps_in_either_order():
    assert measure.largest_steps(stepped_sweep(LARGE)) == [15, 47, 31]
    assert measure.largest_steps(stepped_sweep({15: 0.0018, 47: 0.0019, 31: 0.0017})) == [47, 15, 31]
    with pytest.raises(MeasureError):
        measure.largest_steps(stepped_sweep(LARGE)[:63])


def test_trim_running_known_answer():
    held = stepped_sweep(LARGE)
    levels = {code: 0.8 * held[code] - 0.002 for code in PICKED}
    figures = measure.trim_running_figures(held, levels)
    # the lower side is the shorter: 31 steps of 1.5 mV, one 0.3 mV larger, and half the 1.7 mV mid step
    assert figures["range_mv"] == pytest.approx(0.8 * (31 * 1.5 + 0.3 + 0.85), rel=1e-9)
    assert figures["lsb_mv"] == pytest.approx(0.8 * 1.9, rel=1e-9)
    assert figures["lsb_code"] == 15
    assert figures["lsb_held_mv"] == pytest.approx(1.9, rel=1e-9)
    assert figures["range_held_mv"] == pytest.approx(figures["range_mv"] / 0.8, rel=1e-9)
    assert figures["steps_measured"] == 3
    assert figures["step_ratio_min"] == pytest.approx(0.8) and figures["step_ratio_max"] == pytest.approx(0.8)


def test_trim_running_largest_step_in_either_order():
    held = stepped_sweep(LARGE)
    levels = {code: 0.8 * held[code] for code in PICKED}
    # running steps at 31 and 47 swap their order against the held sweep's
    for wide, narrow in ((31, 47), (47, 31)):
        shifted = dict(levels)
        shifted[wide + 1] -= 0.0005
        shifted[narrow + 1] += 0.0002
        for above in range(wide + 2, 64):
            if above in shifted:
                shifted[above] -= 0.0005
        for above in range(narrow + 2, 64):
            if above in shifted:
                shifted[above] += 0.0002
        figures = measure.trim_running_figures(held, shifted)
        assert figures["lsb_code"] == wide
        assert figures["lsb_mv"] == pytest.approx(1e3 * (levels[wide] - levels[wide + 1]) + 0.5, rel=1e-9)
        assert figures["lsb_held_code"] == 15


def test_trim_running_span_takes_the_shorter_side():
    held = stepped_sweep(LARGE)
    levels = {code: 0.8 * held[code] for code in PICKED}
    middle = (levels[31] + levels[32]) / 2
    for side, other in ((0, 63), (63, 0)):
        shifted = dict(levels)
        shifted[side] = middle + 0.6 * (levels[side] - middle)
        figures = measure.trim_running_figures(held, shifted)
        assert figures["range_mv"] == pytest.approx(1e3 * abs(shifted[side] - middle), rel=1e-9)
        assert figures["range_mv"] < 1e3 * abs(levels[other] - middle)


def test_trim_running_refuses_missing_or_rising_levels():
    held = stepped_sweep(LARGE)
    levels = {code: 0.8 * held[code] for code in PICKED}
    for code in (48, 63):
        short = dict(levels)
        del short[code]
        with pytest.raises(MeasureError):
            measure.trim_running_figures(held, short)
    rising = {**levels, 16: levels[15] + 0.0001}
    with pytest.raises(MeasureError):
        measure.trim_running_figures(held, rising)
    with pytest.raises(MeasureError):
        measure.trim_running_figures(-held, levels)


def test_window_levels_whole_lo_periods():
    t = uneven_time(60e-9, 60000)
    ripple = 0.004 * np.sin(2 * math.pi * 2.4e9 * t + 0.3) + 0.001 * np.sin(2 * math.pi * 4.8e9 * t)
    wave = np.where(t < 30e-9, 0.010, -0.020) + ripple
    levels = measure.window_levels(t, wave, [(3, 20e-9, 25e-9), (9, 50e-9, 60e-9)], 2.4e9)
    assert levels[3] == pytest.approx(0.010, abs=2e-6)
    assert levels[9] == pytest.approx(-0.020, abs=2e-6)
    with pytest.raises(MeasureError):
        measure.window_levels(t, wave, [(3, 20e-9, 25.2e-9)], 2.4e9)
    with pytest.raises(MeasureError):
        measure.window_levels(t, wave, [(3, 20e-9, 25e-9), (3, 50e-9, 55e-9)], 2.4e9)


def write_trim_run(folder, held, levels, ranked=(15, 47, 31), slot=40e-9, window=5e-9, span=1):
    """A trim run's held.txt, running.txt and log, levels held for slot each in rising code order."""
    np.savetxt(folder / "held.txt", np.column_stack([np.arange(64), held]))
    codes = sorted(levels)
    t = np.linspace(0, slot * len(codes), 64001)
    index = np.minimum((t / slot).astype(int), len(codes) - 1)
    wave = np.array([levels[codes[i]] for i in index]) + 0.003 * np.sin(2 * math.pi * 2.4e9 * t)
    np.savetxt(folder / "running.txt", np.column_stack([t, wave]))
    log = [f"held_step_code_{rank} = {code}" for rank, code in enumerate(ranked, 1)]
    for number, code in enumerate(codes, 1):
        stop = number * slot - 1e-9
        log += [f"running_code_{number} = {code}", f"running_start_{number} = {stop - window:.9e}",
                f"running_stop_{number} = {stop:.9e}"]
    log.append(f"running_count = {len(codes)}")
    log.append(f"span_levels = {span}")
    (folder / "run.log").write_text("\n".join(log) + "\n")


def test_post_trim_known_answer(tmp_path):
    held = stepped_sweep(LARGE)
    write_trim_run(tmp_path, held, {code: 0.8 * held[code] for code in PICKED})
    figures = measure.post_trim(tmp_path, 2.4e9)
    assert figures["lsb_mv"] == pytest.approx(0.8 * 1.9, rel=1e-4)
    assert figures["lsb_code"] == 15
    assert measure.main(["trim", str(tmp_path)]) == 0


def test_post_trim_steps_alone_above_the_lowest_supply(tmp_path):
    held = stepped_sweep(LARGE)
    steps_only = {code: 0.8 * held[code] for code in (15, 16, 31, 32, 47, 48)}
    write_trim_run(tmp_path, held, steps_only, span=0)
    figures = measure.post_trim(tmp_path, 2.4e9)
    assert figures["lsb_mv"] == pytest.approx(0.8 * 1.9, rel=1e-4)
    assert "range_mv" not in figures
    # the same levels where the deck says it read the span: the ends are missing
    write_trim_run(tmp_path, held, steps_only, span=1)
    with pytest.raises(MeasureError):
        measure.post_trim(tmp_path, 2.4e9)
    for garbled in ("span_levels = 2", "span_levels = yes"):
        write_trim_run(tmp_path, held, steps_only, span=0)
        log = tmp_path / "run.log"
        log.write_text(log.read_text().replace("span_levels = 0", garbled))
        with pytest.raises(MeasureError):
            measure.post_trim(tmp_path, 2.4e9)


def test_trim_running_without_span_needs_only_the_steps():
    held = stepped_sweep(LARGE)
    levels = {code: 0.8 * held[code] for code in (15, 16, 31, 32, 47, 48)}
    figures = measure.trim_running_figures(held, levels, span=False)
    assert figures["lsb_code"] == 15 and "range_mv" not in figures
    del levels[48]
    with pytest.raises(MeasureError):
        measure.trim_running_figures(held, levels, span=False)


def test_post_trim_refuses_garbled_or_missing_records(tmp_path):
    held = stepped_sweep(LARGE)
    levels = {code: 0.8 * held[code] for code in PICKED}
    log = tmp_path / "run.log"
    cases = [
        lambda: log.write_text(log.read_text().replace("running_count = 8", "running_count = banana")),
        lambda: log.write_text(log.read_text().replace("held_step_code_2 = 47", "held_step_code_2 = 46")),
        lambda: log.write_text(log.read_text().replace("running_code_3 = 16", "running_code_3 = 16.5")),
        lambda: log.write_text(log.read_text().replace("running_stop_2 = ", "running_stop_2 = 1e-12 + ")),
        lambda: (tmp_path / "running.txt").unlink(),
        lambda: (tmp_path / "held.txt").write_text("0 1\n1 2 3\n"),
    ]
    for spoil in cases:
        write_trim_run(tmp_path, held, levels)
        spoil()
        with pytest.raises(MeasureError):
            measure.post_trim(tmp_path, 2.4e9)
        assert measure.main(["trim", str(tmp_path)]) == 1
    # a run that never measured a picked step's upper code
    write_trim_run(tmp_path, held, {code: level for code, level in levels.items() if code != 48})
    with pytest.raises(MeasureError):
        measure.post_trim(tmp_path, 2.4e9)


def test_trim_wrong_sign_refused():
    codes = np.arange(64)
    with pytest.raises(MeasureError):
        measure.trim_figures(codes, 0.001 * (codes - 31.5))


def test_trim_missing_code_refused():
    with pytest.raises(MeasureError):
        measure.trim_figures(np.arange(63), 0.001 * (31.5 - np.arange(63)))


# files

def test_read_columns_garbled(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text("0 1\n1 2 3\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 1)


def test_log_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("a = 1\nsearch_done = 0\nsearch_done = 1.000000e+00\n")
    assert measure.log_value(path, "search_done") == 1.0
    path.write_text("search_done = banana\n")
    with pytest.raises(MeasureError):
        measure.log_value(path, "search_done")


# slots and noise

def test_noise_known_answer(tmp_path):
    write_gain_case(tmp_path, 0.040, 0.010, 1)
    parts = "".join(f"part_{part} = 2.0e-8\n" for part in measure.NOISE_PARTS)
    (tmp_path / "run.log").write_text("noise_out = 4.0e-8\n" + parts)
    figures = measure.post_noise(tmp_path, 100e-9, 300e-9, 10e6, 2.41e9)
    assert figures["vn_nv"] == pytest.approx(10.0, rel=0.01)
    assert figures["vn_if_load_nv"] == pytest.approx(5.0, rel=0.01)


def test_noise_missing_line(tmp_path):
    write_gain_case(tmp_path, 0.040, 0.010, 1)
    (tmp_path / "run.log").write_text("nothing\n")
    with pytest.raises(MeasureError):
        measure.post_noise(tmp_path, 100e-9, 300e-9, 10e6, 2.41e9)


def test_read_complex_known_and_garbled(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 2 -1 1e3 0.5 0\n1e4 1 0 1e4 0.5 0\n")
    frequency, (first, second) = measure.read_complex(path, 2)
    assert frequency[1] == 1e4 and first[0] == 2 - 1j and second[1] == 0.5
    path.write_text("1e3 2 -1 1e3 0.5\n1e4 1 0 1e4 0.5 0\n")
    with pytest.raises(MeasureError):
        measure.read_complex(path, 2)
    with pytest.raises(MeasureError):
        measure.read_complex(tmp_path / "absent.txt", 2)


# double injection

def loaded_loop(f, gain=1000.0, pole=10e3, second=30e6, source_ohm=5e3, load_farad=0.2e-12):
    """A loop whose amplifier (open-circuit gain G, output resistance Zs) drives a capacitive load Zl."""
    s = 2j * np.pi * f
    g = gain / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * second)))
    zs = source_ohm * np.ones_like(s)
    zl = 1 / (s * load_farad)
    return g, zs, zl, g * zl / (zs + zl)


def test_double_injection_recovers_the_loaded_loop():
    f = np.logspace(3, 10, 400)
    g, zs, zl, true = loaded_loop(f)
    a = zs / zl
    voltage_ratio = true * (1 + a) + a
    current_ratio = true * (1 + 1 / a) + 1 / a
    assert np.allclose(measure.double_injection(voltage_ratio, current_ratio), true, rtol=1e-9)
    assert np.allclose(measure.double_injection(current_ratio, voltage_ratio), true, rtol=1e-9)


def test_double_injection_garbled():
    with pytest.raises(MeasureError):
        measure.double_injection(np.ones(3), np.ones(4))
    with pytest.raises(MeasureError):
        measure.double_injection(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(MeasureError):
        measure.double_injection(np.array([-1.0]), np.array([-1.0]))


def write_replica_case(folder, f, g, zs, zl, shift=1.0):
    # voltage injection: v(vlg) - v(ampo) = 1, ampo = e - Zs i, e = -G v(vlg), v(vlg) = Zl i
    vl = 1 / (1 + g + zs / zl)
    va = vl - 1
    # current injection: 1 A into vlg, the source at 0
    vli = 1 / (1 / zl + (1 + g) / zs)
    current = vli * (1 + g) / zs
    f2 = f * shift
    np.savetxt(folder / "loop.txt", np.column_stack([f, va.real, va.imag, f, vl.real, vl.imag]))
    np.savetxt(folder / "loopi.txt", np.column_stack([f2, current.real, current.imag, f2, vli.real, vli.imag]))


def test_replica_loop_known_answer(tmp_path):
    f = np.logspace(3, 10, 800)
    g, zs, zl, true = loaded_loop(f)
    write_replica_case(tmp_path, f, g, zs, zl)
    frequency, loop = measure.replica_loop(tmp_path)
    assert np.allclose(loop, true, rtol=1e-6)
    margin, unity = measure.phase_margin(frequency, loop)
    expected_margin, expected_unity = measure.phase_margin(f, true)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    # the voltage ratio alone reads the loaded loop wrongly, as the old bench did
    vl = 1 / (1 + g + zs / zl)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, -(vl - 1) / vl)


def test_replica_loop_mismatched_sweeps(tmp_path):
    f = np.logspace(3, 10, 200)
    g, zs, zl, _ = loaded_loop(f)
    write_replica_case(tmp_path, f, g, zs, zl, shift=1.01)
    with pytest.raises(MeasureError):
        measure.replica_loop(tmp_path)
    (tmp_path / "loopi.txt").unlink()
    with pytest.raises(MeasureError):
        measure.replica_loop(tmp_path)


def test_phase_margin_refuses_a_second_crossing():
    f = np.logspace(3, 10, 400)
    s = 2j * np.pi * f
    loop = 1000 / (1 + s / (2 * np.pi * 10e3)) + 3 * s / (2 * np.pi * 1e9)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, loop)
