#!/usr/bin/env python3
"""De-emphasis at the electrode input from the driver deck's waveforms."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim.farend import deemphasis_db, load_waves, pad_figures  # noqa: E402

UI = 400e-12

# Must match the se and so sources of driver.sp, which carry the even and odd bits.
BITS = "0000111000011110001111100000111000111100001110000011110000"


def read_pads(path):
    waves = load_waves(path)
    names = [name for name in waves if name != "time"]
    if len(names) != 2:
        raise ValueError(f"{path}: expected time and two electrode nodes, got {list(waves)}")
    return waves["time"], waves[names[0]], waves[names[1]]


def read_wave(path):
    t, positive, negative = read_pads(path)
    return t, positive - negative


def first_centre(t, v, bits):
    # The latency through retime is not known to the bit, so every start is
    # tried and the one whose samples all land on the right side with the
    # widest margin wins. deemphasis_db then refines it within half a UI.
    signs = np.where(bits, 1.0, -1.0)
    starts = np.arange(t[0] + UI / 2, t[-1] - (len(bits) - 0.5) * UI, UI / 20)
    if starts.size == 0:
        raise ValueError("waveform shorter than the pattern")
    margins = [np.min(signs * np.interp(start + np.arange(len(bits)) * UI, t, v)) for start in starts]
    best = int(np.argmax(margins))
    if margins[best] <= 0:
        raise ValueError("no alignment reproduces the pattern at the electrode input")
    return starts[best]


def deemphasis(path):
    t, v = read_wave(path)
    bits = np.array([b == "1" for b in BITS])
    ones_db, zeros_db = deemphasis_db(t, v, bits, UI, first_centre(t, v, bits))
    return ones_db + zeros_db


def pads(path):
    """Skew of the two electrode nodes and dwell of their difference near zero, in ps."""
    t, positive, negative = read_pads(path)
    bits = np.array([b == "1" for b in BITS])
    instants = first_centre(t, positive - negative, bits) + np.arange(len(bits)) * UI
    skews, dwell = pad_figures(t, positive, negative, instants, bits, np.ones(len(bits), dtype=bool))
    return max(skews.values(), key=abs), dwell


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    post_off = deemphasis(folder / "driver_off.txt")
    post_max = deemphasis(folder / "driver_max.txt")
    print(f"deemph_off_db = {max(abs(x) for x in post_off):.3f}")
    print(f"deemph_max_db = {min(post_max):.3f}")
    skew, dwell = pads(folder / "driver_off.txt")
    print(f"pad_skew_ps = {skew:.2f}")
    print(f"zero_dwell_ps = {dwell:.2f}")


if __name__ == "__main__":
    main()
