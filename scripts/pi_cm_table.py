#!/usr/bin/env python3
"""Tables of the current-mode interpolator's sign-off runs, from their post logs."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from crossed_table import FIGURE_LINE, printed_value, run_status  # noqa: E402
from sim.pisweep import hold_difference_ps, supply_shift_ps_per_mv  # noqa: E402

# points table, figures in column order with their goals (at most)
FIGURES = ["inl_deg", "dnl_ps", "span3_ps", "span4_ps", "span7_ps", "span8_ps", "duty_pct", "duty_range_pct",
           "pair_cross_pct", "missed_edges", "amplitude_mv", "crossing_slope_mv_ps", "power_mw"]
GOALS = {"inl_deg": 4.5, "dnl_ps": 8.0, "span3_ps": 8.0, "span4_ps": 8.0, "span7_ps": 8.0, "span8_ps": 8.0,
         "duty_pct": 1.0, "duty_range_pct": 0.6, "pair_cross_pct": 5.0, "missed_edges": 0.0}

# The present cell's bench has no summing nodes, and a post run with --holds
# alone prints the missed edges and no sweep figure, so neither is held to
# the figures it cannot print.
PRESENT_BENCH = "pi_present"
SUMMING_FIGURES = {"amplitude_mv", "crossing_slope_mv_ps"}
HOLDS_FIGURES = {"missed_edges"}

ENABLE_RUN = "tt_enable"
ENABLE_FIGURES = ["enable_duty_first_pct", "enable_duty_measured_pct", "enable_duty_last_pct",
                  "enable_duty_shift_pct"]
SHIFT_GOAL_PCT = 0.1

HOLD_RUNS = {"tt": ("tt_hold2", "tt_hold3"), "ss": ("ss_hold2", "ss_hold3")}
HOLD_GOAL_PS = 0.5

# runs at 1.78 and 1.82 V
SUPPLY_RUNS = {"current-mode": ("tt_vdd178", "tt_vdd182"), "present": ("present_vdd178", "present_vdd182")}
SUPPLY_STEP_MV = 40.0

CODES_LINE = re.compile(r"^\s*([A-Za-z_]\w*):\s+(\S.*)$")


class Post:
    """Figures and per-code lists that one post.log printed, as text."""

    def __init__(self, path):
        self.path = path
        self.figures, self.lists = {}, {}
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                self.figures.setdefault(match.group(1), []).append(match.group(2))
                continue
            match = CODES_LINE.match(line)
            if match:
                self.lists.setdefault(match.group(1), []).append(match.group(2).split())

    def figure(self, name):
        """Value of a figure, or None and what is wrong with it."""
        value, problem = printed_value(self.figures, name)
        if problem == "not printed":
            return None, "missing"
        return value, problem

    def codes(self, name):
        """The 32 values of a per-code line."""
        printed = self.lists.get(name)
        if not printed:
            raise ValueError(f"{self.path}: no {name} line")
        if len(printed) > 1:
            raise ValueError(f"{self.path}: {name} printed {len(printed)} times")
        try:
            values = [float(text) for text in printed[0]]
        except ValueError:
            raise ValueError(f"{self.path}: {name} has a value that is not a number") from None
        if len(values) != 32 or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{self.path}: {name} needs 32 finite values, not {len(values)}")
        return values


def run_names(runs):
    names = {path.name[:-3] for path in runs.glob("*.rc")}
    names |= {path.name for path in runs.iterdir() if path.is_dir() and (path / "spec").is_dir()}
    return sorted(names)


def exit_status(runs, name):
    """Exit status text of a run and what failed, or None when it exited 0."""
    code, problem = run_status(runs, name)
    if problem == "not run":
        return "none", "no exit status"
    if problem:
        return "unreadable", "unreadable exit status"
    return str(code), None if code == 0 else f"signoff exited with {code}"


def post_logs(runs, name):
    """Bench, point and post.log of each point of a run."""
    return [(path.parent.parent.name, path.parent.name, path)
            for path in sorted((runs / name / "spec").glob("*/*/post.log"))]


def single_post(runs, name):
    """The post.log of a run of one point, raising ValueError with what is wrong."""
    if not (runs / f"{name}.rc").is_file() and not (runs / name).is_dir():
        raise ValueError(f"run `{name}` is missing")
    status, failure = exit_status(runs, name)
    if failure:
        raise ValueError(f"run `{name}` failed ({failure})")
    logs = post_logs(runs, name)
    if len(logs) != 1:
        raise ValueError(f"run `{name}` has {len(logs)} post.log files, not one")
    return Post(logs[0][2])


def number_text(value):
    return f"{value:g}"


def point_row(run, bench, point, status, post):
    """Cells of one point, and the figures that could not be read."""
    holds_only = "last_phases_ps" in post.lists and "phases_ps" not in post.lists
    cells, misses, unreadable = [], [], []
    for name in FIGURES:
        expected = not (bench == PRESENT_BENCH and name in SUMMING_FIGURES) \
            and not (holds_only and name not in HOLDS_FIGURES)
        value, problem = post.figure(name)
        if problem == "missing" and not expected:
            cells.append("n/a")
        elif problem:
            cells.append(problem)
            misses.append(f"{name} ({problem})")
            if problem != "missing":
                unreadable.append(f"{post.path}: {name} {problem}")
        else:
            cells.append(number_text(value))
            if name in GOALS and value > GOALS[name]:
                misses.append(name)
    return [f"`{run}`", f"`{bench}`", f"`{point}`", status] + cells + [", ".join(misses) or "none"], unreadable


def points_section(runs):
    """Markdown of the points table and the failures it holds."""
    lines = ["## Points", "",
             "Each row is one point of one run. A figure that a point does not print counts as a miss, "
             "except the summing node figures of the present cell's `pi` bench and the sweep figures of a "
             "run that printed only its holds, shown as n/a.", "",
             "| Run | Bench | Point | Exit | " + " | ".join(FIGURES) + " | Misses |",
             "|" + "---|" * (len(FIGURES) + 5),
             "| goal | | | 0 | " + " | ".join(f"≤ {GOALS[name]:g}" if name in GOALS else "" for name in FIGURES)
             + " | |"]
    failures = []
    names = run_names(runs)
    if not names:
        failures.append(f"no run in {runs}")
        lines += ["", f"There is no run in `{runs}`."]
        return lines, failures

    blank = [""] * len(FIGURES)
    for name in names:
        status, failure = exit_status(runs, name)
        logs = post_logs(runs, name)
        if failure:
            failures.append(f"run `{name}`: {failure}")
            status = f"{status}, failed ({failure})"
        if not logs:
            failures.append(f"run `{name}`: no post.log")
            lines.append("| " + " | ".join([f"`{name}`", "", "", status] + blank + ["failed, no post.log"]) + " |")
            continue
        for bench, point, path in logs:
            row, unreadable = point_row(name, bench, point, status, Post(path))
            failures += unreadable
            lines.append("| " + " | ".join(row) + " |")
    return lines, failures


def enable_section(runs):
    lines = ["## Enable", "",
             f"The ckpi duty cycle of code 0 in run `{ENABLE_RUN}`: the first whole pulse after the enable, the "
             f"first pulse that the sweep measures and the last one before the first code change. The shift is "
             f"from the measured pulse to the last, and its goal is at most {SHIFT_GOAL_PCT:g} % either way.",
             ""]
    try:
        post = single_post(runs, ENABLE_RUN)
        values = {}
        for name in ENABLE_FIGURES:
            value, problem = post.figure(name)
            if problem:
                raise ValueError(f"{post.path}: {name} {problem}")
            values[name] = value
    except ValueError as error:
        return lines + [f"The enable figures cannot be given: {error}."], [str(error)]
    shift = values["enable_duty_shift_pct"]
    verdict = "met" if abs(shift) <= SHIFT_GOAL_PCT else "missed"
    lines += ["| Run | First pulse (%) | Measured pulse (%) | Last pulse (%) | Shift (%) | Goal |",
              "|---|---|---|---|---|---|",
              f"| `{ENABLE_RUN}` | {values['enable_duty_first_pct']:g} | {values['enable_duty_measured_pct']:g} "
              f"| {values['enable_duty_last_pct']:g} | {shift:g} | {verdict} |"]
    return lines, []


def holds_section(runs):
    lines = ["## Holds", "",
             "The largest difference between the runs of two and of three periods a code, of the last ckpi "
             "rising edge of each code's first run and of its last falling edge, each wrapped into half a "
             f"period either side. The goal is at most {HOLD_GOAL_PS:g} ps.", "",
             "| Process | Runs | Rising edges (ps) | Falling edges (ps) | Goal |", "|---|---|---|---|---|"]
    failures = []
    for process, (short, long) in HOLD_RUNS.items():
        runs_text = f"`{short}`, `{long}`"
        try:
            first, second = single_post(runs, short), single_post(runs, long)
            rising = hold_difference_ps(first.codes("last_phases_ps"), second.codes("last_phases_ps"))
            falling = hold_difference_ps(first.codes("last_falls_ps"), second.codes("last_falls_ps"))
        except ValueError as error:
            failures.append(str(error))
            lines.append(f"| {process} | {runs_text} | not given | not given | failed: {error} |")
            continue
        verdict = "met" if max(rising, falling) <= HOLD_GOAL_PS else "missed"
        lines.append(f"| {process} | {runs_text} | {rising:.2f} | {falling:.2f} | {verdict} |")
    return lines, failures


def supply_section(runs):
    lines = ["## Supply", "",
             f"The ckpi phase shift from 1.78 V to 1.82 V at tt, over the {SUPPLY_STEP_MV:g} mV between them, "
             "wrapped into half a period either side. The mean is signed and positive when the phase moves "
             "later with the supply.", "",
             "| Cell | Runs | Mean (ps/mV) | Largest magnitude (ps/mV) |", "|---|---|---|---|"]
    failures = []
    for cell, (low, high) in SUPPLY_RUNS.items():
        runs_text = f"`{low}`, `{high}`"
        try:
            mean, largest = supply_shift_ps_per_mv(single_post(runs, low).codes("phases_ps"),
                                                   single_post(runs, high).codes("phases_ps"), SUPPLY_STEP_MV)
        except ValueError as error:
            failures.append(str(error))
            lines.append(f"| {cell} | {runs_text} | not given | failed: {error} |")
            continue
        lines.append(f"| {cell} | {runs_text} | {mean:+.4f} | {largest:.4f} |")
    return lines, failures


def document(runs):
    """Markdown of all sections, and every failure found on the way."""
    lines = [f"This file is generated by scripts/pi_cm_table.py from {runs}.", ""]
    failures = []
    for section in (points_section, enable_section, holds_section, supply_section):
        section_lines, section_failures = section(runs)
        lines += section_lines + [""]
        failures += section_failures
    return "\n".join(lines), failures


def main(argv):
    if len(argv) != 3:
        print("usage: pi_cm_table.py RUNS_DIR OUT.md", file=sys.stderr)
        return 2
    runs, out = Path(argv[1]), Path(argv[2])
    if not runs.is_dir():
        print(f"pi_cm_table: {runs} is not a folder", file=sys.stderr)
        return 1
    text, failures = document(runs)
    out.write_text(text)
    for failure in failures:
        print(f"pi_cm_table: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
