#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model built on them, and the RTL trained on it."""

import copy
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import eye, piphase  # noqa: E402
from sim import blocks, logicsim  # noqa: E402

STUCK_SEGMENT = 2
STUCK_LEVEL = 0

# segment 3 this many codes late and early, against its trained code
OFFSET_CODES = 2

# Two quadrant decks of a mismatch sample hold about 4.1 GB, what a model run
# has beside three lane benches (see benches/lane.py), and never more decks than cores.
BLOCK_JOBS = min(2, blocks.cores())


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def run_logic(kind, segments, folder):
    """One Icarus run in its own folder. A failed training comes back as a result, not an error."""
    try:
        if kind == "wake":
            return logicsim.wake(segments, folder)
        return logicsim.train(segments, folder)
    except logicsim.SimulationError as error:
        return {"error": str(error)}


def trained_cleanly(result):
    return result["done"] and not result["timeout"] and not any(result["fail"])


def stuck_flagged(result, clean, stuck_index):
    """1 when exactly the stuck segment failed and the others found the edges of a clean training."""
    expected = [index == stuck_index for index in range(3)]
    if result["timeout"] or result.get("busy") or result["fail"] != expected:
        return 0
    others = [index for index in range(3) if index != stuck_index]
    if any(result["edges"][index] is None for index in others):
        return 0
    if clean is not None and any(result["edges"][index] != clean["edges"][index] for index in others):
        return 0
    return 1


def wake_ns(logic_ns, curve, path, code):
    """Idle to error-free data at one segment, in ns.

    After en_k the interpolator settles, the first settled rising edge
    retimes a pair, and its even bit leaves on the next falling edge and is
    sampled half a UI after its crossing. The driver wakes at the same time,
    so the slower of the two counts.
    """
    rise_ps, fall_ps = eye.launch_phases_ps(curve, code)
    duty_ps = (fall_ps - rise_ps) % eye.PERIOD_PS
    even = max(path["delay_ps"]["even_rising"], path["delay_ps"]["even_falling"])
    data_ps = curve["wake_ps"] + duty_ps + even + eye.UI_PS / 2
    return logic_ns + max(data_ps, path["driver_wake_ps"]) / 1000


