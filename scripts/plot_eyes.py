#!/usr/bin/env python3
"""Eyes at the three electrode inputs from a lane run (transistors)."""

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
        sys.exit("usage: plot_eyes.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    meta = json.loads((folder / "main_meta.json").read_text())
    waves = farend.load_waves(folder / "main_waves.txt")
    time, electrodes, references = farend.eye_references(waves, meta)
    ui = meta["ui"]
    main_part = [part for part in meta["parts"] if part["name"] == "main"][0]

    figure, axes = plt.subplots(1, 3, figsize=(9, 3), dpi=80, sharey=True)
    for k, (axis, v, reference) in enumerate(zip(axes, electrodes, references)):
        first = max(meta["start_bits"], int(np.ceil((main_part["t0"] - reference) / ui)) + 1)
        last = int((main_part["t1"] - reference) / ui) - 2
        offsets = np.linspace(-ui, ui, 161)
        for j in range(first, last):
            centre = reference + j * ui
            axis.plot(offsets * 1e12, np.interp(centre + offsets, time, v), color="tab:blue",
                      linewidth=0.5, alpha=0.3)
        axis.set_title(f"electrode {k + 1}, {last - first} bits")
        axis.set_xlabel("time from bit centre (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("differential (V)")
    figure.suptitle(f"Electrode inputs, main tap only, transistor lane at {meta.get('corner', 'tt')}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
