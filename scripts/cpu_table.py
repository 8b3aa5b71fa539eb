#!/usr/bin/env python3
"""CPU minutes of a whole sign-off by bench, from the figures each bench run printed."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossed_table import printed_value, read_printed  # noqa: E402

CPU_FIGURE = "cpu_s"


def read_steps(path):
    """CPU seconds of each step that .ci/run timed, as name and seconds a line."""
    steps = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            seconds = float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: expected a step name and its CPU seconds, not {line!r}") from None
        if not seconds >= 0:
            raise ValueError(f"{path}:{number}: CPU seconds must not be negative")
        if words[0] in steps:
            raise ValueError(f"{path}:{number}: step {words[0]} is timed twice")
        steps[words[0]] = seconds
    return steps


def bench_runs(folder):
    """CPU seconds of every run under a signoff output folder, by (part, bench).

    part is "spec" for the sign-off's own runs and "fault NAME" for a planted
    fault's. Runs that printed no readable CPU figure come back apart.
    """
    folder = Path(folder)
    found, missing = {}, []
    places = [("spec", folder / "spec")]
    places += [(f"fault {fault.name}", fault / "run" / "spec")
               for fault in sorted((folder / "faults").glob("*")) if fault.is_dir()]
    for part, spec in places:
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                value, problem = printed_value(read_printed(run), CPU_FIGURE)
                if problem:
                    missing.append(f"{run}: {CPU_FIGURE} {problem}")
                    continue
                found.setdefault((part, bench.name), {})[run.name] = value
    return found, missing


def table(configurations, steps):
    """Rows of the table and the lines that report what could not be read."""
    rows, problems = [], []
    for name, folder in configurations:
        runs, missing = bench_runs(folder)
        problems += missing
        if not runs and not missing:
            problems.append(f"{folder}: no bench run found")
        benches = 0.0
        for (part, bench), by_run in sorted(runs.items(), key=lambda item: (item[0][0] != "spec", item[0])):
            total = sum(by_run.values())
            benches += total
            label = f"`{bench}`" if part == "spec" else f"`{bench}`, {part}"
            rows.append((f"{name}: {label}", len(by_run), total / 60))
        step = f"signoff_{name}"
        if step in steps:
            rows.append((f"{name}: signoff's own work and the post scripts", None, (steps[step] - benches) / 60))
        else:
            problems.append(f"no CPU time for step {step}")
    for step, seconds in steps.items():
        if not step.startswith("signoff_"):
            rows.append((step, None, seconds / 60))
    return rows, problems


def markdown(rows):
    lines = ["| Part | Runs | CPU minutes |", "|---|---|---|"]
    for label, count, minutes in rows:
        lines.append(f"| {label} | {'' if count is None else count} | {minutes:.1f} |")
    lines.append(f"| total | | {sum(minutes for _, _, minutes in rows):.1f} |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configurations", nargs="+", metavar="NAME=FOLDER",
                        help="a configuration's name and its signoff output folder")
    parser.add_argument("--steps", required=True, help="file of step names and CPU seconds")
    options = parser.parse_args(arguments)
    configurations = []
    for text in options.configurations:
        name, _, folder = text.partition("=")
        if not name or not folder:
            parser.error(f"expected NAME=FOLDER, not {text!r}")
        configurations.append((name, Path(folder)))
    try:
        rows, problems = table(configurations, read_steps(options.steps))
    except (OSError, ValueError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(markdown(rows))
    for problem in problems:
        print(f"cpu_table: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
