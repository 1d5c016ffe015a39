#!/usr/bin/env python3
"""ARCLO block area estimate"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRAWN_CORE_UM2 = 8172.0   # arclo_core as drawn (signoff, layout/arclo_core.py): 56.20 x 145.41 um
DRAWN_REPLICA_UM2 = 18339.0   # arclo_replica as drawn (layout/arclo_replica.py): 231.41 x 79.25 um
CORE_FACTOR = 2.87        # drawn core over its devices' own area, printed below


def device_area(line):
    """Drawn area of one primitive in um^2: the device with its contacts and spacing."""
    words = line.split()
    params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    if "cap_mim" in model:
        # a MIM plate sits over the other devices' wiring and needs no further factor
        return (float(params["w"]) + 2.0) * (float(params["l"]) + 2.0) / CORE_FACTOR
    if "res_" in model:
        return (float(params["w"]) + 1.2) * (float(params["l"]) + 2.0)
    # a width set by the instance ({width}) counts at the largest switch's, 3.36 um
    width, length = float(params.get("w", 3.36)), float(params["l"])
    fingers = int(float(params.get("nf", 1)))
    # each finger: its gate plus a shared contacted diffusion, over the width plus end caps
    return fingers * (length + 0.6) * (width / fingers + 0.6)


def read_cells(paths):
    """Subcircuits: the area of their own primitives and the names of the subcircuits they use."""
    cells = {}
    for path in paths:
        current = None
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            lower = line.lower()
            if lower.startswith(".subckt"):
                current = line.split()[1]
                cells[current] = {"area": 0.0, "uses": []}
            elif lower.startswith(".ends"):
                current = None
            elif current and line[0] in "Xx":
                area = device_area(line)
                if area is not None:
                    cells[current]["area"] += area
                else:
                    words = [word for word in line.split() if "=" not in word]
                    cells[current]["uses"].append(words[-1])
    return cells


def total(cells, name):
    cell = cells[name]
    return cell["area"] + sum(total(cells, used) for used in cell["uses"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    cells = read_cells(sorted((ROOT / "cells").glob("*.spice")))
    core = total(cells, "arclo_core")
    # the drawn core sets the factor for wiring, wells, guard rings and dummies
    factor = DRAWN_CORE_UM2 / core
    print(f"arclo_core: devices {core:.0f} um^2, drawn {DRAWN_CORE_UM2:.0f} um^2, factor {factor:.2f}")
    if abs(factor - CORE_FACTOR) > 0.01:
        print(f"area: the core's factor {factor:.2f} differs from CORE_FACTOR {CORE_FACTOR}", file=sys.stderr)
        return 1
    rest = 0.0
    replica = total(cells, "arclo_replica")
    print(f"arclo_replica: devices {replica:.0f} um^2, drawn {DRAWN_REPLICA_UM2:.0f} um^2, "
          f"factor {DRAWN_REPLICA_UM2 / replica:.2f}")
    for name in ("arclo_bias", "arclo_rfin", "arclo_trimdac", "arclo_comp"):
        devices = total(cells, name)
        rest += devices * factor
        print(f"{name}: devices {devices:.0f} um^2, estimate {devices * factor:.0f} um^2")
    print(f"rest of the analog blocks, estimate: {rest:.0f} um^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
