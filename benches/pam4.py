#!/usr/bin/env python3
"""PAM4 bench: the lane bench's front part and training, then the lane in its optical PAM4 mode alone."""

import resource
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
for entry in (str(ROOT), str(BENCHES)):
    if entry not in sys.path:
        sys.path.insert(0, entry)

import lane  # noqa: E402
from model import eye  # noqa: E402
from sim import blocks  # noqa: E402


def main():
    header, netlist, folder, vdd, seed = lane.bench_settings()

    curves, offsets, paths, first_edge = lane.front_part(folder, header, netlist, vdd)
    front_cpu_s = blocks.cpu_s(resource.RUSAGE_CHILDREN)
    segments = [eye.segment_parameters(curve, offset) for curve, offset in zip(curves, offsets)]
    record, window, deck = lane.pam4_part(folder, header, netlist, vdd, segments, seed, first_edge)
    deck_cpu_s = blocks.run_decks([deck], jobs=1)
    figures = lane.pam4_figures(folder, record, window, vdd, curves, paths)

    for seg in (1, 2, 3):
        print(f"code_{seg} = {figures['codes'][seg - 1]}")
    lane.print_pam4(figures)
    lane.print_cpu(front_cpu_s, deck_cpu_s)


if __name__ == "__main__":
    main()