def print_optical(curves, paths, codes):
    """Optical eyes on the trained codes and with segment 3 two codes either side, NRZ, then PAM4."""
    for suffix, offset in (("", 0), ("_late", OFFSET_CODES), ("_early", -OFFSET_CODES)):
        moved = codes[:2] + [(codes[2] + offset) % piphase.CODES]
        optical = eye.optical_eye(curves, paths, moved)
        print_figure(f"optical_eye{suffix}_v", optical["eye_v"])
        print_figure(f"optical_width{suffix}_ps", optical["width_ps"])
    pam4 = eye.pam4_eye(curves, paths, codes)
    print_figure("pam4_eye_v", pam4["eye_v"])
    for index, height in enumerate(pam4["eyes_v"], start=1):
        print_figure(f"pam4_eye_{index}_v", height)
    for level, mean in enumerate(pam4["means_v"]):
        print_figure(f"pam4_level_{level}_v", mean)
    print_figure("pam4_rlm", pam4["rlm"])
    print_figure("pam4_symbol_errors", pam4["symbol_errors"])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        kelvin = 273.15 + float(os.environ["SIGNOFF_TEMP"])
        vdd = blocks.vdd_from_environment()
    except (KeyError, ValueError) as error:
        print(f"model: missing or bad setting {error}", file=sys.stderr)
        return 2
    for path in (header, netlist):
        if not Path(path).is_file():
            print(f"model: no file {path}", file=sys.stderr)
            return 2

    # block simulations
    print(f"source: model, on block simulations of {netlist} at corner {os.environ.get('SIGNOFF_CORNER', '')}")
    front = blocks.simulate(folder / "blocks", header, netlist, vdd, BLOCK_JOBS)
    (folder / "blocks.json").write_text(json.dumps(front, indent=1))
    curves, offsets, paths = front["curves"], front["offsets_ps"], front["paths"]

    # training in Icarus against the model, clean and with one flop stuck
    segments = [eye.segment_parameters(curve, offset) for curve, offset in zip(curves, offsets)]
    stuck = copy.deepcopy(segments)
    stuck[STUCK_SEGMENT - 1]["stuck"] = STUCK_LEVEL
    clean = run_logic("train", segments, folder / "train")
    stuck_run = run_logic("train", stuck, folder / "stuck")
    woken = run_logic("wake", segments, folder / "wake")
    for name, result in (("train", clean), ("stuck", stuck_run)):
        if "error" in result:
            raise RuntimeError(f"{name} run failed: {result['error']}")
    (folder / "training.json").write_text(json.dumps({"clean": clean, "stuck": stuck_run, "wake": woken}))

    # figures that need a clean training
    if trained_cleanly(clean):
        if "error" in woken:
            raise RuntimeError(f"wake run failed: {woken['error']}")
        codes = clean["codes"]
        print_figure("train_us", clean["train_us"])
        launches = [eye.launch_times_ps(curve, path, code) for curve, path, code in zip(curves, paths, codes)]
        worst, where = eye.launch_error_ui(launches)
        print_figure("launch_error_ui", worst)
        print(f"launch_error_worst: segment {where[0]}, {where[1].replace('_', ' ')}")
        if woken["codes"] != codes:
            raise RuntimeError(f"wake run trained {woken['codes']}, not {codes}")
        if woken["codes_held"]:
            wakes = [wake_ns(logic, curve, path, code)
                     for logic, curve, path, code in zip(woken["latency_ns"], curves, paths, codes)]
            print_figure("wake_us", max(wakes) / 1000)
        else:
            print("the codes moved through idle, so wake_us is left out", file=sys.stderr)
        print_figure("wake_logic_ns", max(woken["latency_ns"]))
    else:
        codes = None
        print(f"training did not end cleanly: done {clean['done']}, timeout {clean['timeout']}, "
              f"fail {clean['fail']}", file=sys.stderr)
    print_figure("stuck_flagged", stuck_flagged(stuck_run, clean if trained_cleanly(clean) else None,
                                                STUCK_SEGMENT - 1))

    # informative
    for k, (curve, segment, path) in enumerate(zip(curves, segments, paths), start=1):
        if codes is not None:
            print_figure(f"code_{k}", codes[k - 1])
        if clean["edges"][k - 1] is not None:
            print_figure(f"edge_{k}", clean["edges"][k - 1])
        predicted = eye.expected_edge(segment)
        if predicted is not None:
            print_figure(f"model_edge_{k}", predicted)
        print_figure(f"offset_{k}_ps", offsets[k - 1])
        print_figure(f"ci_{k}_ps", curve["ci_ps"])
        print_figure(f"ci_rise_{k}_ps", curve["ci_rise_ps"])
        print_figure(f"ci_fall_{k}_ps", curve["ci_fall_ps"])
        print_figure(f"flop_disagree_{k}", eye.flop_disagreements(segment, curve["bang"]))
        for name in eye.CLASSES:
            print_figure(f"path_{name}_{k}_ps", path["delay_ps"][name])
        print_figure(f"fit_error_{k}_mv", 1e3 * path["fit_error_v"])
        print_figure(f"pi_wake_{k}_ps", curve["wake_ps"])
        print_figure(f"driver_wake_{k}_ps", path["driver_wake_ps"])
        if codes is not None:
            code = codes[k - 1]
            print_figure(f"eye_height_{k}_v", eye.electrode_eye(curve, path, code))
            print_figure(f"odd_even_skew_{k}_ps", eye.odd_even_skew_ps(curve, path, code))
            print_figure(f"ber_estimate_log10_{k}", eye.electrode_ber_log10(curve, path, code, kelvin))
            print_figure(f"ber_noise_{k}_uv", 1e6 * eye.noise_rms_v(path, kelvin))
    if codes is not None:
        print_optical(curves, paths, codes)
    print_figure("ber_jitter_ps", eye.JITTER_RMS_PS)
    print_figure("flop_jitter_ps", segments[0]["jitter_ps"])

    for name, seconds in front["cpu_s"].items():
        print_figure(f"cpu_{name}_s", seconds)
    print_figure("cpu_s", blocks.cpu_s())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
