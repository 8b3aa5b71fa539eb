#!/usr/bin/env python3
"""Lane bench: PRBS7 through the whole transistor lane, pads and channel at one corner."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import farend, piphase, prbs  # noqa: E402

UI = 400e-12
PERIOD = 2 * UI
WORD_PERIOD = 5 * PERIOD
OPTICAL_DELAY = 100e-12
EDGE = 50e-12

# Phase of the middle segment's CKPI rising edge after CKI: the middle of the
# retiming window common to ss and ff, from t_ser(ss) + setup(ss) = 366 ps to
# 800 ps + t_ser_min(ff) - hold(ff) = 1000 ps (ser10 and retime benches).
CENTRE_PS = 680.0

START_BITS = 40
CHECKED_BITS = 127
GUARD_BITS = 6
POST_SLICES = 6
CLOCK_DELAY = 0.5e-9
RESET_RELEASE = 2e-9

# Bang-bang check before the data: every segment sits BANG_CODES below its edge
# code, then BANG_CODES above it, and its transistor flop must read 0, then 1.
# Three codes (75 ps) clear the flop's own offset of 26 to 44 ps with margin.
BANG_CODES = 3
BANG_LOW_UNTIL = 8e-9
BANG_HIGH_UNTIL = 14e-9
BANG_READ_BEFORE = 0.4e-9

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def run_ngspice(*decks):
    """Runs the decks side by side, one single-threaded ngspice each, in the decks' folder."""
    running = []
    for deck in decks:
        (deck.parent / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        log = deck.with_suffix(".log")
        handle = open(log, "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=handle, stderr=subprocess.STDOUT)
        running.append((deck, log, handle, process))
    failed = []
    for deck, log, handle, process in running:
        code = process.wait()
        handle.close()
        text = log.read_text(errors="replace").lower()
        if code != 0 or "fatal" in text or "simulation interrupted" in text:
            failed.append(f"ngspice failed on {deck}, see {log}")
    if failed:
        raise RuntimeError("; ".join(failed))


def deck_head(title, header, netlist):
    return [title,
            f".include {header}",
            f".include {netlist}",
            f".include {ROOT / 'spice/segment.sp'}",
            f".include {ROOT / 'spice/lane.sp'}",
            f".include {ROOT / 'benches/channel.sp'}",
            f".include {KIT_CELLS}",
            ""]


def clock_sources(vdd, delay):
    lines = ["* clocks, through 50 ohm"]
    for name, phase in (("cki", 0), ("ckq", 1), ("ckib", 2), ("ckqb", 3)):
        start = delay + phase * PERIOD / 4
        lines.append(f"V{name} {name}_src 0 PULSE(0 {vdd} {start:.4e} {EDGE:.1e} {EDGE:.1e} "
                     f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
        lines.append(f"R{name} {name}_src {name} 50")
    return lines


def pwl(name, node, points):
    text = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
    return f"V{name} {node} 0 PWL({text})"


def step_points(times_levels, initial, vdd, edge=100e-12):
    """PWL corners for a level sequence that changes at the given times."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in times_levels:
        if new != level:
            points += [(time, level * vdd), (time + edge, new * vdd)]
            level = new
    return points


def logic_side(vdd):
    """Kit clock buffers standing for the logic's clock tree, and ten kit flops on d."""
    lines = ["* logic side: kit clock tree and word flops",
             f"Vlogic vdl 0 {vdd}",
             "Xtree1 ckw 0 0 vdl vdl ckt1 sky130_fd_sc_hd__clkbuf_2",
             "Xtree2 ckt1 0 0 vdl vdl ckt2 sky130_fd_sc_hd__clkbuf_4",
             "Xtree3 ckt2 0 0 vdl vdl ckl sky130_fd_sc_hd__clkbuf_8",
             "Cwckl ckl 0 30f"]
    for bit in range(10):
        lines.append(f"Xword{bit} ckl dsrc{bit} 0 0 vdl vdl d{bit} sky130_fd_sc_hd__dfxtp_1")
    return lines


def lane_instance(schedule, post_level, vdd):
    """The lane and its controls: codes follow the schedule, the post tap is 0 or 1 throughout."""
    pins = ["cki ckq ckib ckqb iref rst_div",
            " ".join(f"d{bit}" for bit in range(10)) + " ckw"]
    sources = []
    names = piphase.CONTROL_PINS
    for seg in (1, 2, 3):
        for name in names:
            steps = [(time, piphase.code_levels(codes[seg - 1])[name]) for time, codes in schedule[1:]]
            initial = piphase.code_levels(schedule[0][1][seg - 1])[name]
            sources.append(pwl(f"{name}_{seg}", f"{name}_{seg}", step_points(steps, initial, vdd)))
        for i in range(6):
            on = post_level if i < POST_SLICES else 0
            sources.append(f"Vpost{i}_{seg} post{i}_{seg} 0 {vdd * on}")
        sources.append(f"Ven_{seg} en_{seg} 0 {vdd}")
        controls = names + [f"post{i}" for i in range(6)] + ["en"]
        pins.append(" ".join(f"{name}_{seg}" for name in controls))
    pins.append("bb_1 bb_2 bb_3 padp_1 padn_1 padp_2 padn_2 padp_3 padn_3 vddc vdda 0")
    lines = ["* lane", "Xlane " + pins[0]] + ["+ " + p for p in pins[1:]] + ["+ lane", ""]
    return lines + ["* controls"] + sources


def pi_sweep_deck(header, netlist, folder):
    """The pi bench deck at this corner, for the phase of every code."""
    body = (ROOT / "benches/pi.sp").read_text().splitlines()
    deck = folder / "pi_sweep.sp"
    deck.write_text("\n".join(["* interpolator sweep for the lane",
                               f".include {header}", f".include {netlist}"] + body[1:]) + "\n")
    return deck


def find_codes(folder):
    """Phase against code from the sweep; the codes for launches 100 and 200 ps apart, and the edge code."""
    phases = piphase.phases_from_wave(folder / "pi_sweep.txt")
    return phases, launch_codes(phases), nearest_code(phases, 0.0)


def launch_codes(phases):
    """Codes of segments 1 to 3 for launches 100 ps apart around CENTRE_PS.

    Segment 1 goes nearest its target, and segments 2 and 3 nearest 100 and
    200 ps after the phase that segment 1 really got, so that the launch error
    relative to segment 1 is at most half a local step.
    """
    first = nearest_code(phases, CENTRE_PS - OPTICAL_DELAY * 1e12)
    return [first] + [nearest_code(phases, phases[first] + seg * OPTICAL_DELAY * 1e12)
                      for seg in (1, 2)]


def nearest_code(phases, target_ps):
    """Code whose phase is nearest the target, measured round the 800 ps circle."""
    error = (np.asarray(phases) - target_ps + 400.0) % 800.0 - 400.0
    return int(np.argmin(np.abs(error)))


def word_clock_deck(header, netlist, folder, vdd):
    """A short run of ckin and div5 with the kit clock tree and word flops."""
    lines = deck_head("* word clock timing", header, netlist)
    lines += clock_sources(vdd, CLOCK_DELAY)
    lines += ["* divider", pwl("rst", "rst_div", step_points([(RESET_RELEASE, 0)], 1, vdd)),
              f"Vvddc vddc 0 {vdd}",
              "Xckin cki ckq ckib ckqb ckd cks ci_1 cq_1 cib_1 cqb_1 ci_2 cq_2 cib_2 cqb_2",
              "+ ci_3 cq_3 cib_3 cqb_3 vddc 0 ckin",
              "Xdiv5 ckd rst_div ckw ld vddc 0 div5",
              "Cwckw ckw 0 20f", "Cwld ld 0 200f"]
    for node in ("cks", "ci_1", "cq_1", "cib_1", "cqb_1", "ci_2", "cq_2", "cib_2", "cqb_2",
                 "ci_3", "cq_3", "cib_3", "cqb_3"):
        lines.append(f"Cl{node} {node} 0 60f")
    lines += logic_side(vdd)
    lines += ["Vd dsrc 0 0"] + [f"Rd{bit} dsrc dsrc{bit} 1k" for bit in range(10)]
    lines += [".tran 10p 16n", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata ckw_timing.txt v(ckl) v(ckw) v(ld) v(ckd)", ".endc", ".end"]
    deck = folder / "ckw_timing.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def word_clock_edge(folder, vdd):
    """First rising edge of the word clock at the flops after reset."""
    waves = farend.load_waves(folder / "ckw_timing.txt")
    time, ckl = waves["time"], waves["v(ckl)"]
    high = ckl > vdd / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    edges = [float(np.interp(vdd / 2, ckl[i:i + 2], time[i:i + 2])) for i in rising]
    edges = [t for t in edges if t > RESET_RELEASE]
    if len(edges) < 3:
        raise RuntimeError("the word clock did not start after reset")
    spacing = np.diff(edges)
    if np.max(np.abs(spacing - WORD_PERIOD)) > 50e-12:
        raise RuntimeError(f"word clock period is not 4 ns: {spacing}")
    return edges[0]


def lane_deck(folder, name, header, netlist, vdd, schedule, post_level, data_sources, stop):
    saved = ("v(elp_1) v(eln_1) v(elp_2) v(eln_2) v(elp_3) v(eln_3) i(vvddc) i(vvdda)"
             " v(bb_1) v(bb_2) v(bb_3)")
    lines = deck_head(f"* lane at one corner, {name} part", header, netlist)
    lines += ["* supplies", f"Vvddc vddc 0 {vdd}", f"Vvdda vdda 0 {vdd}", ""]
    lines += clock_sources(vdd, CLOCK_DELAY)
    lines += ["* reference current and divider reset", "Iref 0 iref 50u",
              pwl("rst", "rst_div", step_points([(RESET_RELEASE, 0)], 1, vdd)), ""]
    lines += logic_side(vdd) + data_sources + [""]
    lines += lane_instance(schedule, post_level, vdd) + [""]
    lines += ["* channels"] + [f"Xch{k} padp_{k} padn_{k} elp_{k} eln_{k} channel" for k in (1, 2, 3)]
    lines += ["", f".save {saved}", f".tran 10p {stop + 2 * UI:.6e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {name}_waves.txt {saved}", ".endc", ".end"]
    deck = folder / f"lane_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder.mkdir(parents=True, exist_ok=True)

    run_ngspice(pi_sweep_deck(header, netlist, folder), word_clock_deck(header, netlist, folder, vdd))
    phases, codes, edge = find_codes(folder)
    first_edge = word_clock_edge(folder, vdd)

    # Word 0 waits on the flops' inputs for the first word clock edge; each later
    # word changes half a word period after the edge before its own.
    words = -(-(START_BITS + CHECKED_BITS + 2 * GUARD_BITS + 20) // 10)
    bits = prbs.prbs7(10 * words)
    data_sources = ["* word data"]
    for bit in range(10):
        levels = [(first_edge + (w - 0.5) * WORD_PERIOD, bits[10 * w + bit]) for w in range(1, words)]
        data_sources.append(pwl(f"dsrc{bit}", f"dsrc{bit}", step_points(levels, bits[bit], vdd)))

    # The main tap alone and the largest post setting run as two decks side by
    # side, each with its own start. The first bit leaves the pads about 4.5 ns
    # after the first word clock edge; the sampler finds the exact latency, so
    # the window only needs a few UI of guard.
    first_bit = first_edge + 4.5e-9
    stop = first_bit + (START_BITS + CHECKED_BITS + GUARD_BITS) * UI
    window = {"t0": first_bit - 2e-9, "t1": stop}

    low = [(edge - BANG_CODES) % 32] * 3
    high = [(edge + BANG_CODES) % 32] * 3
    schedule = [(0.0, low), (BANG_LOW_UNTIL, high), (BANG_HIGH_UNTIL, codes)]
    bang_checks = []
    for seg in (1, 2, 3):
        bang_checks.append({"column": f"v(bb_{seg})", "time": BANG_LOW_UNTIL - BANG_READ_BEFORE, "level": 0})
        bang_checks.append({"column": f"v(bb_{seg})", "time": BANG_HIGH_UNTIL - BANG_READ_BEFORE, "level": 1})

    decks = [lane_deck(folder, name, header, netlist, vdd, schedule, level, data_sources, stop)
             for name, level in (("main", 0), ("post", 1))]
    run_ngspice(*decks)

    figures = {}
    bang_errors = 0
    bits_by_electrode = np.zeros(3, dtype=int)
    errors = 0
    for name in ("main", "post"):
        meta = {"ui": UI, "optical_delay": OPTICAL_DELAY, "sent": [int(b) for b in bits],
                "electrodes": [["v(elp_1)", "v(eln_1)"], ["v(elp_2)", "v(eln_2)"],
                               ["v(elp_3)", "v(eln_3)"]],
                "parts": [dict(name=name, **window)],
                "supplies": [{"current": "i(vvddc)", "volts": vdd},
                             {"current": "i(vvdda)", "volts": vdd}],
                "start_bits": START_BITS, "codes": codes, "edge_code": edge,
                "bang_checks": bang_checks, "phases_ps": [float(p) for p in phases],
                "corner": os.environ.get("SIGNOFF_CORNER", "")}
        (folder / f"{name}_meta.json").write_text(json.dumps(meta))
        waves = farend.load_waves(folder / f"{name}_waves.txt")
        part = farend.analyse_lane(waves, meta)
        bang_errors += farend.level_mismatches(waves, bang_checks, vdd / 2)
        bits_by_electrode += part["bits_by_electrode"]
        errors += part["errors"]
        figures.update({key: value for key, value in part.items()
                        if key not in ("bits", "bits_by_electrode", "errors", "errors_by_electrode")})

    for seg, code in enumerate(codes, start=1):
        print(f"code_{seg} = {code}")
    print(f"edge_code = {edge}")
    print(f"bits = {int(bits_by_electrode.min())}")
    print(f"errors = {errors + bang_errors}")
    print(f"bang_bang_errors = {bang_errors}")
    for name in ("swing_vppd", "launch_error_ui", "power_mw"):
        print(f"{name} = {figures[name]:.4g}")
    for seg, height in enumerate(figures["eye_height_v"], start=1):
        print(f"eye_height_{seg}_v = {height:.4g}")
    for seg, skew in enumerate(figures["odd_even_skew_s"], start=1):
        print(f"odd_even_skew_{seg}_ps = {skew * 1e12:.1f}")


if __name__ == "__main__":
    main()
