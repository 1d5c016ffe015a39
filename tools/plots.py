#!/usr/bin/env python3
"""ARCLO datasheet plots"""
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from measure import MeasureError, read_columns, tone_amplitude  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold")
IF_FREQUENCIES = (5e6, 10e6, 20e6, 25e6, 40e6, 50e6, 80e6, 100e6)
LEVELS_DBM = (-40.0, -35.0, -30.0, -25.0, -20.0, -15.0)


def progress(message):
    print(f"plots: {message}", flush=True)


def figure_values(log):
    """Every 'name = number' line of a command bench's log."""
    values = {}
    for name, value in re.findall(r"(?m)^([a-z0-9_]+) = (\S+)\s*$", Path(log).read_text(errors="replace")):
        values[name] = float(value)
    return values


def model_folder(runs, corner):
    folder = runs / "model" / corner
    if not (folder / "model_card.inc").is_file():
        raise MeasureError(f"{folder}: no model card; run the model bench first")
    return folder


def copy_model_run(source, target):
    """A scratch copy of a model bench's run folder: header, card and start-up file."""
    target.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "model_card.inc"):
        shutil.copyfile(source / name, target / name)
    model.prepare(target, target / "header.spice", None)


def gain_over_if(runs, out):
    """Model conversion gain from RF pins to IF at each IF frequency, each corner."""
    plt.figure(figsize=(5.2, 3.4))
    deck_text = (ROOT / "benches" / "model_va_gain.sp").read_text()
    for corner in CORNERS:
        folder = out / "gain_if" / corner
        copy_model_run(model_folder(runs, corner), folder)
        gains = []
        for frequency in IF_FREQUENCIES:
            deck = folder / "gain_if.sp"
            text = deck_text.replace("rf_hz=2.41G", f"rf_hz={2.4e9 + frequency:.6g}")
            text = text.replace(".include environment.inc", f".include {ROOT / 'benches' / 'environment.inc'}")
            deck.write_text(text)
            model.simulate(folder, deck, f"gain_if_{frequency / 1e6:g}.log")
            t, (if_diff, rf_diff) = read_columns(folder / "model_gain.txt", 2)
            ratio = tone_amplitude(t, if_diff, frequency, 50e-9, 250e-9) / tone_amplitude(t, rf_diff, 2.4e9 + frequency, 50e-9, 250e-9)
            gains.append(20 * math.log10(ratio))
        progress(f"gain over IF at {corner}: {gains[1]:.2f} dB at 10 MHz")
        plt.semilogx(np.array(IF_FREQUENCIES) / 1e6, gains, marker="o", label=corner)
    plt.xlabel("IF frequency (MHz), LO 2.4 GHz")
    plt.ylabel("conversion gain (dB)")
    plt.title("Conversion gain over IF, model", fontsize=10)
    plt.grid(True, which="both", alpha=0.3)
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(ROOT / "doc" / "gain_if.png", dpi=110)
    plt.close()


def two_tone(runs, out, corner):
    """Fundamental and third-order product at the IF against the tone level, on the model."""
    folder = out / "twotone" / corner
    copy_model_run(model_folder(runs, corner), folder)
    fundamentals, products, levels = [], [], []
    for level in LEVELS_DBM:
        peak = math.sqrt(2 * 100 * 1e-3 * 10 ** (level / 10))
        (folder / "model_level.inc").write_text(f".param tone_amp={peak / 2:.9g}\n")
        model.simulate(folder, ROOT / "benches" / "model_twotone.sp", f"twotone_{level:g}.log")
        t, (if_diff, rf_diff) = read_columns(folder / "twotone.txt", 2)
        levels.append(model.tone_dbm(tone_amplitude(t, rf_diff, 2.410e9, 0.1e-6, 1.1e-6)))
        fundamentals.append(20 * math.log10(tone_amplitude(t, if_diff, 10e6, 0.1e-6, 1.1e-6)))
        products.append(20 * math.log10(tone_amplitude(t, if_diff, 9e6, 0.1e-6, 1.1e-6)))
    pick = [LEVELS_DBM.index(level) for level in model.TONE_LEVELS_DBM]
    iip3, _ = model.intercept([levels[k] for k in pick], [fundamentals[k] for k in pick], [products[k] for k in pick])
    progress(f"two-tone at {corner}: IIP3 {iip3:.2f} dBm")
    # lines of slope 1 and 3 through the fitted points, meeting at the intercept
    gain = np.mean([fundamentals[k] - levels[k] for k in pick])
    axis = np.linspace(min(levels) - 2, iip3 + 3, 50)
    plt.figure(figsize=(5.2, 3.4))
    plt.plot(levels, fundamentals, "o", label="10 MHz fundamental")
    plt.plot(levels, products, "s", label="9 MHz third-order product")
    plt.plot(axis, axis + gain, "-", alpha=0.5)
    plt.plot(axis, 3 * axis + gain - 2 * iip3, "-", alpha=0.5)
    plt.axvline(iip3, color="grey", linestyle=":")
    plt.text(iip3 - 1, min(products), f"IIP3 {iip3:.1f} dBm", rotation=90, ha="right", fontsize=8)
    plt.xlabel("each tone at the RF pins (dBm, 100 ohm differential)")
    plt.ylabel("IF difference (dBV)")
    plt.title(f"Two-tone test at 2.410 and 2.411 GHz, model, {corner}", fontsize=10)
    plt.grid(True, alpha=0.3)
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(ROOT / "doc" / "twotone.png", dpi=110)
    plt.close()


