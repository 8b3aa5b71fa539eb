#!/usr/bin/env python3
"""Table of the crossed-corner runs for doc/crossed_corners.md."""

import csv
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Every figure that the short benches print. A figure missing from a run fails.
FIGURES = {
    "ser10": ["t_ser_ps", "t_ser_min_ps", "loop_slack_ps"],
    "retime": ["setup_ps", "hold_ps", "clk_to_mux_ps"],
    "pi": ["inl_deg", "span4_ps", "span8_ps", "dnl_ps", "duty_pct", "duty_range_pct", "missed_edges"],
    "driver": ["deemph_off_db", "deemph_max_db"],
    "rl": ["s11_db"],
    "model": ["offset_1_ps", "offset_2_ps", "offset_3_ps", "train_us", "stuck_flagged",
              "launch_error_ui"],
}

START = "<!-- crossed table start -->"
END = "<!-- crossed table end -->"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def load_rows(path):
    """Rows of a configuration and of every file it includes."""
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        rows += load_rows(ROOT / include)
    return rows


def own_corners(path):
    return list(tomllib.loads(path.read_text()).get("corner", []))


def figure_rows(rows):
    """Rows that hold one run of one bench at the corner's own conditions, by figure.

    A row with `at` is judged on runs at other temperatures or supplies, which
    signoff records under another place than the corner's name.
    """
    found = {}
    for row in rows:
        if row.get("samples") or row.get("stretch") or row.get("at"):
            continue
        found.setdefault(row["figure"], []).append(row)
    return found


def limit_words(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts)


def limit_text(row):
    return f"{row['name']}: " + limit_words(row)


def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text}")
    return value


def read_values(path, corner):
    """Row values of one corner from signoff's values.csv, or an error text."""
    if not path.is_file():
        return None, "no values.csv"
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            return None, "values.csv has no row, where and value columns"
        for line in reader:
            if line["where"] != corner:
                continue
            try:
                value = number(line["value"])
            except (TypeError, ValueError):
                return None, f"values.csv: unreadable value for {line['row']}"
            if values.get(line["row"], value) != value:
                return None, f"values.csv: two values for {line['row']}"
            values[line["row"]] = value
    return values, None


def read_printed(folder):
    """Figures printed by a bench run and its post script, by name."""
    printed = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                printed.setdefault(match.group(1), []).append(match.group(2))
    return printed


def printed_value(printed, name):
    texts = printed.get(name)
    if not texts:
        return None, "not printed"
    try:
        values = {number(text) for text in texts}
    except ValueError:
        return None, "unreadable"
    if len(values) != 1:
        return None, "printed twice with different values"
    return values.pop(), None


def run_status(runs, corner):
    path = runs / f"{corner}.rc"
    if not path.is_file():
        return None, "not run"
    try:
        return int(path.read_text().strip()), None
    except ValueError:
        return None, "unreadable exit code"


def judge_corner(runs, corner, rows_by_figure):
    """Cells of one corner, keyed by (bench, figure): (value, verdict, note)."""
    code, run_error = run_status(runs, corner)
    values, values_error = read_values(runs / corner / "spec" / "values.csv", corner)
    cells = {}
    for bench, names in FIGURES.items():
        printed = read_printed(runs / corner / "spec" / bench / corner)
        bench_rows = [row for name in names for row in rows_by_figure.get(f"{bench}.{name}", [])]
        recorded = values is not None and all(row["name"] in values for row in bench_rows)
        for name in names:
            rows = rows_by_figure.get(f"{bench}.{name}", [])
            if values is None:
                value, error = None, values_error
            elif rows and all(row["name"] in values for row in rows):
                value, error = values[rows[0]["name"]], None
            elif rows:
                value, error = None, "no value in values.csv"
            else:
                # A voided run can leave figures in its log, so a figure without
                # a row counts only when signoff kept the bench's row values.
                value, error = printed_value(printed, name)
                if not error and not recorded:
                    error = "bench has no row values"

            if run_error or error:
                cells[(bench, name)] = (value, "failed", run_error or error)
            elif not rows:
                cells[(bench, name)] = (value, "no row", None)
            elif all(meets(row, value) for row in rows):
                cells[(bench, name)] = (value, "met", None)
            else:
                cells[(bench, name)] = (value, "missed", None)

    # signoff sim exits 1 when a row is missed, so only an exit that no cell
    # explains fails the whole corner.
    explained = any(verdict in ("missed", "failed") for _, verdict, _ in cells.values())
    if code and not explained:
        run_error = f"signoff exited with {code} and every figure reads well"
        cells = {key: (value, "failed", run_error) for key, (value, _, _) in cells.items()}
    return code, run_error, cells


def corner_text(corner):
    passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, {passives}"


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "spice"], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    if changed:
        return f"revision {head} with local changes to spice/"
    return f"revision {head}"


def run_date(runs, corners):
    stamps = [(runs / f"{c['name']}.rc").stat().st_mtime for c in corners
              if (runs / f"{c['name']}.rc").is_file()]
    if not stamps:
        return "no date (no run finished)"
    return datetime.fromtimestamp(max(stamps), timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def format_cell(value, verdict, note):
    text = "none" if value is None else f"{value:g}"
    if note:
        return f"{text}, {verdict} ({note})"
    return f"{text}, {verdict}"


def table(config, runs):
    corners = own_corners(config)
    if not corners:
        raise ValueError(f"{config}: no corners of its own")
    rows = load_rows(config)
    rows_by_figure = figure_rows(rows)
    results = [judge_corner(runs, corner["name"], rows_by_figure) for corner in corners]

    lines = [
        f"Schematic runs finished {run_date(runs, corners)} at {revision()}.",
        "",
        "| Corner | Process, supply, temperature, passives | signoff exit |",
        "|---|---|---|",
    ]
    for corner, (code, run_error, _) in zip(corners, results):
        status = "none" if code is None else str(code)
        if run_error:
            status += f" ({run_error})"
        lines.append(f"| `{corner['name']}` | {corner_text(corner)} | {status} |")

    lines += [
        "",
        "| Bench | Figure | Row and limit | " + " | ".join(f"`{c['name']}`" for c in corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    failed = 0
    for bench, names in FIGURES.items():
        for name in names:
            rows = rows_by_figure.get(f"{bench}.{name}", [])
            limit = ", ".join(limit_text(row) for row in rows) or "none"
            cells = [result[2][(bench, name)] for result in results]
            failed += sum(verdict == "failed" for _, verdict, _ in cells)
            lines.append(f"| `{bench}` | `{name}` | {limit} | "
                         + " | ".join(format_cell(*cell) for cell in cells) + " |")
    return "\n".join(lines), failed


def replace_section(text, section):
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise ValueError(f"the document needs one '{START}' line and one '{END}' line after it")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    return f"{head}{START}\n{section}\n{END}{tail}"


def main(argv):
    if len(argv) != 4:
        print("usage: crossed_table.py CONFIG RUN_FOLDER DOCUMENT", file=sys.stderr)
        return 2
    config, runs, document = Path(argv[1]), Path(argv[2]), Path(argv[3])
    section, failed = table(config, runs)
    document.write_text(replace_section(document.read_text(), section))
    if failed:
        print(f"crossed_table: {failed} figures failed to run, see {document}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
