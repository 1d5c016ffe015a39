"""The search in ngspice co-simulation, around a stand-in comparator"""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "logic" / "arclo_cal_cosim.so"


def run_deck(folder, vdd):
    # ngspice itself knows no $ROOT: write both files out with it replaced
    logic = (ROOT / "top" / "arclo_logic.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "arclo_logic.spice").write_text(logic)
    text = (ROOT / "tests" / "cases" / "cosim_search.sp").read_text().replace("$ROOT/top/arclo_logic.spice", str(folder / "arclo_logic.spice"))
    lines = text.split("\n")
    lines.insert(1, f".param vdd={vdd}")
    deck = folder / "cosim_search.sp"
    deck.write_text("\n".join(lines))
    print(f"ngspice -b {deck}")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=600)
    return done.stdout + done.stderr


def test_library_built():
    assert LIBRARY.is_file(), "run make first: the co-simulation library is missing"


def test_search_in_cosimulation(tmp_path):
    for vdd in (1.62, 1.98):
        output = run_deck(tmp_path, vdd)
        failures = re.findall(r"(?m)^failures = (\S+)", output)
        done = re.findall(r"(?m)^done_ns_max = (\S+)", output)
        assert len(failures) == 1, output[-2000:]
        assert float(failures[0]) == 0, output[-2000:]
        assert len(done) == 1 and float(done[0]) <= 280.0
