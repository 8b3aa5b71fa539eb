#!/usr/bin/env python3
"""Quadrature of the clock input's segment phases, and serialiser B, from the ser10 deck's waveforms."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.piphase import crossings  # noqa: E402
from sim.farend import load_waves  # noqa: E402
from sim.pisweep import quadrature_errors_ps  # noqa: E402

# Two words are read after the load, as the deck reads serialiser A's.
CHECKED_BITS = 10
# A held-clock figure needs CKS edges of its own while pam4 is low.
HELD_CLOCKS = 2


def _column(waves, name):
    if name not in waves:
        raise KeyError(f"no column {name}")
    return waves[name]


def _low(time, level, instants):
    """True at each instant where a 0/1 level sampled on time is 0."""
    return ~level[np.clip(np.searchsorted(time, instants), 0, len(time) - 1)]


def serialiser_b(waves):
    """Sample errors of serialiser B while pam4 is high, and its clock edges while pam4 is low.

    The word is read from the db columns at the start. B is sampled at each
    CKSB rising edge from the one that loads the word (LD high), half a period
    after its latest clock-to-output delay, so each sample falls in the middle
    of its bit. An edge missing from the record counts as two errors.
    """
    time = _column(waves, "time")
    vmid = float(_column(waves, "v(vddc)")[0]) / 2
    word = [int(_column(waves, f"v(db{bit})")[0] > vmid) for bit in range(10)]
    pam4 = _column(waves, "v(pam4)") > vmid
    ld = _column(waves, "v(ld)")
    cks, cksb = _column(waves, "v(cks)"), _column(waves, "v(cksb)")
    se, so = _column(waves, "v(se_b)"), _column(waves, "v(so_b)")

    # held clock
    b_edges = np.concatenate([crossings(time, cksb, vmid), crossings(time, cksb, vmid, rising=False)])
    a_rises = crossings(time, cks, vmid)
    held = int(np.count_nonzero(_low(time, pam4, b_edges)))
    clocked = int(np.count_nonzero(_low(time, pam4, a_rises)))
    if clocked < HELD_CLOCKS:
        raise ValueError(f"only {clocked} CKS edges while pam4 is low, too few to judge the held clock")

    # words
    rises = crossings(time, cksb, vmid)
    rises = rises[~_low(time, pam4, rises)]
    loads = np.nonzero(np.interp(rises, time, ld) > vmid)[0]
    if len(loads) == 0:
        raise ValueError("no CKSB edge while LD is high")
    edges = rises[loads[0]:loads[0] + CHECKED_BITS]
    period = float(np.median(np.diff(rises))) if len(rises) > 1 else 0.0
    if not period > 0:
        raise ValueError("CKSB has too few edges for a period")
    outputs = np.sort(np.concatenate([crossings(time, values, vmid, rising)
                                      for values in (se, so) for rising in (True, False)]))
    latest = 0.0
    for edge in edges:
        after = outputs[(outputs > edge) & (outputs < edge + period)]
        if len(after):
            latest = max(latest, float(after[0] - edge))
    errors = 2 * (CHECKED_BITS - len(edges))
    for bit, edge in enumerate(edges):
        slot = bit % 5
        at = edge + latest + period / 2
        if at > time[-1]:
            errors += 2
            continue
        errors += int((np.interp(at, time, se) > vmid) != word[2 * slot])
        errors += int((np.interp(at, time, so) > vmid) != word[2 * slot + 1])
    return {"errors": errors, "held_edges": held, "held_cks_edges": clocked}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = folder / "ser10_phases.txt"
    try:
        errors = quadrature_errors_ps(load_waves(wave))
        wave = folder / "ser10b.txt"
        b = serialiser_b(load_waves(wave))
    except (ValueError, KeyError) as error:
        print(f"ser10_post: {wave}: {error}", file=sys.stderr)
        return 1
    for segment, error in errors.items():
        print(f"quadrature_error_{segment}_ps = {error:.2f}")
    print(f"quadrature_error_ps = {max(errors.values()):.2f}")
    print(f"ser10b_errors = {b['errors']}")
    print(f"ser10b_held_edges = {b['held_edges']}")
    print(f"ser10b_held_cks_edges = {b['held_cks_edges']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
