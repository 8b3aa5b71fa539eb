#!/usr/bin/env python3
"""Writes the interpolator curve with the largest step from the model run with the
largest launch error, for the model case of tests/test_eye.py.

usage: worst_seed_curve.py OUT.json "WHAT RAN" RUN_FOLDER... (each a model bench run
with blocks.json and command.log, as signoff sim writes them)
"""

import json
import re
import sys
from pathlib import Path

import numpy as np

PERIOD_PS = 800.0
KEYS = ("rise_ps", "fall_ps", "pair_rise_ps", "pair_fall_ps", "ci_ps")


def launch_error(folder):
    found = re.findall(r"^launch_error_ui = ([0-9.eE+-]+)$", (folder / "command.log").read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{folder}: expected one launch_error_ui line, found {len(found)}")
    return float(found[0])


def largest_step(curve):
    """Largest rise from one code to the next, in ps, and the code it rises into."""
    rise = np.asarray(curve["pair_rise_ps"], dtype=float)
    steps = (np.roll(rise, -1) - rise + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
    index = int(np.argmax(steps))
    return float(steps[index]), (index + 1) % len(rise)


def main(out, what_ran, folders):
    folders = [Path(folder) for folder in folders]
    worst = max(folders, key=launch_error)
    curves = json.loads((worst / "blocks.json").read_text())["curves"]
    segment = max(range(len(curves)), key=lambda index: largest_step(curves[index])[0])
    step, code = largest_step(curves[segment])
    case = {"generated": f"by scripts/worst_seed_curve.py from {worst.name}, segment {segment + 1}, of {what_ran}",
            "launch_error_ui": launch_error(worst), "largest_step_ps": round(step, 3), "into_code": code,
            "curve": {key: curves[segment][key] for key in KEYS}}
    Path(out).write_text(json.dumps(case, indent=1) + "\n")
    print(f"{worst.name} segment {segment + 1}: step of {step:.2f} ps into code {code}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
