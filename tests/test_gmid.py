"""gm/ID table generator against device physics"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import gmid  # noqa: E402


def test_gmid_bounds_and_order(tmp_path):
    rows = gmid.sweep("nfet_01v8", "tt", 1.0, tmp_path)
    by_gate = sorted(rows, key=lambda row: row[1])
    weak = [row for row in by_gate if row[2] < 1e-9]
    strong = [row for row in by_gate if row[1] > 1.5]
    # weak inversion: gm/ID below 1/(n UT) with n near 1.3, and far above strong inversion
    assert 15 < max(row[3] for row in weak) < 1 / 0.0259
    assert max(row[3] for row in strong) < 4
    # current density rises with the gate voltage, fT through moderate inversion
    assert all(a[2] < b[2] for a, b in zip(by_gate, by_gate[1:]))
    moderate = [row[4] for row in by_gate if 0.45 <= row[1] <= 0.85]
    assert all(a < b for a, b in zip(moderate, moderate[1:]))
    assert 1e9 < strong[0][4] < 1e10


def test_gmid_pmos_sign(tmp_path):
    rows = gmid.sweep("pfet_01v8_lvt", "tt", 0.5, tmp_path)
    assert max(row[2] for row in rows) > 1e-6
    assert all(row[3] > 0 for row in rows)


def test_gmid_failed_sweep(tmp_path):
    with pytest.raises(RuntimeError):
        gmid.sweep("nfet_01v8_lvt", "tt", 0.05, tmp_path)
