#!/usr/bin/env python3
"""Quadrature of the clock input's segment phases, from the ser10 deck's waveforms."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.farend import load_waves  # noqa: E402
from model.piphase import quadrature_errors_ps  # noqa: E402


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
