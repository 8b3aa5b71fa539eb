"""Block decks that the model takes its parameters from, and their readers."""

import copy
import math
import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

from model import eye, piphase
from sim import farend, pisweep

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 800e-12
UI = PERIOD / 2
EDGE = 50e-12
CODES = piphase.CODES
SEGMENTS = (1, 2, 3)

# A nominal run's three segments are identical, so its block decks simulate
# segment 1 alone on its real loads and the readers give its parameters to all
# three. A mismatch sample keeps three independent instances.
NOMINAL_SEGMENTS = (1,)

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

# ngspice prints this once it has taken ngbehavior=hsa from .spiceinit. Without
# it the kit's mismatch draws come out different for the same seed, so a log
# that lacks it fails the run.
SETTINGS_NOTE = "compatibility modes selected: hs a"

# KLU runs these decks about 1.5 times faster than ngspice's default solver.
# A latch may then start in its other state, so every reader skips the
# first clocks after reset or enable.
SOLVER = ".options klu"

# The bench's CKI source crosses half supply at CLOCK_START + EDGE / 2 and
# every period after, and every phase in ps is taken from those instants.
CLOCK_START = 200e-12

# Launches are timed where CKPI crosses CKPIB, because the retiming flops and
# the muxes switch on the pair. The interpolator's output pair keeps each node
# high for about 48% of the period (at tt CKPIB falls 20 ps before CKPI rises
# and rises 11 ps after CKPI falls), while the path deck's bench buffer makes
# a nearly symmetric pair, so path delays taken from CKPI alone put the
# model's even bits about 20 ps early. The bang-bang flop is clocked by CKPI
# alone and keeps CKPI's own crossing.

# interpolator decks
# Each quadrant (codes 8q to 8q + 7) has a deck of its own, so the four run
# side by side. A deck holds its first code from the start, with the enable
# rising at EN_RISE, and the extracted interpolator at ss needs about 2.5 ns
# from the enable to a settled edge. The first code holds six periods past the
# enable, as long as a change of quadrant once needed. Other codes hold three
# periods: with two, the model's launch on the extracted interpolator at ss
# read 21.4 ps from the transistors' (the launch_model row), and with three
# 1.3 ps.
# The phase still creeps for several ns after the enable, so at tt each
# quadrant's first code reads about 1.4 ps early, and the error shrinks with
# every later code to 0.04 ps at the last. Six more periods on the first code
# only bring it to 0.6 ps.
QUADRANTS = CODES // piphase.QUADRANT_CODES
EN_RISE = 0.6e-9
FIRST_SLOT = 5.4e-9
CODE_HOLD = 3
SETTLE_TOLERANCE_PS = 5.0

# bang-bang deck
SLIDE_PS = 4.0
SLIDE_CYCLES = 40
SLIDE_START_PS = -125.0
SLIDE_GUARD = 4

# output path deck
LEAD_BITS = 6
RUN_BITS = 4
PATH_EN_RISE = 1.6e-9
STEP_SPAN_UI = RUN_BITS - 1
STEP_PRE_UI = 1


def _pattern():
    """Bits of the output path deck and the index of the first measured bit.

    An alternating lead shows the wake of the driver. Then come runs of
    RUN_BITS and RUN_BITS + 1 like bits, so that rising and falling steps
    start on both bit parities, and an isolated one and an isolated zero to
    check the superposition.
    """
    zeros, ones = [0] * RUN_BITS, [1] * RUN_BITS
    lead = [index % 2 for index in range(LEAD_BITS)]
    body = zeros + ones + [1] + zeros + ones + [1] + zeros + [1] + zeros + ones + [0] + ones
    return lead + body, LEAD_BITS


PATTERN, MEASURED_FROM = _pattern()


# nominal run or mismatch sample

def mismatch_sample(header, seed):
    """True for a mismatch sample and False for a nominal run, as signoff set them up.

    signoff writes `.param MC_MM_SWITCH=1` into a sample's header and 0 into a
    nominal run's, and sets SIGNOFF_SEED (seed here) to the sample's number for
    a sample and empty for a nominal run. The two must agree, and anything else
    raises, because a sample simulated as one instance would lose its mismatch.
    """
    try:
        text = Path(header).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read the header {header}: {error}") from error
    switches = re.findall(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S*)\s*$", text, re.I | re.M)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        raise ValueError(f"{header}: expected one line .param MC_MM_SWITCH=0 or 1, found {switches or 'none'}")
    if seed is None:
        raise ValueError("SIGNOFF_SEED is not set, so a nominal run cannot be told from a mismatch sample")
    seed = seed.strip()
    if switches[0] == "1":
        if not seed.isdigit() or int(seed) < 1:
            raise ValueError(f"{header} turns mismatch on, but SIGNOFF_SEED is {seed!r}, not a sample number")
        return True
    if seed:
        raise ValueError(f"{header} turns mismatch off, but SIGNOFF_SEED is {seed!r}")
    return False


