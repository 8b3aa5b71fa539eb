#!/usr/bin/env python3
"""Lane bench with one segment's code stepped across a quadrant boundary and back under PRBS7."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import eye, piphase  # noqa: E402
from sim import blocks, farend, logicsim  # noqa: E402

CHECKED_BITS = 127
STEP_GAP = 4e-9


def crossing_path(code):
    """One-code steps from code to the first code past its nearest quadrant boundary."""
    below = code - code % piphase.QUADRANT_CODES
    above = below + piphase.QUADRANT_CODES
    if code - below < above - 1 - code:
        target = below - 1
    else:
        target = above
    step = 1 if target > code else -1
    return [value % piphase.CODES for value in range(code + step, target + step, step)]


def nearest_segment(codes):
    """Segment whose code lies fewest steps from a quadrant boundary, the lowest on a tie."""
    return min((len(crossing_path(code)), seg) for seg, code in enumerate(codes, start=1))[1]


def with_code(pins, seg, code):
    moved = dict(pins)
    moved.update({f"{name}_{seg}": level for name, level in piphase.code_levels(code).items()})
    return moved


def step_schedule(pins, seg, code, start, gap):
    """Pins stepped one code a gap apart across the boundary from start, then back."""
    path = crossing_path(code)
    route = path + path[-2::-1] + [code]
    return [(0.0, pins)] + [(start + index * gap, with_code(pins, seg, value))
                            for index, value in enumerate(route)], route


def main():
    header, netlist, folder, vdd, seed = lane.bench_settings()

    # training on the model at this corner, as the lane bench does
    curves, offsets, paths, first_edge = lane.front_part(folder, header, netlist, vdd)
    segments = [eye.segment_parameters(curve, offset) for curve, offset in zip(curves, offsets)]
    record = logicsim.lane_record(segments, folder / "logic", seed=seed, words=lane.word_count(CHECKED_BITS),
                                  bang_codes=lane.BANG_CODES)
    (folder / "logic_record.json").write_text(json.dumps(record))
    codes = lane.recorded_codes(record["main"]["pins"])

    # the steps start a few ns into the checked bits and end before the last
    window = dict(name="main", **lane.check_window(first_edge, CHECKED_BITS))
    seg = nearest_segment(codes)
    schedule, route = step_schedule(record["main"]["pins"], seg, codes[seg - 1],
                                    lane.first_bit_time(first_edge) + (lane.START_BITS + 10) * lane.UI, STEP_GAP)
    if schedule[-1][0] > window["t1"] - 10 * lane.UI:
        raise RuntimeError(f"the steps of segment {seg} do not fit in the checked bits")

    words = record["main"]["words"][:lane.word_count(CHECKED_BITS)]
    deck = lane.lane_deck(folder, "main", header, netlist, vdd, schedule,
                          lane.word_sources(words, first_edge, vdd), window["t1"] + 2 * lane.UI)
    blocks.run_decks([deck], jobs=1)

    sent = lane.sent_bits(words)
    meta = lane.analysis_meta(sent, window, vdd, codes, record["train"]["edges"])
    (folder / "main_meta.json").write_text(json.dumps(meta))
    part = farend.analyse_lane(farend.load_waves(folder / "main_waves.txt"), meta)
    mismatches = sum(lane.rtl_check_mismatches(decided, sent, folder / f"check_{k}")
                     for k, decided in enumerate(part["decided_by_electrode"], start=1))

    print(f"stepped_segment = {seg}")
    print("stepped_codes: " + " ".join(str(code) for code in [codes[seg - 1]] + route))
    for k in (1, 2, 3):
        print(f"code_{k} = {codes[k - 1]}")
        print(f"errors_{k} = {part['errors_by_electrode'][k - 1]}")
    print(f"bits = {int(min(part['bits_by_electrode']))}")
    print(f"errors = {part['errors'] + mismatches}")
    print(f"checker_mismatches = {mismatches}")


if __name__ == "__main__":
    main()
