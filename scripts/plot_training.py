#!/usr/bin/env python3
"""Training trace of the three segments from a model bench run (RTL in Icarus on the model)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_training.py MODEL_RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    training = json.loads((folder / "training.json").read_text())["clean"]
    if not training["done"] or training["timeout"] or any(training["fail"]):
        sys.exit("plot_training.py: the clean training in this run did not pass")

    figure, (code_axis, vote_axis) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=90,
                                                  gridspec_kw={"height_ratios": [3, 2]})
    for seg in (1, 2, 3):
        steps = [(time, code) for time, segment, code in training["trace"] if segment == seg]
        times = [time for time, _ in steps] + [training["end_us"]]
        codes = [code for _, code in steps] + [steps[-1][1]]
        code_axis.step(times, codes, where="post", label=f"segment {seg}")
        edge, target = training["edges"][seg - 1], training["codes"][seg - 1]
        vote_axis.step(range(32), [v + 1.2 * (seg - 1) for v in training["majorities"][seg - 1]],
                       where="mid", label=f"segment {seg}: edge {edge}, target {target}")
    code_axis.axvline(training["train_us"], color="grey", linewidth=0.8)
    code_axis.set_xlabel("time from reset release (us)")
    code_axis.set_ylabel("interpolator code")
    code_axis.set_title(f"Training on the model at {folder.name}, done at {training['train_us']:.2f} us",
                        fontsize=10)
    code_axis.legend(fontsize=8, loc="upper left")
    vote_axis.set_xlabel("code")
    vote_axis.set_ylabel("bang-bang majority")
    vote_axis.set_yticks([])
    vote_axis.legend(fontsize=7, loc="upper right")
    for axis in (code_axis, vote_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