def simulated_segments(header, environ=os.environ):
    """Segments whose blocks the decks of this run simulate."""
    return SEGMENTS if mismatch_sample(header, environ.get("SIGNOFF_SEED")) else NOMINAL_SEGMENTS


def every_segment(readings, segments):
    """One reading for each of SEGMENTS, from the readings of the simulated segments in turn."""
    segments = tuple(segments)
    if len(readings) != len(segments):
        raise ValueError(f"{len(readings)} readings for segments {segments}")
    if segments == SEGMENTS:
        return list(readings)
    if segments == NOMINAL_SEGMENTS:
        return [copy.deepcopy(readings[0]) for _ in SEGMENTS]
    raise ValueError(f"decks simulate segments {SEGMENTS} or {NOMINAL_SEGMENTS}, not {segments}")


# running ngspice

def write_settings(folder):
    """.spiceinit of the block decks in a folder, replaced whole so that no reader sees it half written."""
    path = Path(folder) / ".spiceinit"
    spare = path.with_name(f".spiceinit.{os.getpid()}")
    spare.write_text("\n".join(SPICEINIT) + "\n")
    os.replace(spare, path)


def cores():
    """CPU cores this process may run on, as nproc counts them."""
    return len(os.sched_getaffinity(0))


def cpu_s(who=None):
    """User and system CPU seconds of this process and every child it has waited for, or of who alone."""
    if who is not None:
        usage = resource.getrusage(who)
        return usage.ru_utime + usage.ru_stime
    return cpu_s(resource.RUSAGE_SELF) + cpu_s(resource.RUSAGE_CHILDREN)


def run_decks(decks, jobs=3):
    """Runs the decks, at most `jobs` at a time, each from the folder it is in.

    Returns the CPU seconds of each run by deck name. Raises on any failed run.
    """
    waiting = [Path(deck) for deck in decks]
    running = {}
    cpu = {}
    failed = []

    # Each ngspice reads .spiceinit as it starts, and the decks share a folder,
    # so we write the file once, before the first start. Rewriting it for the
    # next deck would leave it empty for a moment while an earlier ngspice may
    # still be reading it.
    for folder in dict.fromkeys(deck.parent for deck in waiting):
        write_settings(folder)

    while waiting or running:
        while waiting and len(running) < jobs:
            deck = waiting.pop(0)
            log = open(deck.with_suffix(".log"), "w")
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                       stdout=log, stderr=subprocess.STDOUT)
            # Keep the Popen object: once dropped, a later Popen reaps the
            # finished child itself and wait4 gets ECHILD.
            running[process.pid] = (deck, log, process)
        finished = []
        for pid in running:
            done, status, usage = os.wait4(pid, os.WNOHANG)
            if done:
                finished.append((pid, status, usage))
        if not finished:
            time.sleep(0.2)
            continue
        for pid, status, usage in finished:
            deck, log, process = running.pop(pid)
            log.close()
            cpu[deck.stem] = usage.ru_utime + usage.ru_stime
            text = deck.with_suffix(".log").read_text(errors="replace").lower()
            code = os.waitstatus_to_exitcode(status)
            process.returncode = code
            if code != 0 or "fatal" in text or "simulation interrupted" in text \
                    or "timestep too small" in text:
                failed.append(f"ngspice failed on {deck} (exit {code}), see {deck.with_suffix('.log')}")
            elif SETTINGS_NOTE not in text:
                failed.append(f"ngspice ran {deck} without the settings of .spiceinit, "
                              f"see {deck.with_suffix('.log')}")
    if failed:
        raise RuntimeError("; ".join(failed))
    return cpu


# deck parts

def _named(segments):
    label = "segment" if len(segments) == 1 else "segments"
    return f"{label} {', '.join(str(k) for k in segments)}"


