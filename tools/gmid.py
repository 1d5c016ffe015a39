#!/usr/bin/env python3
"""gm/ID tables from ngspice DC sweeps"""
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CORNERS = {
    "tt": ("tt", "nom", "nom", 27),
    "ss_cold": ("ss", "high", "high", -40),
    "ff_hot": ("ff", "low", "low", 105),
    "ff_cold": ("ff", "low", "low", -40),
}
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.35, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
WIDTH = 5.0
VDS = 0.6
COLUMNS = ["l_um", "vgs_v", "id_per_w_a_um", "gm_id", "ft_hz", "vdsat_v", "vth_v"]


def header(corner):
    process, res, cap, temp = CORNERS[corner]
    rescap = {"nom": "typical"}.get(res, res)
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temp}"]
    return "\n".join(lines)


def sweep(device, corner, length, folder):
    polarity, _ = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    inner = f"@m.x1.msky130_fd_pr__{device}"
    area = WIDTH * 0.29
    deck = f"""gm/ID sweep {device} {corner} L={length}
{header(corner)}
.option num_threads=1
VD d 0 {sign * VDS}
VG g 0 0
X1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set num_threads=1
save {inner}[id] {inner}[gm] {inner}[cgg] {inner}[vdsat] {inner}[vth]
dc VG 0 {sign * 1.8} {sign * 0.01}
wrdata {folder}/out.txt {inner}[id] {inner}[gm] {inner}[cgg] {inner}[vdsat] {inner}[vth]
.endc
.end
"""
    path = Path(folder, "sweep.sp")
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if done.returncode or not Path(folder, "out.txt").exists():
        raise RuntimeError(f"ngspice failed for {device} {corner} L={length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    data = np.loadtxt(Path(folder, "out.txt"))
    vgs, current, gm, cgg, vdsat, vth = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    current = np.abs(current)
    rows = []
    for index in range(len(vgs)):
        if current[index] < 1e-12:
            continue
        rows.append([length, abs(vgs[index]), current[index] / WIDTH, abs(gm[index]) / current[index],
                     abs(gm[index]) / (2 * np.pi * abs(cgg[index])), abs(vdsat[index]), abs(vth[index])])
    return rows


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gmid")
    out.mkdir(parents=True, exist_ok=True)
    for device, (_, lengths) in DEVICES.items():
        for corner in CORNERS:
            rows = []
            for length in lengths:
                with tempfile.TemporaryDirectory() as folder:
                    rows += sweep(device, corner, length, folder)
            target = out / f"{device}_{corner}.csv"
            with open(target, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(COLUMNS)
                writer.writerows([[f"{value:.6g}" for value in row] for row in rows])
            print(f"gmid: wrote {target} ({len(rows)} points)", flush=True)


if __name__ == "__main__":
    main()
