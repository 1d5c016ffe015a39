"""Closed-form intercept of the model's transconductor"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model  # noqa: E402
from measure import MeasureError, tone_amplitude  # noqa: E402


def two_tone_intercept(gm1, gm3, coupling, levels_dbm=(-45.0, -35.0)):
    """The intercept read off a sampled two-tone through the cubic, as the model's bench reads it.

    The levels lie low enough that the fundamental's own compression moves the figure by less
    than 0.01 dB.
    """
    t = np.linspace(0, 1e-6, 10001)
    fundamentals, products, powers = [], [], []
    for level in levels_dbm:
        peak = math.sqrt(2 * 100 * 1e-3 * 10 ** (level / 10))
        pins = peak * (np.cos(2 * math.pi * 10e6 * t) + np.cos(2 * math.pi * 11e6 * t))
        gate = coupling * pins
        current = gm1 * gate + gm3 * gate ** 3
        powers.append(model.tone_dbm(tone_amplitude(t, pins, 10e6, 0, 1e-6)))
        fundamentals.append(20 * math.log10(tone_amplitude(t, current, 10e6, 0, 1e-6)))
        products.append(20 * math.log10(tone_amplitude(t, current, 9e6, 0, 1e-6)))
    return model.intercept(powers, fundamentals, products)[0]


def test_closed_form_known_answer():
    # sqrt(4 * 3e-3 / (3 * 0.075)) = 0.2309 V peak into 100 ohm is 0.2667 mW
    assert model.closed_form_intercept(3e-3, -0.075, 1.0) == pytest.approx(-5.740, abs=0.005)


def test_closed_form_agrees_with_a_two_tone_run():
    for gm1, gm3, coupling in ((3.14e-3, -71.3e-3, 0.938), (0.49e-3, -19.5e-3, 0.949)):
        expected = two_tone_intercept(gm1, gm3, coupling)
        assert model.closed_form_intercept(gm1, gm3, coupling) == pytest.approx(expected, abs=0.02)


def test_closed_form_scales_with_gm1_and_coupling():
    base = model.closed_form_intercept(2e-3, -0.05, 0.9)
    assert model.closed_form_intercept(4e-3, -0.05, 0.9) - base == pytest.approx(3.010, abs=0.005)
    assert model.closed_form_intercept(2e-3, -0.10, 0.9) - base == pytest.approx(-3.010, abs=0.005)
    # less coupling to the gates needs more at the pins
    assert model.closed_form_intercept(2e-3, -0.05, 0.45) - base == pytest.approx(6.021, abs=0.005)


def test_closed_form_sign_of_the_cubic_does_not_move_the_intercept():
    assert model.closed_form_intercept(2e-3, 0.05, 0.9) == pytest.approx(
        model.closed_form_intercept(2e-3, -0.05, 0.9), abs=1e-9)


@pytest.mark.parametrize("gm1, gm3, coupling", [
    (0.0, -0.05, 0.9), (-2e-3, -0.05, 0.9), (2e-3, 0.0, 0.9), (2e-3, float("nan"), 0.9),
    (2e-3, -0.05, 0.0), (2e-3, -0.05, 5.0), (float("nan"), -0.05, 0.9),
])
def test_closed_form_refuses_bad_parameters(gm1, gm3, coupling):
    with pytest.raises(MeasureError):
        model.closed_form_intercept(gm1, gm3, coupling)


def test_pair_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["pair"]) == 1
    assert "not run by signoff" in capsys.readouterr().err
