#!/usr/bin/env python3
"""Quadrature of the clock input's segment phases, from the ser10 deck's waveforms."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.farend import load_waves  # noqa: E402
from model.piphase import crossings  # noqa: E402

SEGMENTS = (1, 2, 3)

# CQ, CIB and CQB each follow CI by this many quarters of a period.
QUARTERS = {"cq": 1, "cib": 2, "cqb": 3}

# Edges before this are dropped, while the clock input settles.
SETTLE_S = 2e-9


def quadrature_errors_ps(waves, settle=SETTLE_S):
    """Per segment, the largest distance in ps of a CQ, CIB or CQB rising edge from
    its place one, two or three quarters of a period after the CI rising edge before it."""
    time = waves["time"]
    vdd = float(np.max(waves["v(vddc)"]))
    errors = {}
    for segment in SEGMENTS:
        reference = crossings(time, waves[f"v(ci{segment})"], vdd / 2)
        reference = reference[reference > settle]
        if len(reference) < 3:
            raise ValueError(f"ci{segment} has fewer than three rising edges after {settle * 1e9:.1f} ns")
        period = float(np.median(np.diff(reference)))
        worst = 0.0
        for phase, quarters in QUARTERS.items():
            edges = crossings(time, waves[f"v({phase}{segment})"], vdd / 2)
            for start in reference[:-1]:
                after = edges[(edges > start) & (edges <= start + period)]
                if len(after) != 1:
                    raise ValueError(f"{phase}{segment} has {len(after)} rising edges in the period "
                                     f"after the ci{segment} edge at {start * 1e9:.3f} ns")
                worst = max(worst, abs(after[0] - start - quarters * period / 4) * 1e12)
        errors[segment] = worst
    return errors


def main():
    wave = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ser10_phases.txt"
    try:
        errors = quadrature_errors_ps(load_waves(wave))
    except (ValueError, KeyError) as error:
        print(f"ser10_post: {wave}: {error}", file=sys.stderr)
        return 1
    for segment, error in errors.items():
        print(f"quadrature_error_{segment}_ps = {error:.2f}")
    print(f"quadrature_error_ps = {max(errors.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
