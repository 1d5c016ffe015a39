"""Calibration search benches in Icarus."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "logic" / "arclo_cal.sv"


def read_count(text, name):
    """Return the integer printed as 'name = N', failing when it is missing or garbled."""
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"expected one line '{name} = N', found {len(matches)}")
    if not re.fullmatch(r"\d+", matches[0]):
        raise ValueError(f"'{name}' is not a count: {matches[0]}")
    return int(matches[0])


def run_bench(bench, folder):
    """Compile a testbench with the design and return what vvp printed."""
    binary = folder / bench
    compile_command = ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "logic" / f"{bench}.sv"), str(DESIGN)]
    print(" ".join(compile_command))
    subprocess.run(compile_command, check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    print(result.stdout)
    return result.stdout


def test_search_bench(tmp_path):
    assert read_count(run_bench("tb_arclo_cal", tmp_path), "failures") == 0


def test_reset_bench(tmp_path):
    assert read_count(run_bench("tb_reset", tmp_path), "unknown_outputs") == 0


def test_read_count_known_value():
    text = "search at 5.2 mV: code 36\nfailures = 12\n$finish called\n"
    assert read_count(text, "failures") == 12
    assert read_count("unknown_outputs = 0\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize(
    "text",
    ["", "search at 5.2 mV: code 36\n", "failures = \n", "failures = x\n", "failures = -1\n",
     "failures = 0\nfailures = 0\n", "my_failures = 0\n"],
)
def test_read_count_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        read_count(text, "failures")