def _head(title, header, netlist, extra=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return lines + [SOLVER, ""]


def pwl(name, node, points):
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"V{name} {node} 0 PWL({text})"


def levels_pwl(name, node, changes, vdd, edge=EDGE):
    """PWL of a 0/1 level that takes each (time, level) of changes in turn."""
    level = changes[0][1]
    points = [(0.0, level * vdd)]
    for time, new in changes[1:]:
        if new != level:
            points += [(time, level * vdd), (time + edge, new * vdd)]
            level = new
    return pwl(name, node, points)


def clock_sources(vdd, start=CLOCK_START):
    lines = ["* clocks, through 50 ohm"]
    for name, quarter in (("cki", 0), ("ckq", 1), ("ckib", 2), ("ckqb", 3)):
        edge = start + quarter * PERIOD / 4
        lines.append(f"V{name} {name}_src 0 PULSE(0 {vdd} {edge:.4e} {EDGE:.1e} {EDGE:.1e} "
                     f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
        lines.append(f"R{name} {name}_src {name} 50")
    return lines


def _clock_input():
    """The clock input with pam4 low, so serialiser B's branch is held as in the NRZ lane."""
    branches = " ".join(f"ci_{k} cq_{k} cib_{k} cqb_{k}" for k in SEGMENTS)
    lines = ["* clock input", f"Xckin cki ckq ckib ckqb 0 ckd cks cksb {branches} vddc 0 ckin"]
    lines += [f"Cw{node} {node} 0 30f" for node in ("ckd", "cks", "cksb")]
    lines += [f"Cw{phase}_{k} {phase}_{k} 0 30f" for k in SEGMENTS for phase in ("ci", "cq", "cib", "cqb")]
    return lines


def _static_data(vdd):
    # Steady SE = 0 and SO = 1 make every mux switch at every CKPI edge.
    return ["* retiming data, steady",
            "Vse se_src 0 0", "Rse se_src se 50", f"Vso so_src 0 {vdd}", "Rso so_src so 50",
            "Cwse se 0 100f", "Cwso so 0 100f"]


def _clock_load(k, bang_inputs, dummy_inputs):
    """Retiming, four muxes, the bang-bang flop and its dummy on CKPI of segment k, with segment.sp's wires.

    SE and SO reach the retiming flops through the segment's selects, held on
    serialiser A as in the NRZ lane.
    """
    s = f"_{k}"
    lines = [f"* CKPI load of segment {k}",
             f"Xselse{s} se 0 0 se{s} vddc 0 sel2",
             f"Xselso{s} so 0 0 so{s} vddc 0 sel2",
             f"Cwse{s} se{s} 0 5f", f"Cwso{s} so{s} 0 5f",
             f"Xretime{s} se{s} so{s} ckpi{s} ckpib{s} my{s} myb{s} mx{s} mxb{s} py{s} pyb{s} px{s} pxb{s} "
             f"vddc 0 retime",
             f"Xmain{s} mx{s} my{s} ckpi{s} ckpib{s} main{s} vddc 0 mux2",
             f"Xmainb{s} mxb{s} myb{s} ckpi{s} ckpib{s} mainb{s} vddc 0 mux2",
             f"Xpost{s} px{s} py{s} ckpi{s} ckpib{s} post{s} vddc 0 mux2",
             f"Xpostb{s} pxb{s} pyb{s} ckpi{s} ckpib{s} postb{s} vddc 0 mux2",
             f"Xbbpd{s} {bang_inputs} ckpi{s} bb{s} vddc 0 bbpd",
             f"Xbbdummy{s} {dummy_inputs} ckpi{s} bbdummy{s} vddc 0 bbpd",
             f"Cwckpi{s} ckpi{s} 0 20f", f"Cwckpib{s} ckpib{s} 0 20f", f"Cwbb{s} bb{s} 0 5f",
             f"Cwbbdummy{s} bbdummy{s} 0 5f"]
    lines += [f"Cw{node}{s} {node}{s} 0 4f" for node in ("my", "myb", "mx", "mxb", "py", "pyb", "px", "pxb")]
    lines += [f"Cw{node}{s} {node}{s} 0 15f" for node in ("main", "mainb", "post", "postb")]
    return lines


def _clock_buffer(k, source, source_b):
    """CKPI of segment k from a bench clock through 50 ohm and inverters sized as the interpolator's output stages.

    The inverters are the clock input's, because an extracted interpolator brings no subcircuit of its own.
    """
    s = f"_{k}"
    return [f"* CKPI buffer of segment {k}",
            f"Rckpi{s} {source} ckin{s} 50", f"Rckpib{s} {source_b} ckinb{s} 50",
            f"Xckpre{s} ckin{s} ckmid{s} vddc 0 ckin_inv wn=1.5 wp=3.75",
            f"Xckdrv{s} ckmid{s} ckpi{s} vddc 0 ckin_inv wn=4 wp=10",
            f"Xckpreb{s} ckinb{s} ckmidb{s} vddc 0 ckin_inv wn=1.5 wp=3.75",
            f"Xckdrvb{s} ckmidb{s} ckpib{s} vddc 0 ckin_inv wn=4 wp=10",
            f"Xkeep{s} ckpi{s} ckpib{s} vddc 0 ckin_inv wn=0.42 wp=1",
            f"Xkeepb{s} ckpib{s} ckpi{s} vddc 0 ckin_inv wn=0.42 wp=1"]


def transient(stop, saved, data, max_step=None):
    limit = "" if max_step is None else f" 0 {max_step:.6e}"
    return ["* measure", f".save {' '.join(saved)}", f".tran 10p {stop:.6e}{limit}", ".control",
            "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {data} {' '.join(saved)}",
            ".endc", ".end"]


# interpolator curves

def quadrant_codes(quadrant):
    return list(range(quadrant * piphase.QUADRANT_CODES, (quadrant + 1) * piphase.QUADRANT_CODES))


def code_slot(code):
    """Start and end of the time during which its quadrant's deck holds a code."""
    step = code % piphase.QUADRANT_CODES
    if step == 0:
        return 0.0, FIRST_SLOT
    start = FIRST_SLOT + (step - 1) * CODE_HOLD * PERIOD
    return start, start + CODE_HOLD * PERIOD


def interpolator_deck(folder, header, netlist, vdd, quadrant, segments=SEGMENTS):
    """The interpolators of segments on their real CKPI loads, stepping through the codes of one quadrant.

    The enable rises once at EN_RISE with the quadrant's first code held, for
    the wake of the interpolator. The clock input drives every branch.
    """
    codes = quadrant_codes(quadrant)
    stop = code_slot(codes[-1])[1]
    lines = _head(f"* interpolator curves of {_named(segments)}, quadrant {quadrant}", header, netlist)
    lines += ["* supply", f"Vvddc vddc 0 {vdd}", ""]
    lines += clock_sources(vdd) + [""] + _clock_input() + [""]
    lines += ["* bias", "Iref 0 iref 50u", "Xbias iref ib_1 ib_2 ib_3 vddc 0 bias"]
    lines += [f"Cwib_{k} ib_{k} 0 20f" for k in SEGMENTS]
    # a bias output without its interpolator feeds a diode like the one inside pi
    lines += [f"XDib_{k} ib_{k} ib_{k} 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
              for k in SEGMENTS if k not in segments] + [""]

    lines += ["* codes and enable"]
    for pin in piphase.CONTROL_PINS:
        changes = [(code_slot(code)[0], piphase.code_levels(code)[pin]) for code in codes]
        lines.append(levels_pwl(pin, pin, changes, vdd))
    lines.append(levels_pwl("en", "en", [(0.0, 0), (EN_RISE, 1)], vdd))
    lines += [""]

    pins = " ".join(piphase.CONTROL_PINS)
    for k in segments:
        lines += [f"* interpolator of segment {k}",
                  f"Xpi_{k} ci_{k} cq_{k} cib_{k} cqb_{k} {pins} en ib_{k} ckpi_{k} ckpib_{k} vddc 0 pi"]
        lines += _clock_load(k, f"ci_{k} cib_{k}", f"cq_{k} cqb_{k}") + [""]
    lines += _static_data(vdd) + [""]

    saved = [f"v({node}_{k})" for k in segments for node in ("ci", "ckpi", "ckpib", "bb")]
    saved += [f"v({pin})" for pin in piphase.QUADRANT_PINS]
    lines += transient(stop, saved, f"interpolator_{quadrant}.txt")
    deck = Path(folder) / f"interpolator_{quadrant}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def _phase_ps(times):
    return ((np.asarray(times) - CLOCK_START - EDGE / 2) * 1e12) % piphase.PERIOD_PS


def _load(path, columns):
    waves = farend.load_waves(path)
    missing = [name for name in columns if name not in waves]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    if waves["time"][-1] <= waves["time"][0]:
        raise ValueError(f"{path}: empty record")
    return waves


def _swings(waves, column, vdd, path):
    values = waves[column]
    if np.max(values) - np.min(values) < 0.5 * vdd:
        raise ValueError(f"{path}: {column} does not swing")
    return values


def pair_crossings(time, ckpi, ckpib, rising=True):
    """Instants at which CKPI rises above CKPIB, or falls below it."""
    return piphase.crossings(time, np.asarray(ckpi) - np.asarray(ckpib), 0.0, rising)


def read_quadrant(path, quadrant, vdd, segments=SEGMENTS):
    """Per segment, what one quadrant's deck shows: CKPI rising and falling
    phase, the phases at which CKPI crosses CKPIB and transistor bang-bang
    reading per code, the steady CKI edges, and interpolator settling after
    the enable.
    """
    columns = ["time"] + [f"v({node}_{k})" for k in segments for node in ("ci", "ckpi", "ckpib", "bb")]
    columns += [f"v({pin})" for pin in piphase.QUADRANT_PINS]
    waves = _load(path, columns)
    time = waves["time"]
    codes = quadrant_codes(quadrant)
    if time[-1] < code_slot(codes[-1])[1] - 1e-12:
        raise ValueError(f"{path}: record ends at {time[-1]:.3e} s, before the last code")

    # A record taken for another quadrant would join in silently at the wrong codes.
    for index, pin in enumerate(piphase.QUADRANT_PINS):
        held = waves[f"v({pin})"] > vdd / 2
        if np.any(held != (index == quadrant)):
            raise ValueError(f"{path}: {pin} does not hold quadrant {quadrant} through the record")

    parts = []
    for k in segments:
        ckpi = _swings(waves, f"v(ckpi_{k})", vdd, path)
        ckpib = _swings(waves, f"v(ckpib_{k})", vdd, path)
        ci = _swings(waves, f"v(ci_{k})", vdd, path)
        bb = waves[f"v(bb_{k})"]
        rises = piphase.crossings(time, ckpi, vdd / 2)
        falls = piphase.crossings(time, ckpi, vdd / 2, rising=False)
        pair_rises = pair_crossings(time, ckpi, ckpib)
        pair_falls = pair_crossings(time, ckpi, ckpib, rising=False)

        # last edges of each code, a whole period or more after the code changed
        rise_ps, fall_ps, pair_rise_ps, pair_fall_ps, bang = [], [], [], [], []
        for code in codes:
            start, end = code_slot(code)
            last = []
            for edges in (rises, falls, pair_rises, pair_falls):
                edges = edges[edges < end]
                if len(edges) == 0 or edges[-1] < start + 0.95 * PERIOD:
                    raise ValueError(f"{path}: segment {k} has no settled CKPI edge at code {code}")
                last.append(edges[-1])
            rise_ps.append(float(_phase_ps(last[0])))
            fall_ps.append(float(_phase_ps(last[1])))
            pair_rise_ps.append(float(_phase_ps(last[2])))
            pair_fall_ps.append(float(_phase_ps(last[3])))
            bang.append(int(np.interp(last[0] + UI, time, bb) > vdd / 2))

        steady = time > CLOCK_START + 2 * PERIOD
        ci_edges = piphase.crossings(time[steady], ci[steady], vdd / 2)
        if len(ci_edges) < 2:
            raise ValueError(f"{path}: segment {k} has no steady CKI edge")

        # settling after the enable, against the phase the first code holds at the end of its slot
        en_mid = EN_RISE + EDGE / 2
        woken = rises[(rises > en_mid) & (rises < FIRST_SLOT)]
        if len(woken) < 3:
            raise ValueError(f"{path}: segment {k} has too few CKPI edges after the enable")
        error = piphase.wrap_ps(_phase_ps(woken) - rise_ps[0])
        late = np.nonzero(np.abs(error) > SETTLE_TOLERANCE_PS)[0]
        first = 0 if len(late) == 0 else late[-1] + 1
        if first >= len(woken) - 1:
            raise ValueError(f"{path}: segment {k} interpolator has not settled after the enable")

        parts.append({"rise_ps": rise_ps, "fall_ps": fall_ps, "bang": bang,
                      "pair_rise_ps": pair_rise_ps, "pair_fall_ps": pair_fall_ps,
                      "ci_phases_ps": [float(phase) for phase in _phase_ps(ci_edges)],
                      "ci_rises_ps": pisweep.transition_widths_ps(time[steady], ci[steady], vdd),
                      "ci_falls_ps": pisweep.transition_widths_ps(time[steady], ci[steady], vdd, rising=False),
                      "wake_ps": float((woken[first] - en_mid) * 1e12)})
    return every_segment(parts, segments)


def join_quadrants(quadrants):
    """Curves of every code from the readings of the four quadrants, in quadrant order.

    The CKI figures pool the edges of every record. The wake stays code 0's,
    from quadrant 0, while the other quadrants' first codes need only settle
    within their slot.
    """
    if len(quadrants) != QUADRANTS:
        raise ValueError(f"need {QUADRANTS} quadrants to join, not {len(quadrants)}")
    curves = []
    for index in range(len(SEGMENTS)):
        parts = [quadrant[index] for quadrant in quadrants]
        for quadrant, part in enumerate(parts):
            lengths = {len(part[name]) for name in ("rise_ps", "fall_ps", "pair_rise_ps", "pair_fall_ps", "bang")}
            if lengths != {piphase.QUADRANT_CODES}:
                raise ValueError(f"segment {SEGMENTS[index]}: quadrant {quadrant} lacks codes")
        curves.append({"rise_ps": [phase for part in parts for phase in part["rise_ps"]],
                       "fall_ps": [phase for part in parts for phase in part["fall_ps"]],
                       "pair_rise_ps": [phase for part in parts for phase in part["pair_rise_ps"]],
                       "pair_fall_ps": [phase for part in parts for phase in part["pair_fall_ps"]],
                       "ci_ps": piphase.circular_mean_ps([phase for part in parts for phase in part["ci_phases_ps"]]),
                       "ci_rise_ps": float(np.median([width for part in parts for width in part["ci_rises_ps"]])),
                       "ci_fall_ps": float(np.median([width for part in parts for width in part["ci_falls_ps"]])),
                       "bang": [read for part in parts for read in part["bang"]],
                       "wake_ps": parts[0]["wake_ps"]})
    return curves


def interpolator_records(folder):
    return [Path(folder) / f"interpolator_{quadrant}.txt" for quadrant in range(QUADRANTS)]


def read_interpolator(paths, vdd, segments=SEGMENTS):
    """Per segment: CKPI rising and falling phase and the phases at which CKPI
    crosses CKPIB per code, local CKI phase, transistor bang-bang reading per
    code and interpolator settling after the enable.

    paths holds the records of quadrants 0 to 3 in turn. Phases are in ps
    after the bench's CKI source edge, from 0 to 800.
    """
    paths = list(paths)
    if len(paths) != QUADRANTS:
        raise ValueError(f"need the records of {QUADRANTS} quadrants, not {len(paths)}")
    return join_quadrants([read_quadrant(path, quadrant, vdd, segments) for quadrant, path in enumerate(paths)])


# bang-bang offsets

def slide_time(cycle):
    """Rising edge at the bench of the sliding CKPI clock in a cycle, before its buffer."""
    return CLOCK_START + EDGE / 2 + cycle * PERIOD + (SLIDE_START_PS + cycle * SLIDE_PS) * 1e-12


def bang_bang_deck(folder, header, netlist, vdd, segments=SEGMENTS):
    """Bang-bang flops of segments on the real clock input, clocked by a CKPI that slides SLIDE_PS a period.

    Each CKPI comes from a bench clock through 50 ohm and the interpolator's
    output stages, and drives the real load of its segment.
    """
    period = PERIOD + SLIDE_PS * 1e-12
    start = slide_time(0) - EDGE / 2
    stop = slide_time(SLIDE_CYCLES) + PERIOD / 2
    lines = _head(f"* bang-bang flop offsets of {_named(segments)}", header, netlist)
    lines += ["* supply", f"Vvddc vddc 0 {vdd}", ""]
    lines += clock_sources(vdd) + [""] + _clock_input() + [""]
    lines += ["* sliding CKPI",
              f"Vslide slide_src 0 PULSE(0 {vdd} {start:.6e} {EDGE:.1e} {EDGE:.1e} "
              f"{period / 2 - EDGE:.6e} {period:.6e})",
              f"Vslideb slideb_src 0 PULSE({vdd} 0 {start:.6e} {EDGE:.1e} {EDGE:.1e} "
              f"{period / 2 - EDGE:.6e} {period:.6e})", ""]
    for k in segments:
        lines += _clock_buffer(k, "slide_src", "slideb_src")
        lines += _clock_load(k, f"ci_{k} cib_{k}", f"cq_{k} cqb_{k}") + [""]
    lines += _static_data(vdd) + [""]

    saved = [f"v({node}_{k})" for k in segments for node in ("ci", "ckpi", "bb")]
    lines += transient(stop, saved, "bang_bang.txt")
    deck = Path(folder) / "bang_bang.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def offset_from_reads(phases_ps, reads):
    """Offset in ps at which a flop's reads turn from 0 to 1 as the CKPI phase grows.

    The reads must start and end with SLIDE_GUARD steady values and change
    exactly once, else the sweep missed the edge or the flop is not deciding.
    """
    phases = np.asarray(phases_ps, dtype=float)
    reads = np.asarray(reads)
    if phases.ndim != 1 or phases.shape != reads.shape or len(phases) < 2 * SLIDE_GUARD:
        raise ValueError("need matching phases and reads, at least two guards long")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("phases must grow through the sweep")
    if not np.all((reads == 0) | (reads == 1)):
        raise ValueError("reads must be 0 or 1")
    changes = np.nonzero(np.diff(reads) != 0)[0]
    if len(changes) != 1 or reads[0] != 0:
        raise ValueError(f"reads change {len(changes)} times and start at {reads[0]}; "
                         "expected one change from 0 to 1")
    last_zero = changes[0]
    if last_zero + 1 < SLIDE_GUARD or len(reads) - last_zero - 1 < SLIDE_GUARD:
        raise ValueError("the change from 0 to 1 lies too near the end of the sweep")
    return float((phases[last_zero] + phases[last_zero + 1]) / 2)


def read_bang_bang(path, vdd, segments=SEGMENTS):
    """Offset in ps of each segment's flop: it reads 1 when CKPI rises later than CKI plus this."""
    columns = ["time"] + [f"v({node}_{k})" for k in segments for node in ("ci", "ckpi", "bb")]
    waves = _load(path, columns)
    time = waves["time"]
    offsets = []
    for k in segments:
        ckpi = _swings(waves, f"v(ckpi_{k})", vdd, path)
        ci = _swings(waves, f"v(ci_{k})", vdd, path)
        ci_edges = piphase.crossings(time, ci, vdd / 2)
        rises = piphase.crossings(time, ckpi, vdd / 2)
        rises = rises[(rises > CLOCK_START + PERIOD) & (rises + UI < time[-1])]
        if len(rises) < 2 * SLIDE_GUARD:
            raise ValueError(f"{path}: segment {k} has too few CKPI edges")
        nearest = ci_edges[np.argmin(np.abs(rises[:, None] - ci_edges[None, :]), axis=1)]
        phases = (rises - nearest) * 1e12
        reads = (np.interp(rises + UI, time, waves[f"v(bb_{k})"]) > vdd / 2).astype(int)
        try:
            offsets.append(offset_from_reads(phases, reads))
        except ValueError as error:
            raise ValueError(f"{path}: segment {k}: {error}") from error
    return every_segment(offsets, segments)


# output path

def pair_edge(pair):
    """Rising edge at the bench of the CKPI clock that retimes a pair of bits."""
    return CLOCK_START + EDGE / 2 + (pair + 1) * PERIOD


def path_deck(folder, header, netlist, vdd, segments=SEGMENTS):
    """Retiming, muxes, SST, pads and channel of segments with the post tap off.

    SE and SO come from the bench through 50 ohm and change half a period
    before the CKPI edge that retimes them. The SST enable rises at
    PATH_EN_RISE, during the alternating lead.
    """
    pairs = len(PATTERN) // 2
    stop = pair_edge(pairs) + (STEP_SPAN_UI + 2) * UI
    lines = _head(f"* output paths of {_named(segments)}, post tap off", header, netlist,
                  ["benches/channel.sp"])
    # With the trapezoidal rule one mismatch sample at ss stopped on a time
    # step too small at an SST poly resistor behind the channel. Gear's rule
    # runs it, and moves every path delay of the typical run by the same 1.7 ps.
    lines.insert(-1, ".options method=gear")
    lines += ["* supplies", f"Vvddc vddc 0 {vdd}", f"Vvdda vdda 0 {vdd}", ""]

    lines += ["* CKPI clocks",
              f"Vck ck_src 0 PULSE(0 {vdd} {CLOCK_START:.6e} {EDGE:.1e} {EDGE:.1e} "
              f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
              f"Vckb ckb_src 0 PULSE({vdd} 0 {CLOCK_START:.6e} {EDGE:.1e} {EDGE:.1e} "
              f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})", ""]

    lines += ["* retiming data, through 50 ohm"]
    even = [(0.0, PATTERN[0])] + [(pair_edge(i) - UI - EDGE / 2, PATTERN[2 * i]) for i in range(pairs)]
    odd = [(0.0, PATTERN[1])] + [(pair_edge(i) - UI - EDGE / 2, PATTERN[2 * i + 1]) for i in range(pairs)]
    lines += [levels_pwl("se", "se_src", even, vdd), "Rse se_src se 50",
              levels_pwl("so", "so_src", odd, vdd), "Rso so_src so 50",
              "Cwse se 0 100f", "Cwso so 0 100f", ""]

    lines += ["* controls", levels_pwl("en", "en", [(0.0, 0), (PATH_EN_RISE, 1)], vdd),
              "Vlow low 0 0", f"Vhigh high 0 {vdd}", ""]

    for k in segments:
        s = f"_{k}"
        lines += _clock_buffer(k, "ck_src", "ckb_src")
        lines += _clock_load(k, "high low", "high low")
        lines += [f"* driver, pads and channel of segment {k}",
                  f"Xsst{s} main{s} mainb{s} post{s} postb{s} low low low low low low en "
                  f"padp{s} padn{s} vddc vdda 0 sst",
                  f"Xpadp{s} padp{s} vdda 0 pad", f"Xpadn{s} padn{s} vdda 0 pad",
                  f"Cwpadp{s} padp{s} 0 20f", f"Cwpadn{s} padn{s} 0 20f",
                  f"Xch{s} padp{s} padn{s} elp{s} eln{s} channel", ""]

    saved = [f"v({node}_{k})" for k in segments for node in ("ckpi", "ckpib", "elp", "eln")]
    lines += transient(stop, saved, "path.txt")
    deck = Path(folder) / "path.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def launch_edges(rises, falls, count):
    """CKPI edge that launches each bit, from the edges that retime each pair.

    Pair i is retimed on rising edge i. Its even bit leaves on the falling
    edge after that and its odd bit on rising edge i + 1.
    """
    edges = []
    for j in range(count):
        pair = j // 2
        if j % 2 == 0:
            after = falls[falls > rises[pair]]
            if len(after) == 0:
                raise ValueError(f"no falling CKPI edge after the edge that retimes bit {j}")
            edges.append(after[0])
        else:
            if pair + 1 >= len(rises):
                raise ValueError(f"no rising CKPI edge to launch bit {j}")
            edges.append(rises[pair + 1])
    return np.asarray(edges)


def _zero_crossing(time, v, low, high, rising):
    """First zero crossing of v in one direction between two instants, or None."""
    first, last = np.searchsorted(time, [low, high])
    t, y = time[first:last], v[first:last]
    above = y > 0
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if len(index) == 0:
        return None
    i = index[0]
    return float(t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def read_path(path, vdd, segments=SEGMENTS):
    """Per segment: path delay per class, step response, levels, wake of the driver and fit error.

    Delays run from the CKPI edge that launches a bit (rising for odd bits,
    falling for even bits), where CKPI crosses CKPIB, to the zero crossing at
    the electrode input, in ps.
    The step response is the mean of the clean rising and falling steps, each
    aligned on its own zero crossing, in volts from 0 up to the full swing.
    """
    columns = ["time"] + [f"v({node}_{k})" for k in segments for node in ("ckpi", "ckpib", "elp", "eln")]
    waves = _load(path, columns)
    time = waves["time"]
    bits = np.asarray(PATTERN)
    count = len(bits)
    dt = 1e-12
    span = np.arange(-STEP_PRE_UI * UI, STEP_SPAN_UI * UI + dt / 2, dt)

    results = []
    for k in segments:
        ckpi = _swings(waves, f"v(ckpi_{k})", vdd, path)
        ckpib = _swings(waves, f"v(ckpib_{k})", vdd, path)
        v = waves[f"v(elp_{k})"] - waves[f"v(eln_{k})"]
        rises = pair_crossings(time, ckpi, ckpib)
        falls = pair_crossings(time, ckpi, ckpib, rising=False)
        rises = rises[rises > pair_edge(0) - UI]
        launches = launch_edges(rises, falls, count + 1)

        # crossings of every transition in the measured part
        delays = {name: [] for name in eye.CLASSES}
        crossing = {}
        for j in range(MEASURED_FROM + 1, count):
            if bits[j] == bits[j - 1]:
                continue
            rising = bool(bits[j])
            found = _zero_crossing(time, v, launches[j], launches[j] + PERIOD, rising)
            if found is None:
                raise ValueError(f"{path}: segment {k} bit {j} has no crossing within a period of its launch")
            crossing[j] = found
            delays[eye.bit_class(bits, j)].append((found - launches[j]) * 1e12)
        missing = [name for name, values in delays.items() if not values]
        if missing:
            raise ValueError(f"{path}: segment {k} has no crossing of class {', '.join(missing)}")
        delay = {name: float(np.mean(values)) for name, values in delays.items()}

        # decisions in the middle of each bit must match what was sent
        centres = launches[:count] + np.mean(list(delay.values())) * 1e-12 + UI / 2
        if centres[-1] > time[-1]:
            raise ValueError(f"{path}: record ends before the last bit")
        measured = np.interp(centres, time, v)
        wrong = np.nonzero((measured > 0)[MEASURED_FROM:] != bits[MEASURED_FROM:].astype(bool))[0]
        if len(wrong):
            raise ValueError(f"{path}: segment {k} decides {len(wrong)} measured bits wrong, "
                             f"first at bit {MEASURED_FROM + wrong[0]}")

        # steps after and before runs of RUN_BITS like bits
        steps = []
        for j, at in crossing.items():
            before, after = bits[j - RUN_BITS:j], bits[j:j + RUN_BITS]
            if j - RUN_BITS < MEASURED_FROM or len(after) < RUN_BITS or at + span[-1] > time[-1]:
                continue
            if np.all(before == before[0]) and np.all(after == after[0]):
                wave = np.interp(at + span, time, v)
                steps.append(wave - wave[0] if bits[j] else wave[0] - wave)
        if len(steps) < 4:
            raise ValueError(f"{path}: segment {k} has {len(steps)} clean steps, expected at least 4")
        step = np.mean(steps, axis=0)
        low = float(np.mean([np.interp(at - UI / 2, time, v) for j, at in crossing.items() if bits[j]]))
        high = float(np.mean([np.interp(at - UI / 2, time, v) for j, at in crossing.items() if not bits[j]]))

        # The driver is awake from the first lead bit after the enable from
        # which every bit is right by a quarter of the least measured level.
        signs = np.where(bits == 1, 1.0, -1.0)
        margin = signs * measured
        least = margin[MEASURED_FROM:].min()
        en_mid = PATH_EN_RISE + EDGE / 2
        after_en = np.nonzero(centres > en_mid)[0]
        bad = after_en[margin[after_en] < least / 4]
        first = after_en[0] if len(bad) == 0 else bad[-1] + 1
        if first >= MEASURED_FROM:
            raise ValueError(f"{path}: segment {k} driver is not awake by the measured bits")

        result = {"delay_ps": delay, "step_v": [float(x) for x in step],
                  "step_start_ps": float(span[0] * 1e12), "step_dt_ps": dt * 1e12,
                  "low_v": low, "high_v": high, "driver_wake_ps": float((centres[first] - en_mid) * 1e12)}

        # the record again by superposition, with its own launch edges
        launches_ps = launches * 1e12
        crossings = eye.transition_times(bits, launches_ps, delay)
        model = eye.superpose(result, bits, crossings, centres * 1e12)
        result["fit_error_v"] = float(np.max(np.abs(model - measured)[MEASURED_FROM:]))
        results.append(result)
    return every_segment(results, segments)


def simulate(folder, header, netlist, vdd, jobs, extra=()):
    """Writes and runs the block decks, at most `jobs` at a time, and reads them.

    Decks already written can ride along in extra and run in the same batch.
    Returns curves, offsets_ps and paths, one entry a segment, the segments
    that the decks simulated, and the CPU seconds of each deck.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    segments = simulated_segments(header)

    # longest first, so that the short decks fill in behind the quadrants
    decks = [interpolator_deck(folder, header, netlist, vdd, quadrant, segments) for quadrant in range(QUADRANTS)]
    decks += [path_deck(folder, header, netlist, vdd, segments),
              bang_bang_deck(folder, header, netlist, vdd, segments)]
    cpu = run_decks(decks + list(extra), jobs)
    return {"curves": read_interpolator(interpolator_records(folder), vdd, segments),
            "offsets_ps": read_bang_bang(folder / "bang_bang.txt", vdd, segments),
            "paths": read_path(folder / "path.txt", vdd, segments),
            "segments": list(segments),
            "cpu_s": cpu}


def vdd_from_environment():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise ValueError("SIGNOFF_VDD is not set")
    vdd = float(value)
    if not math.isfinite(vdd) or not 1.0 < vdd < 2.5:
        raise ValueError(f"SIGNOFF_VDD out of range: {value}")
    return vdd
