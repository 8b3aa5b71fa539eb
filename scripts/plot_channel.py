#!/usr/bin/env python3
"""Plot the electrode line loss, its vector fit and the fit error."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402


def main(path=ROOT / "doc" / "plots" / "channel_loss.png"):
    f = channel.frequencies()[1:]
    line = channel.loss_s21(f)
    fitted = channel.fit()
    fit = fitted.response(f)
    error = 20 * np.log10(np.abs(fit - line))

    figure, (loss_axis, error_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(6, 4), dpi=100, gridspec_kw={"height_ratios": [2, 1]})
    loss_axis.plot(f / 1e9, -20 * np.log10(np.abs(line)), label="line")
    loss_axis.plot(f / 1e9, -20 * np.log10(np.abs(fit)), "--", label=f"fit, order {fitted.order}")
    loss_axis.axvline(channel.LOSS_FREQ / 1e9, color="grey", linewidth=0.8)
    loss_axis.set_ylabel("insertion loss (dB)")
    loss_axis.legend(loc="upper left")
    loss_axis.grid(True, alpha=0.3)

    error_axis.plot(f / 1e9, error, color="tab:red")
    error_axis.set_ylabel("|fit - line| (dB)")
    error_axis.set_xlabel("frequency (GHz)")
    error_axis.grid(True, alpha=0.3)

    figure.suptitle("Electrode line loss from the scikit-rf channel model", fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
