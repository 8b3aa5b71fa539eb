#!/usr/bin/env python3
"""Optical PAM4 eye of a lane run in PAM4 mode (transistors)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import farend  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pam4_eye.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    meta = json.loads((folder / "pam4_meta.json").read_text())
    waves = farend.load_waves(folder / "pam4_waves.txt")
    grid, total, _, index, _ = farend.pam4_references(waves, meta)
    figures = farend.analyse_pam4(waves, meta)
    ui = meta["ui"]

    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=80)
    offsets = np.linspace(-ui, ui, 161)
    for j in range(index.size):
        centre = figures["first_sample_s"] + j * ui
        axis.plot(offsets * 1e12, np.interp(centre + offsets, grid, total), color="tab:blue",
                  linewidth=0.5, alpha=0.3)
    for slicer in figures["slicers_v"]:
        axis.axhline(slicer, color="tab:red", linewidth=0.6, linestyle="--")
    eyes = ", ".join(f"{height:.3f}" for height in figures["pam4_eyes_v"])
    axis.set_title(f"eyes {eyes} V (lowest first), RLM {figures['pam4_rlm']:.3f}\n"
                   f"{figures['symbols']} symbols, {figures['symbol_errors']} symbol and "
                   f"{figures['bit_errors']} bit errors", fontsize=8)
    axis.set_xlabel("time from best phase (ps)")
    axis.set_ylabel("sum of three electrodes (V)")
    axis.grid(True, linewidth=0.3)
    corner = meta.get("corner")
    figure.suptitle("Optical PAM4 eye, transistor lane" + (f" at {corner}" if corner else ""), fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
