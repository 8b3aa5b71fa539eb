#!/usr/bin/env python3
"""Bathtubs at the three electrode inputs from a model bench run (model estimate, not a count)."""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402

LEVEL_LOG10 = -12.0
AXIS_BOTTOM_LOG10 = -18.0


def fail(message):
    sys.exit(f"plot_bathtub.py: {message}")


def temperature_c(folder):
    """Temperature of the run, from the corner header that the bench simulated with."""
    header = (folder / "header.spice").read_text()
    match = re.search(r"^\s*\.temp\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if match is None:
        fail(f"no .temp line in {folder / 'header.spice'}")
    return float(match.group(1))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_bathtub.py MODEL_RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    for name in ("blocks.json", "training.json", "header.spice"):
        if not (folder / name).is_file():
            fail(f"no file {folder / name}")
    front = json.loads((folder / "blocks.json").read_text())
    training = json.loads((folder / "training.json").read_text())["clean"]
    if not training["done"] or training["timeout"] or any(training["fail"]):
        fail("the clean training in this run did not pass")
    celsius = temperature_c(folder)
    kelvin = 273.15 + celsius

    # bathtub of each electrode at its trained code
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    noises = []
    styles = ("-", "--", ":")
    for k, (curve, path, code) in enumerate(zip(front["curves"], front["paths"], training["codes"]), start=1):
        phases, rates = eye.electrode_bathtub(curve, path, code, kelvin)
        opening = eye.bathtub_opening_ps(phases, rates, LEVEL_LOG10)
        centre = rates[int(np.argmin(np.abs(phases - eye.UI_PS / 2)))]
        noises.append(1e6 * eye.noise_rms_v(path, kelvin))
        print(f"electrode {k}: code {code}, noise {noises[-1]:.1f} uV rms, log10 BER estimate "
              f"{centre:.4g} at the centre and {rates.min():.4g} at the best phase, "
              f"{opening:.1f} ps open at 1e-12")
        axis.plot(phases / eye.UI_PS, rates, linestyle=styles[k - 1], linewidth=1.4,
                  label=f"electrode {k}, code {code}: {opening:.0f} ps open at 1e-12")

    axis.axhline(LEVEL_LOG10, color="grey", linestyle="--", linewidth=0.8)
    axis.text(0.5, LEVEL_LOG10 + 0.3, "1e-12", color="grey", fontsize=8, ha="center")
    axis.set_xlim(0.0, 1.0)
    axis.set_ylim(AXIS_BOTTOM_LOG10, 0.5)
    axis.set_yticks(np.arange(AXIS_BOTTOM_LOG10, 0.5, 3.0))
    axis.set_xlabel(f"sampling phase from the nominal crossing (UI of {eye.UI_PS:.0f} ps)")
    axis.set_ylabel("log10 BER estimate")
    noise_text = (f"{min(noises):.0f} uV" if round(min(noises)) == round(max(noises))
                  else f"{min(noises):.0f} to {max(noises):.0f} uV")
    axis.set_title(f"Bathtub at the electrode inputs, model estimate at {folder.name}, {celsius:g} C\n"
                   f"{eye.JITTER_RMS_PS:g} ps rms random jitter assumed, {noise_text} rms thermal noise "
                   f"of the 50 ohm source", fontsize=9)
    axis.legend(fontsize=8, loc="lower center")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
