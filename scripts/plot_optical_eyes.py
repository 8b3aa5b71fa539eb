#!/usr/bin/env python3
"""Optical NRZ eyes of the trained lane and of segment 3 off its code (transistors)."""

import argparse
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


def panel_title(meta):
    offset = meta.get("segment3_offset", 0)
    codes = ", ".join(str(code) for code in meta["codes"])
    if offset:
        return f"segment 3 at its code {'+' if offset > 0 else '-'} {abs(offset)} (codes {codes})"
    return f"trained codes {codes}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="RUN_FOLDER")
    parser.add_argument("output", metavar="OUTPUT.png")
    parser.add_argument("--label", default="", help="the runs' command and tree, printed under the eyes")
    arguments = parser.parse_args()

    panels = []
    for folder in map(Path, arguments.runs):
        meta = json.loads((folder / "main_meta.json").read_text())
        waves = farend.load_waves(folder / "main_waves.txt")
        grid, total, _, index = farend.optical_references(waves, meta)
        figures = farend.analyse_optical(waves, meta)
        panels.append((meta, grid, total, index, figures))

    figure, axes = plt.subplots(1, len(panels), figsize=(3.2 * len(panels), 3.3), dpi=80, sharey=True,
                                squeeze=False)
    for axis, (meta, grid, total, index, figures) in zip(axes[0], panels):
        ui = meta["ui"]
        offsets = np.linspace(-ui, ui, 161)
        for j in range(index.size):
            centre = figures["first_middle_s"] + j * ui
            axis.plot(offsets * 1e12, np.interp(centre + offsets, grid, total), color="tab:blue",
                      linewidth=0.5, alpha=0.3)
        axis.set_title(f"{panel_title(meta)}\neye {figures['optical_eye_v']:.3f} V, "
                       f"width {figures['optical_width_s'] * 1e12:.0f} ps", fontsize=8)
        axis.set_xlabel("time from the eye's middle (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("sum of three electrodes (V)")
    corner = panels[0][0].get("corner")
    figure.suptitle("Optical sum along the light, NRZ, transistor lane" + (f" at {corner}" if corner else ""),
                    fontsize=10)
    if arguments.label:
        figure.text(0.5, 0.01, arguments.label, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.05 if arguments.label else 0, 1, 1))
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
