#!/usr/bin/env python3
"""Phase per code of the two interpolators of benches/pi_drive.sp, and the
instants at which their selects, ramps and mix nodes cross half supply."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import piphase  # noqa: E402
from sim import farend  # noqa: E402

PERIOD = 800e-12
START = 100e-12
EDGE = 50e-12
FIRST_CHANGE = START + 6 * PERIOD + 700e-12
HOLD = 4
CODES = range(9)

# (column, rising) of each traced node of core A, the crossing read per code
TRACES = [("ci{}", True), ("cq{}", True), ("xcorea.x_select", False), ("xcorea.y_select", False),
          ("xcorea.x", True), ("xcorea.y", True), ("xcorea.mix", False), ("ckpi{}", True)]
DRIVES = {"ckin": ("xpi1", "1"), "direct": ("xpi2", "2")}


def column(waves, name):
    for key, values in waves.items():
        flat = key.lower().replace("/", ".")
        if flat in (f"v({name})", f"v({name.replace('.xcorea.', '.xcorea_')})"):
            return values
    raise ValueError(f"no column for {name}")


def code_window(code):
    """Last whole period of a code's hold, after the CKI source edge at its start."""
    if code == 0:
        end = FIRST_CHANGE
    else:
        end = FIRST_CHANGE + code * HOLD * PERIOD
    begin = end - PERIOD - 700e-12
    return begin, begin + PERIOD


def main():
    wave = Path(os.environ.get("SIGNOFF_DIR", ".")) / "pi_drive.txt"
    try:
        waves = farend.load_waves(wave)
        time = waves["time"]
        vdd = float(np.max(column(waves, "ci")))
        table = {}
        for drive, (instance, suffix) in DRIVES.items():
            rows = []
            for code in CODES:
                begin, end = code_window(code)
                row = []
                for trace, rising in TRACES:
                    name = trace.format(suffix) if "{}" in trace else f"{instance}.{trace}"
                    if drive == "direct" and trace in ("ci{}", "cq{}"):
                        name = "dci" if trace == "ci{}" else "dcq"
                    values = column(waves, name)
                    edges = piphase.crossings(time, values, vdd / 2, rising=rising)
                    edges = edges[(edges >= begin) & (edges < end)]
                    if len(edges) != 1:
                        raise ValueError(f"{name} crosses {len(edges)} times in the last period of code {code}")
                    row.append((edges[0] - begin) * 1e12)
                rows.append(row)
            table[drive] = np.asarray(rows)
    except (ValueError, KeyError) as error:
        print(f"pi_drive_post: {wave}: {error}", file=sys.stderr)
        return 1

    names = [trace.replace("{}", "") for trace, _ in TRACES]
    for drive, rows in table.items():
        print(f"{drive}: crossings in ps after the CKI source edge, code by code")
        print("code " + " ".join(f"{name:>16}" for name in names))
        for code, row in zip(CODES, rows):
            print(f"{code:4d} " + " ".join(f"{value:16.1f}" for value in row))
        steps = np.diff(rows[:, -1])
        print(f"steps_{drive}_ps: " + " ".join(f"{step:.1f}" for step in steps))
        print(f"span8_{drive}_ps = {rows[-1, -1] - rows[0, -1]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
