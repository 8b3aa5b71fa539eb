#!/usr/bin/env python3
"""Flow bench: tx_logic through the kit's stock OpenROAD flow, with its slack at the slow and fast corners."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim.blocks import cpu_s  # noqa: E402

CORNERS = ("slow", "fast")
ROUTE_LOG = "logs/sky130hd/tx_logic/base/5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"

FIGURE_LINE = re.compile(r"^(corner|setup_slack_ns|hold_slack_ns) = (\S+)$")


def read_slacks(text, corner):
    """Setup and hold slack in ns from one corner's timing log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice in the {corner} timing log")
        found[name] = value
    missing = [name for name in ("corner", "setup_slack_ns", "hold_slack_ns") if name not in found]
    if missing:
        raise ValueError(f"the {corner} timing log has no {', '.join(missing)}")
    if found["corner"] != corner:
        raise ValueError(f"the {corner} timing log is of corner {found['corner']}")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slacks[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{name} in the {corner} timing log reads {found[name]!r}") from None
        if slacks[name] != slacks[name] or abs(slacks[name]) > 1e3:
            raise ValueError(f"{name} in the {corner} timing log reads {found[name]!r}")
    return slacks


def read_route_violations(text):
    """Violations left by the detailed router, from its metrics."""
    metrics = json.loads(text)
    if ROUTE_KEY not in metrics:
        raise ValueError(f"the route metrics have no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{ROUTE_KEY} reads {value!r}")
    return value


def figures(work):
    """The bench's figures from a finished flow folder."""
    values = {}
    for corner in CORNERS:
        slacks = read_slacks((work / f"timing_{corner}.log").read_text(), corner)
        for name, value in slacks.items():
            values[name.replace("_slack_ns", f"_slack_{corner}_ns")] = value
    values["route_violations"] = read_route_violations((work / ROUTE_LOG).read_text())
    return values


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], check=True)
    for name, value in figures(work).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_s():.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (subprocess.CalledProcessError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