def trim_transfer(out):
    """IF difference at each of the 64 codes, quad held, tt, from the trim bench."""
    folder = out / "trim"
    command = ["signoff", "sim", "signoff/arclo.toml", "trim", "--corner", "tt", "--samples", "0",
               "--at", "vdd=1.62,1.8,1.98", "--out", str(folder)]
    progress(" ".join(command))
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    plt.figure(figsize=(5.2, 3.4))
    for vdd in ("1.62", "1.8", "1.98"):
        runs = list((folder / "spec" / "trim").glob(f"tt_vdd_{vdd}*"))
        if len(runs) != 1:
            raise MeasureError(f"no single trim run at {vdd} V in {folder}")
        codes, (values,) = read_columns(runs[0] / "held.txt", 1)
        if codes.tolist() != list(range(64)):
            raise MeasureError(f"{runs[0] / 'held.txt'} does not hold codes 0 to 63 in order")
        plt.plot(range(64), 1e3 * values, ".-", markersize=3, label=f"{vdd} V")
    plt.xlabel("trim code")
    plt.ylabel("V(IFP) - V(IFN) (mV)")
    plt.title("Trim DAC transfer, quad held, tt, extracted core", fontsize=10)
    plt.grid(True, alpha=0.3)
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(ROOT / "doc" / "trim.png", dpi=110)
    plt.close()


def offsets(runs):
    """Offset before and after trim over the mismatch samples of offset_mc."""
    plt.figure(figsize=(5.2, 3.4))
    position = 0
    for corner in CORNERS:
        logs = sorted((runs / "offset_mc").glob(f"{corner}_sample_*/command.log"),
                      key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
        if not logs:
            raise MeasureError(f"no offset_mc samples at {corner}")
        before = [figure_values(log)["offset_pre_mv"] for log in logs]
        after = [figure_values(log)["offset_mv"] for log in logs]
        index = np.arange(position, position + len(logs))
        plt.plot(index, before, "o", color="tab:blue", label="before trim (signed)" if position == 0 else None)
        plt.plot(index, after, "s", color="tab:orange", label="after trim (magnitude)" if position == 0 else None)
        plt.text(index.mean(), max(before) + 1, corner, ha="center", fontsize=8)
        position += len(logs) + 2
    plt.axhline(10, color="grey", linestyle=":")
    plt.axhline(-10, color="grey", linestyle=":")
    plt.xticks([])
    plt.ylabel("IF offset (mV)")
    plt.title("IF offset over the mismatch samples, offset_mc", fontsize=10)
    plt.grid(True, alpha=0.3)
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(ROOT / "doc" / "offset.png", dpi=110)
    plt.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="a signoff run's spec folder, holding model/ and offset_mc/")
    parser.add_argument("--out", default="build/plots")
    arguments = parser.parse_args(argv)
    runs, out = Path(arguments.runs), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        gain_over_if(runs, out.resolve())
        two_tone(runs, out.resolve(), "ff_cold")
        trim_transfer(out.resolve())
        offsets(runs)
    except (MeasureError, KeyError, subprocess.CalledProcessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
