#!/usr/bin/env python3
"""PAM4 bench: PRBS7 symbols through the whole transistor lane in its optical PAM4 mode, at one corner."""

import json
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
for entry in (str(ROOT), str(BENCHES)):
    if entry not in sys.path:
        sys.path.insert(0, entry)

import lane  # noqa: E402
from model import eye  # noqa: E402
from sim import blocks, farend, logicsim  # noqa: E402

UI = lane.UI
CHECKED_SYMBOLS = 127
BIT_RATE = 2 / UI


def symbol_bits(words, words_b):
    """Data bits of the sent symbols, MSB then LSB, from the words of serialisers A and B.

    A carries the MSB and B the MSB xor LSB, so LSB = A xor B.
    """
    stream_a = np.asarray(lane.sent_bits(words))
    stream_b = np.asarray(lane.sent_bits(words_b))
    if stream_a.shape != stream_b.shape:
        raise ValueError("serialisers A and B need the same count of words")
    return np.stack((stream_a, stream_a ^ stream_b), axis=1).ravel().tolist()


def main():
    header, netlist, folder, vdd, seed = lane.bench_settings()

    # front part and training, as in the NRZ lane
    curves, offsets, paths, first_edge = lane.front_part(folder, header, netlist, vdd)
    front_cpu_s = blocks.cpu_s(resource.RUSAGE_CHILDREN)
    segments = [eye.segment_parameters(curve, offset) for curve, offset in zip(curves, offsets)]
    words = lane.word_count(CHECKED_SYMBOLS)
    record = logicsim.pam4_record(segments, folder / "logic", seed=seed, words=words)
    (folder / "logic_record.json").write_text(json.dumps(record))
    part = record["pam4"]
    codes = lane.recorded_codes(part["pins"])

    # the lane in PAM4 mode
    window = lane.check_window(first_edge, CHECKED_SYMBOLS)
    deck = lane.lane_deck(folder, "pam4", header, netlist, vdd, [(0.0, part["pins"])],
                          lane.word_sources(part["words"], first_edge, vdd), window["t1"] + 2 * UI,
                          pam4=1, data_b=lane.word_sources(part["words_b"], first_edge, vdd, bus="db"))
    deck_cpu_s = blocks.run_decks([deck], jobs=1)

    # far end, from the light
    sent = symbol_bits(part["words"], part["words_b"])
    meta = lane.analysis_meta(sent, dict(name="main", **window), vdd, codes, record["train"]["edges"])
    (folder / "pam4_meta.json").write_text(json.dumps(meta))
    waves = farend.load_waves(folder / "pam4_waves.txt")
    found = farend.analyse_pam4(waves, meta)
    mismatches = lane.rtl_check_mismatches(found["decided"], sent, folder / "check_pam4",
                                           check=logicsim.check_bits_pam4)
    power_mw = farend.mean_power_mw(waves, meta["supplies"], [(window["t0"], window["t1"])])
    by_group, by_rail = farend.group_power_mw(waves, meta["supplies"], [(window["t0"], window["t1"])],
                                              meta["rails"])

    # the model on the same codes
    model = eye.pam4_eye(curves, paths, codes)
    eye_error_pct = lane.agreement_pct(model["eye_v"], found["pam4_eye_v"])

    for seg in (1, 2, 3):
        print(f"code_{seg} = {codes[seg - 1]}")
    print(f"pam4_symbols = {found['symbols']}")
    print(f"pam4_bits = {found['bits']}")
    print(f"pam4_symbol_errors = {found['symbol_errors']}")
    print(f"pam4_errors = {found['bit_errors'] + mismatches}")
    print(f"checker_mismatches = {mismatches}")
    for k, height in enumerate(found["pam4_eyes_v"], start=1):
        print(f"pam4_eye_{k}_v = {height:.4g}")
    print(f"pam4_eye_v = {found['pam4_eye_v']:.4g}")
    for level, mean in enumerate(found["level_means_v"]):
        print(f"pam4_level_{level}_v = {mean:.4g}")
    print(f"pam4_rlm = {found['pam4_rlm']:.4f}")
    print(f"model_pam4_eye_v = {model['eye_v']:.4g}")
    print(f"model_pam4_rlm = {model['rlm']:.4f}")
    print(f"pam4_eye_error_pct = {eye_error_pct:.2f}")
    print(f"pam4_power_mw = {power_mw:.4g}")
    for group, power in by_group.items():
        print(f"pam4_power_{group}_mw = {power:.4g}")
    for rail, power in by_rail.items():
        print(f"pam4_power_{rail}_mw = {power:.4g}")
    print(f"pam4_energy_pj = {power_mw * 1e-3 / BIT_RATE * 1e12:.4g}")

    lane.print_cpu(front_cpu_s, deck_cpu_s)


if __name__ == "__main__":
    main()
