#!/usr/bin/env python3
"""Lane bench: PRBS7 through the whole transistor lane, pads and channel at one corner."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bangbang, eye, piphase  # noqa: E402
from sim import blocks, farend, logicsim  # noqa: E402

UI = 400e-12
PERIOD = 2 * UI
WORD_PERIOD = 5 * PERIOD
OPTICAL_DELAY = 100e-12

# The data decks start on the trained codes, so only the serialiser's contents
# from before reset come out ahead of bit 0; eight bits clear them with margin.
START_BITS = 8
CHECKED_BITS = 127
GUARD_BITS = 6

# The post-tap part only sets the power row, and 40 bits of PRBS7 hold its
# mean transition density, so it stops well before the main part. Only its
# mean power and its bit decisions are read, so its deck may take steps of up
# to 40 ps instead of 10 ps. That took 12% off its transient iterations at tt
# and moved its power by at most 0.09 mW (0.06%) at tt, ss and ff, with the
# same bits and no error.
POST_CHECKED_BITS = 40
POST_MAX_STEP = 40e-12
CLOCK_DELAY = 0.5e-9
RESET_RELEASE = 2e-9
CONTROL_EDGE = 100e-12

# Bang-bang check, in a short deck of its own: every segment sits BANG_CODES
# below its trained edge code, then BANG_CODES above it, and its transistor
# flop must read 0, then 1. Three codes (75 ps) clear the flop's own offset of
# 26 to 44 ps with margin. The flops read the lower codes from 1.4, 2.3 and
# 3.2 ns into the deck at ff, tt and ss, and the upper codes 0.8 to 1.8 ns after
# the step, so each read comes at least 2.3 ns after its flop has settled.
BANG_CODES = 3
BANG_LOW_UNTIL = 6e-9
BANG_HIGH_UNTIL = 10.5e-9
BANG_READ_BEFORE = 0.4e-9

# PAM4 deck: 127 symbols at 2.5 GBd after the same start bits
PAM4_CHECKED_SYMBOLS = 127
PAM4_BIT_RATE = 2 / UI

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The logic side takes four of the library's 437 cells. ngspice spends about
# 13 s of each lane deck's set-up on the other definitions, so every deck
# includes a copy of these four alone.
KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_8",
             "sky130_fd_sc_hd__dfxtp_1"]


CONTROL_PINS = piphase.CONTROL_PINS + [f"post{i}" for i in range(6)] + ["en"]

# supply pins of the lane, by block group and rail
SUPPLIES = [("ckin", "vddc", "vddc_ckin"),
            ("serialiser", "vddc", "vddc_serialiser"),
            ("interpolators", "vddc", "vddc_interpolators"),
            ("retime", "vddc", "vddc_retime"),
            ("predrivers", "vddc", "vddc_predrivers"),
            ("outputs", "vdda", "vdda")]
RAILS = {rail: [group for group, on, _ in SUPPLIES if on == rail] for rail in ("vddc", "vdda")}

# Memory and cores set the deck counts. A lane deck holds 3.5 GB, and the
# front part's decks of one instance 0.76 GB each, so a lane bench holds at
# most 7 GB. No more decks run at once than there are cores.
FRONT_JOBS = min(3, blocks.cores())
LANE_JOBS = min(2, blocks.cores())


def library_cells(text, names):
    """The .subckt definitions of names from a SPICE library, in the library's order."""
    wanted = {name.lower() for name in names}
    found, kept, inside = set(), [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if inside:
                raise ValueError(f"{words[1] if len(words) > 1 else '.subckt'} starts inside another subckt")
            inside = len(words) > 1 and words[1].lower() in wanted
            if inside:
                found.add(words[1].lower())
        if inside:
            kept.append(line)
            if words and words[0].lower() == ".ends":
                inside = False
    missing = sorted(wanted - found)
    if missing:
        raise ValueError(f"the library has no {', '.join(missing)}")
    if inside:
        raise ValueError("the library ends inside a subckt")
    return "\n".join(kept) + "\n"


def kit_cells(folder, library=KIT_LIBRARY):
    """Copy of the kit cells that the logic side uses, in the deck folder."""
    path = Path(folder) / "kit_cells.spice"
    try:
        text = Path(library).read_text(errors="replace")
    except OSError as error:
        raise RuntimeError(f"cannot read the kit's cell library: {error}") from error

    # replaced whole, because a deck written later may share the folder with one that runs
    spare = path.with_name(f"kit_cells.{os.getpid()}.spice")
    spare.write_text(f"* {', '.join(KIT_CELLS)} from {library}\n" + library_cells(text, KIT_CELLS))
    os.replace(spare, path)
    return path


def deck_head(title, header, netlist, folder):
    return [title,
            f".include {header}",
            f".include {netlist}",
            f".include {ROOT / 'spice/segment.sp'}",
            f".include {ROOT / 'spice/lane.sp'}",
            f".include {ROOT / 'benches/channel.sp'}",
            f".include {kit_cells(folder)}",
            blocks.SOLVER,
            ""]


# word flop inputs of each serialiser's word
WORD_SOURCES = {"d": "dsrc", "db": "dsrcb"}


def logic_side(vdd):
    """Kit clock buffers standing for the logic's clock tree, and ten kit flops on each of d and db."""
    lines = ["* logic side: kit clock tree and word flops",
             f"Vlogic vdl 0 {vdd}",
             "Xtree1 ckw 0 0 vdl vdl ckt1 sky130_fd_sc_hd__clkbuf_2",
             "Xtree2 ckt1 0 0 vdl vdl ckt2 sky130_fd_sc_hd__clkbuf_4",
             "Xtree3 ckt2 0 0 vdl vdl ckl sky130_fd_sc_hd__clkbuf_8",
             "Cwckl ckl 0 30f"]
    for bit in range(10):
        lines.append(f"Xword{bit} ckl dsrc{bit} 0 0 vdl vdl d{bit} sky130_fd_sc_hd__dfxtp_1")
    for bit in range(10):
        lines.append(f"Xwordb{bit} ckl dsrcb{bit} 0 0 vdl vdl db{bit} sky130_fd_sc_hd__dfxtp_1")
    return lines


def lane_instance(schedule, vdd, pam4=0):
    """The lane and its control pins, each pin taking the recorded levels in turn.

    schedule is a list of (time, pins) with pins as the logic drove them
    (piq0_1, pit3_2, post5_3, en_1 and so on, each 0 or 1). pam4 is the
    static mode pin, 0 or 1.
    """
    if pam4 not in (0, 1):
        raise ValueError(f"pam4 must be 0 or 1, not {pam4!r}")
    pins = ["cki ckq ckib ckqb iref rst_div pam4",
            " ".join(f"d{bit}" for bit in range(10)) + " ckw",
            " ".join(f"db{bit}" for bit in range(10))]
    sources = []
    for seg in (1, 2, 3):
        names = [f"{name}_{seg}" for name in CONTROL_PINS]
        for name in names:
            levels = [(time, record[name]) for time, record in schedule]
            sources.append(blocks.levels_pwl(name, name, levels, vdd, edge=CONTROL_EDGE))
        pins.append(" ".join(names))
    pins.append("bb_1 bb_2 bb_3 padp_1 padn_1 padp_2 padn_2 padp_3 padn_3")
    pins.append(" ".join(pin for _, _, pin in SUPPLIES) + " 0")
    lines = ["* lane", "Xlane " + pins[0]] + ["+ " + p for p in pins[1:]] + ["+ lane", ""]
    lines += ["* mode", f"Vpam4 pam4 0 {pam4 * vdd:.4g}", ""]
    return lines + ["* control pins, as the logic drove them"] + sources


def word_sources(words, first_edge, vdd, bus="d"):
    """Data of the ten word flops of a bus (d, or db for serialiser B): word 0
    waits for the first word clock edge, and each later word changes half a
    word period after the edge before its own."""
    source = WORD_SOURCES[bus]
    lines = ["* gearbox words" if bus == "d" else "* gearbox words of serialiser B"]
    for bit in range(10):
        levels = [(first_edge + (w - 0.5) * WORD_PERIOD, (words[w] >> bit) & 1)
                  for w in range(1, len(words))]
        lines.append(blocks.levels_pwl(f"{source}{bit}", f"{source}{bit}", [(0.0, (words[0] >> bit) & 1)] + levels,
                                       vdd, edge=CONTROL_EDGE))
    return lines


def steady_words(bus="d"):
    """Word flop inputs of a bus (d, or db for serialiser B) held low."""
    source = WORD_SOURCES[bus]
    return [f"V{bus} {source} 0 0"] + [f"R{bus}{bit} {source} {source}{bit} 1k" for bit in range(10)]


def word_count(checked_bits):
    """Gearbox words that cover the checked bits, their lead and guard, and
    two words of latency."""
    return -(-(START_BITS + checked_bits + 2 * GUARD_BITS + 20) // 10)


def sent_bits(words):
    """Serial bits of 10-bit words, d[0] of each word first."""
    return [(word >> bit) & 1 for word in words for bit in range(10)]


def word_clock_deck(header, netlist, folder, vdd):
    """A short run of ckin and div5 with the kit clock tree and word flops."""
    lines = deck_head("* word clock timing", header, netlist, folder)
    lines += blocks.clock_sources(vdd, CLOCK_DELAY)
    lines += ["* divider", blocks.levels_pwl("rst", "rst_div", [(0.0, 1), (RESET_RELEASE, 0)], vdd, edge=CONTROL_EDGE),
              f"Vvddc vddc 0 {vdd}",
              "Xckin cki ckq ckib ckqb 0 ckd cks cksb ci_1 cq_1 cib_1 cqb_1 ci_2 cq_2 cib_2 cqb_2",
              "+ ci_3 cq_3 cib_3 cqb_3 vddc 0 ckin",
              "Xdiv5 ckd rst_div ckw ld vddc 0 div5",
              "Cwckw ckw 0 20f", "Cwld ld 0 200f"]
    for node in ("cks", "cksb", "ci_1", "cq_1", "cib_1", "cqb_1", "ci_2", "cq_2", "cib_2", "cqb_2",
                 "ci_3", "cq_3", "cib_3", "cqb_3"):
        lines.append(f"Cl{node} {node} 0 60f")
    lines += logic_side(vdd)
    lines += steady_words() + steady_words("db")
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
    # The divider's flop leaves reset 195 ps before a CKD edge, and at slow
    # transistors and -40 C its recovery delays that first edge by about 80 ps,
    # so the first period alone may be that much short.
    spacing = np.diff(edges)
    if np.max(np.abs(spacing[1:] - WORD_PERIOD)) > 50e-12 or abs(spacing[0] - WORD_PERIOD) > 200e-12:
        raise RuntimeError(f"word clock period is not 4 ns: {spacing}")
    return edges[0]


def supply_meta(vdd):
    """Bench supplies of the lane as the far-end analysis takes them."""
    return [{"current": f"i(v{pin})", "volts": vdd, "group": group} for group, _, pin in SUPPLIES]


def lane_deck(folder, name, header, netlist, vdd, schedule, data_sources, stop, max_step=None,
              pam4=0, data_b=None):
    """One lane deck. data_sources drive A's word flops and data_b B's, whose
    flops are held at zero when data_b is None. pam4 sets the mode pin."""
    if data_b is None:
        data_b = ["* word data of serialiser B, held at zero"] + steady_words("db")
    saved = ["v(elp_1)", "v(eln_1)", "v(elp_2)", "v(eln_2)", "v(elp_3)", "v(eln_3)",
             "v(bb_1)", "v(bb_2)", "v(bb_3)"] + [supply["current"] for supply in supply_meta(vdd)]
    lines = deck_head(f"* lane at one corner, {name} part", header, netlist, folder)
    lines += ["* supplies"] + [f"V{pin} {pin} 0 {vdd}" for _, _, pin in SUPPLIES] + [""]
    lines += blocks.clock_sources(vdd, CLOCK_DELAY)
    lines += ["* reference current and divider reset", "Iref 0 iref 50u",
              blocks.levels_pwl("rst", "rst_div", [(0.0, 1), (RESET_RELEASE, 0)], vdd, edge=CONTROL_EDGE), ""]
    lines += logic_side(vdd) + data_sources + [""] + data_b + [""]
    lines += lane_instance(schedule, vdd, pam4) + [""]
    lines += ["* channels"] + [f"Xch{k} padp_{k} padn_{k} elp_{k} eln_{k} channel" for k in (1, 2, 3)]
    lines += [""] + blocks.transient(stop, saved, f"{name}_waves.txt", max_step)
    deck = folder / f"lane_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def front_part(folder, header, netlist, vdd):
    """The model's block decks at this corner and the word clock run, side by side."""
    word_clock = word_clock_deck(header, netlist, folder, vdd)
    front = blocks.simulate(folder, header, netlist, vdd, FRONT_JOBS, extra=[word_clock])
    return front["curves"], front["offsets_ps"], front["paths"], word_clock_edge(folder, vdd)


def recorded_codes(pins):
    """Codes read back from the recorded pins; a pattern that is not one-hot and thermometer fails."""
    codes = []
    for seg in (1, 2, 3):
        levels = {name: pins[f"{name}_{seg}"] for name in piphase.CONTROL_PINS}
        try:
            codes.append(bangbang.read_code(levels))
        except bangbang.PinError as error:
            raise ValueError(f"segment {seg}: {error}") from error
    return codes


def rtl_check_mismatches(decided, sent, folder, check=logicsim.check_bits):
    """Difference between the RTL checker's count and the sampler's over the bits the checker saw.

    The bits of each electrode go through the logic's PRBS7 checker, which
    takes whole words (20 bits, or 40 with check_bits_pam4), so the sampler's
    errors are counted over the same bits.
    """
    index, bits = decided["index"], decided["bits"]
    if index != list(range(index[0], index[0] + len(index))):
        raise ValueError("the compared bits of one part must be contiguous for the checker")
    result = check(bits, folder)
    checked = result["bits_checked"]
    sampler = sum(int(bit != sent[j]) for j, bit in zip(index[:checked], bits[:checked]))
    return abs(int(result["errors"]) - sampler)


def first_bit_time(first_edge):
    """The first bit leaves the pads about 4.5 ns after the first word clock
    edge; the sampler finds the exact latency, so a window needs only a few UI
    of guard."""
    return first_edge + 4.5e-9


def check_window(first_edge, count):
    """Time span of a deck part that holds count checked bits."""
    first_bit = first_bit_time(first_edge)
    return {"t0": first_bit - 2e-9, "t1": first_bit + (START_BITS + count + GUARD_BITS) * UI}


def analysis_meta(sent, part, vdd, codes, edge_codes):
    """What the far-end analysis needs to read one part of a lane deck."""
    return {"ui": UI, "optical_delay": OPTICAL_DELAY, "sent": sent,
            "electrodes": [["v(elp_1)", "v(eln_1)"], ["v(elp_2)", "v(eln_2)"], ["v(elp_3)", "v(eln_3)"]],
            "parts": [part], "supplies": supply_meta(vdd), "rails": RAILS,
            "start_bits": START_BITS, "codes": codes, "edge_codes": edge_codes,
            "corner": os.environ.get("SIGNOFF_CORNER", "")}


def largest_difference_ps(model, transistors):
    """Largest magnitude of the model's figure less the transistors', over the electrodes, in ps."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape or len(model) == 0:
        raise ValueError("need one model and one transistor figure for every electrode")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("figures must be finite")
    return float(np.max(np.abs(model - transistors)))


def bench_settings():
    """Header, netlist, run folder, supply and mismatch seed of this run, as signoff sets them."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
            float(os.environ.get("SIGNOFF_VDD", "1.8")), int(os.environ.get("SIGNOFF_SEED", "1") or 1))


def parse_options(arguments):
    """The lane's options: --segment3-offset N runs only the main data deck, with
    segment 3 N codes off its trained code (modulo 32), and --pam4-at CORNERS
    adds the PAM4 deck at the corners named, comma-separated."""
    parser = argparse.ArgumentParser(prog="lane.py")
    parser.add_argument("--segment3-offset", type=int, default=None, metavar="N")
    parser.add_argument("--pam4-at", default="", metavar="CORNERS")
    options = parser.parse_args(arguments)
    if options.segment3_offset is not None and options.segment3_offset % piphase.CODES == 0:
        parser.error("--segment3-offset must move the code")
    options.pam4_at = [corner for corner in options.pam4_at.split(",") if corner]
    if any(not corner.replace("_", "").isalnum() for corner in options.pam4_at):
        parser.error(f"--pam4-at takes corner names separated by commas, not {','.join(options.pam4_at)!r}")
    if options.pam4_at and options.segment3_offset is not None:
        parser.error("--pam4-at and --segment3-offset do not go together")
    return options


def offset_pins(pins, offset):
    """Recorded pins with segment 3's code moved by offset codes, modulo 32, and that code."""
    code = (recorded_codes(pins)[2] + offset) % piphase.CODES
    moved = dict(pins)
    moved.update({f"{name}_3": level for name, level in piphase.code_levels(code).items()})
    return moved, code


def agreement_pct(model, transistors):
    """|model - transistors| / transistors in percent, for an open transistor eye."""
    model, transistors = float(model), float(transistors)
    if not (np.isfinite(model) and np.isfinite(transistors)):
        raise ValueError("figures must be finite")
    if not transistors > 0:
        raise ValueError(f"the transistor eye is closed ({transistors:.4g} V)")
    return abs(model - transistors) / transistors * 100


def optical_figures(waves, meta, curves, paths, codes):
    """Optical NRZ eye of the transistor lane's main part beside the model's at the same codes."""
    lane_eye = farend.analyse_optical(waves, meta)
    model_eye = eye.optical_eye(curves, paths, codes)
    return {"optical_eye_v": lane_eye["optical_eye_v"],
            "optical_width_ps": lane_eye["optical_width_s"] * 1e12,
            "model_optical_eye_v": model_eye["eye_v"],
            "model_optical_width_ps": model_eye["width_ps"],
            "optical_error_pct": agreement_pct(model_eye["eye_v"], lane_eye["optical_eye_v"]),
            "optical_bits": lane_eye["optical_bits"]}


def print_optical(figures):
    for name in ("optical_eye_v", "model_optical_eye_v"):
        print(f"{name} = {figures[name]:.4g}")
    for name in ("optical_width_ps", "model_optical_width_ps"):
        print(f"{name} = {figures[name]:.1f}")
    print(f"optical_error_pct = {figures['optical_error_pct']:.2f}")
    print(f"optical_bits = {figures['optical_bits']}")


def offset_run(folder, header, netlist, vdd, record, first_edge, curves, paths, offset):
    """The main data deck alone, with segment 3 offset codes off its trained code; returns its CPU seconds."""
    trained_codes = recorded_codes(record["main"]["pins"])
    pins, code = offset_pins(record["main"]["pins"], offset)
    codes = trained_codes[:2] + [code]
    words = record["main"]["words"][:word_count(CHECKED_BITS)]
    window = check_window(first_edge, CHECKED_BITS)
    deck = lane_deck(folder, "main", header, netlist, vdd, [(0.0, pins)],
                     word_sources(words, first_edge, vdd), window["t1"] + 2 * UI)
    deck_cpu_s = blocks.run_decks([deck], jobs=1)

    sent = sent_bits(words)
    meta = analysis_meta(sent, dict(name="main", **window), vdd, codes, record["train"]["edges"])
    meta["segment3_offset"] = offset
    (folder / "main_meta.json").write_text(json.dumps(meta))
    waves = farend.load_waves(folder / "main_waves.txt")
    part = farend.analyse_lane(waves, meta)
    pads = farend.analyse_pads(waves, meta)
    optical = optical_figures(waves, meta, curves, paths, codes)

    print(f"segment3_offset = {offset}")
    for seg in (1, 2, 3):
        print(f"trained_code_{seg} = {trained_codes[seg - 1]}")
        print(f"code_{seg} = {codes[seg - 1]}")
    print(f"bits = {part['bits']}")
    print(f"errors = {part['errors']}")
    print(f"launch_error_ui = {part['launch_error_ui']:.4g}")
    print(f"pad_skew_ps = {pads['pad_skew_ps']:.2f}")
    print(f"zero_dwell_ps = {pads['zero_dwell_ps']:.2f}")
    print_optical(optical)
    return deck_cpu_s


def symbol_bits(words, words_b):
    """Data bits of the sent PAM4 symbols, MSB then LSB, from the words of serialisers A and B.

    A carries the MSB and B the MSB xor LSB, so LSB = A xor B.
    """
    stream_a = np.asarray(sent_bits(words))
    stream_b = np.asarray(sent_bits(words_b))
    if stream_a.shape != stream_b.shape:
        raise ValueError("serialisers A and B need the same count of words")
    return np.stack((stream_a, stream_a ^ stream_b), axis=1).ravel().tolist()


def pam4_part(folder, header, netlist, vdd, segments, seed, first_edge):
    """The RTL's PAM4 record on the model, and the lane deck in PAM4 mode that it drives."""
    record = logicsim.pam4_record(segments, folder / "logic_pam4", seed=seed,
                                  words=word_count(PAM4_CHECKED_SYMBOLS))
    (folder / "logic_pam4_record.json").write_text(json.dumps(record))
    part = record["pam4"]
    window = check_window(first_edge, PAM4_CHECKED_SYMBOLS)
    deck = lane_deck(folder, "pam4", header, netlist, vdd, [(0.0, part["pins"])],
                     word_sources(part["words"], first_edge, vdd), window["t1"] + 2 * UI,
                     pam4=1, data_b=word_sources(part["words_b"], first_edge, vdd, bus="db"))
    return record, window, deck


def pam4_figures(folder, record, window, vdd, curves, paths):
    """Errors, eyes, levels, RLM and power of the PAM4 deck from the light, beside the model's eye."""
    part = record["pam4"]
    codes = recorded_codes(part["pins"])
    sent = symbol_bits(part["words"], part["words_b"])
    meta = analysis_meta(sent, dict(name="main", **window), vdd, codes, record["train"]["edges"])
    (folder / "pam4_meta.json").write_text(json.dumps(meta))
    waves = farend.load_waves(folder / "pam4_waves.txt")
    found = farend.analyse_pam4(waves, meta)
    mismatches = rtl_check_mismatches(found["decided"], sent, folder / "check_pam4",
                                      check=logicsim.check_bits_pam4)
    power_mw = farend.mean_power_mw(waves, meta["supplies"], [(window["t0"], window["t1"])])
    by_group, by_rail = farend.group_power_mw(waves, meta["supplies"], [(window["t0"], window["t1"])],
                                              meta["rails"])
    model = eye.pam4_eye(curves, paths, codes)
    return {"codes": codes, "found": found, "mismatches": mismatches, "power_mw": power_mw,
            "by_group": by_group, "by_rail": by_rail, "model": model,
            "eye_error_pct": agreement_pct(model["eye_v"], found["pam4_eye_v"])}


def print_power_split(prefix, by_group, by_rail):
    """Power of each block group and each rail, with prefix ahead of each name."""
    for group, power in by_group.items():
        print(f"{prefix}power_{group}_mw = {power:.4g}")
    for rail, power in by_rail.items():
        print(f"{prefix}power_{rail}_mw = {power:.4g}")


def print_pam4(figures):
    found = figures["found"]
    print(f"pam4_symbols = {found['symbols']}")
    print(f"pam4_bits = {found['bits']}")
    print(f"pam4_symbol_errors = {found['symbol_errors']}")
    print(f"pam4_errors = {found['bit_errors'] + figures['mismatches']}")
    print(f"pam4_checker_mismatches = {figures['mismatches']}")
    for k, height in enumerate(found["pam4_eyes_v"], start=1):
        print(f"pam4_eye_{k}_v = {height:.4g}")
    print(f"pam4_eye_v = {found['pam4_eye_v']:.4g}")
    for level, mean in enumerate(found["level_means_v"]):
        print(f"pam4_level_{level}_v = {mean:.4g}")
    print(f"pam4_rlm = {found['pam4_rlm']:.4f}")
    print(f"model_pam4_eye_v = {figures['model']['eye_v']:.4g}")
    print(f"model_pam4_rlm = {figures['model']['rlm']:.4f}")
    print(f"pam4_eye_error_pct = {figures['eye_error_pct']:.2f}")
    print(f"pam4_power_mw = {figures['power_mw']:.4g}")
    print_power_split("pam4_", figures["by_group"], figures["by_rail"])
    print(f"pam4_energy_pj = {figures['power_mw'] * 1e-3 / PAM4_BIT_RATE * 1e12:.4g}")


def print_cpu(front_cpu_s, deck_cpu_s):
    """CPU seconds of the front part, of each lane deck and of the whole bench."""
    print(f"cpu_front_s = {front_cpu_s:.4g}")
    for name, seconds in deck_cpu_s.items():
        print(f"cpu_{name}_s = {seconds:.4g}")
    print(f"cpu_s = {blocks.cpu_s():.4g}")


def main():
    options = parse_options(sys.argv[1:])
    header, netlist, folder, vdd, seed = bench_settings()

    # front part: the model at this corner, and training on it with the real logic
    curves, offsets, paths, first_edge = front_part(folder, header, netlist, vdd)
    front_cpu_s = blocks.cpu_s(resource.RUSAGE_CHILDREN)
    segments = [eye.segment_parameters(curve, offset) for curve, offset in zip(curves, offsets)]
    record = logicsim.lane_record(segments, folder / "logic", seed=seed, words=word_count(CHECKED_BITS),
                                  bang_codes=BANG_CODES)
    (folder / "logic_record.json").write_text(json.dumps(record))
    trained = record["train"]
    codes = recorded_codes(record["main"]["pins"])
    if options.segment3_offset is not None:
        print_cpu(front_cpu_s, offset_run(folder, header, netlist, vdd, record, first_edge, curves, paths,
                                          options.segment3_offset))
        return

    checked = {"main": CHECKED_BITS, "post": POST_CHECKED_BITS}
    part_words, windows = {}, {}
    for name, count in checked.items():
        part_words[name] = record[name]["words"][:word_count(count)]
        windows[name] = check_window(first_edge, count)

    bang_schedule = [(0.0, record["bang_low"]["pins"]), (BANG_LOW_UNTIL, record["bang_high"]["pins"])]
    idle_words = ["* word data, steady"] + steady_words()
    decks = []
    for name, max_step in (("main", None), ("post", POST_MAX_STEP)):
        decks.append(lane_deck(folder, name, header, netlist, vdd, [(0.0, record[name]["pins"])],
                               word_sources(part_words[name], first_edge, vdd),
                               windows[name]["t1"] + 2 * UI, max_step))
    decks.append(lane_deck(folder, "bang", header, netlist, vdd, bang_schedule, idle_words, BANG_HIGH_UNTIL))

    # The PAM4 deck shares this front part and training, and the RTL trains
    # the same codes for it.
    pam4_run = pam4 = None
    if os.environ.get("SIGNOFF_CORNER", "") in options.pam4_at:
        pam4_run = pam4_part(folder, header, netlist, vdd, segments, seed, first_edge)
        pam4_codes = recorded_codes(pam4_run[0]["pam4"]["pins"])
        if pam4_codes != codes:
            raise RuntimeError(f"the PAM4 record trained {pam4_codes}, not {codes}")
        decks.append(pam4_run[2])

    # The short bang-bang deck follows the first lane deck to end, and the
    # PAM4 deck the next, so no more than two lane decks are in memory at once.
    deck_cpu_s = blocks.run_decks(decks, jobs=LANE_JOBS)
    if pam4_run is not None:
        pam4 = pam4_figures(folder, pam4_run[0], pam4_run[1], vdd, curves, paths)

    # bang-bang reads either side of the trained edge
    bang_checks = []
    for seg in (1, 2, 3):
        bang_checks.append({"column": f"v(bb_{seg})", "time": BANG_LOW_UNTIL - BANG_READ_BEFORE, "level": 0})
        bang_checks.append({"column": f"v(bb_{seg})", "time": BANG_HIGH_UNTIL - BANG_READ_BEFORE, "level": 1})
    bang_errors = farend.level_mismatches(farend.load_waves(folder / "bang_waves.txt"), bang_checks, vdd / 2)

    figures = {}
    bits_by_electrode = np.zeros(3, dtype=int)
    errors = checker_mismatches = 0
    for name in ("main", "post"):
        sent = sent_bits(part_words[name])
        meta = analysis_meta(sent, dict(name=name, **windows[name]), vdd, codes, trained["edges"])
        (folder / f"{name}_meta.json").write_text(json.dumps(meta))
        waves = farend.load_waves(folder / f"{name}_waves.txt")
        part = farend.analyse_lane(waves, meta)
        if name == "main":
            optical = optical_figures(waves, meta, curves, paths, codes)
            pads = farend.analyse_pads(waves, meta)
            # beside the PAM4 deck's, which also runs with the post tap off
            post_off_mw = farend.mean_power_mw(waves, meta["supplies"], [(windows[name]["t0"], windows[name]["t1"])])
        bits_by_electrode += part["bits_by_electrode"]
        errors += part["errors"]
        for k, decided in enumerate(part["decided_by_electrode"], start=1):
            checker_mismatches += rtl_check_mismatches(decided, sent, folder / f"check_{name}_{k}")
        figures.update({key: value for key, value in part.items()
                        if key not in ("bits", "bits_by_electrode", "errors", "errors_by_electrode",
                                       "decided_by_electrode")})

    # the model against the transistors, on the trained codes
    model_eyes = [eye.electrode_eye(curve, path, code) for curve, path, code in zip(curves, paths, codes)]
    eye_errors = [abs(model - lane) / lane * 100 for model, lane in zip(model_eyes, figures["eye_height_v"])]
    model_launch = eye.launch_errors_ps([eye.launch_times_ps(curve, path, code)
                                         for curve, path, code in zip(curves, paths, codes)])
    lane_launch = dict(zip([(k, name) for k in (2, 3) for name in eye.CLASSES],
                           np.asarray(figures["launch_by_class_ui"]) * UI * 1e12))
    launch_model_ps = max(abs(model_launch[key] - lane_launch[key]) for key in lane_launch)
    model_skews = [eye.odd_even_skew_ps(curve, path, code) for curve, path, code in zip(curves, paths, codes)]
    lane_skews = np.asarray(figures["odd_even_skew_s"]) * 1e12
    odd_even_model_ps = largest_difference_ps(model_skews, lane_skews)

    for seg in (1, 2, 3):
        print(f"edge_code_{seg} = {trained['edges'][seg - 1]}")
        print(f"code_{seg} = {codes[seg - 1]}")
    print(f"train_us = {trained['train_us']:.3f}")
    print(f"bits = {int(bits_by_electrode.min())}")
    print(f"errors = {errors + bang_errors + checker_mismatches}")
    print(f"bang_bang_errors = {bang_errors}")
    print(f"checker_mismatches = {checker_mismatches}")
    for name in ("swing_vppd", "launch_error_ui", "power_mw"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"power_post_off_mw = {post_off_mw:.4g}")
    print_power_split("", figures["power_by_group_mw"], figures["power_by_rail_mw"])
    print(f"eye_error_pct = {max(eye_errors):.2f}")
    print(f"launch_model_ps = {launch_model_ps:.2f}")
    print(f"odd_even_model_ps = {odd_even_model_ps:.2f}")
    print(f"pad_skew_ps = {pads['pad_skew_ps']:.2f}")
    print(f"zero_dwell_ps = {pads['zero_dwell_ps']:.2f}")
    for seg in (1, 2, 3):
        print(f"eye_height_{seg}_v = {figures['eye_height_v'][seg - 1]:.4g}")
        print(f"model_eye_height_{seg}_v = {model_eyes[seg - 1]:.4g}")
        print(f"odd_even_skew_{seg}_ps = {lane_skews[seg - 1]:.1f}")
        print(f"model_odd_even_skew_{seg}_ps = {model_skews[seg - 1]:.1f}")
        print(f"pad_skew_{seg}_ps = {pads['pad_skew_by_electrode_ps'][seg - 1]:.1f}")
        print(f"zero_dwell_{seg}_ps = {pads['zero_dwell_by_electrode_ps'][seg - 1]:.1f}")
    for (k, name), value in sorted(lane_launch.items()):
        print(f"launch_{k}_{name}_ps = {value:.1f}")
        print(f"model_launch_{k}_{name}_ps = {model_launch[(k, name)]:.1f}")
    print_optical(optical)
    if pam4 is not None:
        print_pam4(pam4)

    print_cpu(front_cpu_s, deck_cpu_s)


if __name__ == "__main__":
    main()
