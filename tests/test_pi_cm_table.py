import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import pi_cm_table  # noqa: E402

PHASES = [(40.0 + 25.0 * code) % 800.0 for code in range(32)]
FALLS = [phase + 360.0 for phase in PHASES]

# a point that meets every goal
PASSING = {"inl_deg": "3.2", "dnl_ps": "4.1", "span3_ps": "5.0", "span4_ps": "5.5", "span7_ps": "6.0",
           "span8_ps": "6.5", "duty_pct": "0.4", "duty_range_pct": "0.3", "pair_cross_pct": "2.0",
           "missed_edges": "0", "amplitude_mv": "212.5", "crossing_slope_mv_ps": "1.234", "power_mw": "1.9"}


def codes_line(name, values):
    return f"{name}: " + " ".join(f"{value:.2f}" for value in values)


def sweep_log(phases=PHASES, summing=True, enable=None, **changes):
    """post.log of pi_post on the sweep, enable a (measured, last) duty pair."""
    figures = {**PASSING, **changes}
    if not summing:
        del figures["amplitude_mv"], figures["crossing_slope_mv_ps"]
    lines = ["quadrature_error_ps = 1.20", codes_line("phases_ps", phases), codes_line("duty_by_code_pct", [50.0] * 32)]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    if enable:
        measured, last = enable
        lines += [f"enable_duty_first_pct = {measured - 1.0:.3f}", f"enable_duty_measured_pct = {measured:.3f}",
                  f"enable_duty_last_pct = {last:.3f}", f"enable_duty_shift_pct = {last - measured:.3f}"]
    return "\n".join(lines) + "\n"


def holds_log(phases=PHASES, falls=FALLS):
    return "\n".join(["quadrature_error_ps = 1.20", "missed_edges = 0", codes_line("last_phases_ps", phases),
                      codes_line("last_falls_ps", falls)]) + "\n"


def write_run(runs, name, text, bench="pi_cm", corner=None):
    """A run that exited 0, as signoff lays it out, its one point named after the corner."""
    folder = runs / name / "spec" / bench / (corner or name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(text)
    (runs / f"{name}.rc").write_text("0\n")


def moved(values, shifts):
    values = list(values)
    for code, shift in shifts.items():
        values[code] += shift
    return values


def write_runs(runs, supply_shift=2.0, enable=(50.3, 50.25), **changes):
    """Every run the tables read. The runs of three periods a code move two last
    rising edges by 0.3 and -0.2 ps and a falling one by -0.4 ps, and the higher
    supply the current-mode phases by supply_shift ps and the present ones by -1 ps."""
    write_run(runs, "tt", sweep_log(**changes))
    write_run(runs, "present", sweep_log(summing=False), bench="pi_present", corner="tt")
    write_run(runs, "tt_enable", sweep_log(enable=enable))
    for process in ("tt", "ss"):
        write_run(runs, f"{process}_hold2", holds_log(), bench="pi_cm_hold")
        write_run(runs, f"{process}_hold3", holds_log(moved(PHASES, {5: 0.3, 9: -0.2}), moved(FALLS, {20: -0.4})),
                  bench="pi_cm_hold")
    write_run(runs, "tt_vdd178", sweep_log())
    write_run(runs, "tt_vdd182", sweep_log([phase + supply_shift for phase in PHASES]))
    write_run(runs, "present_vdd178", sweep_log(summing=False), bench="pi_present", corner="tt_vdd178")
    write_run(runs, "present_vdd182", sweep_log([phase - 1.0 for phase in PHASES], summing=False), bench="pi_present",
              corner="tt_vdd182")


def make_table(runs, capsys):
    """Exit code, tables by section and what was printed on stderr."""
    out = runs.parent / "pi_cm.md"
    code = pi_cm_table.main(["pi_cm_table.py", str(runs), str(out)])
    text = out.read_text()
    return code, {heading: table(text, heading) for heading in ("Points", "Enable", "Holds", "Supply")}, \
        capsys.readouterr().err


def table(text, heading):
    """Rows of the table under a heading, keyed by their first cell, each a dict by column."""
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section.splitlines() if line.startswith("|")]
    if not rows:
        return {}
    return {row[0]: dict(zip(rows[0], row)) for row in rows[2:]}


def test_passing_runs(tmp_path):
    runs = tmp_path / "runs"
    write_runs(runs)
    out = tmp_path / "pi_cm.md"
    made = subprocess.run([sys.executable, str(ROOT / "scripts" / "pi_cm_table.py"), str(runs), str(out)],
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    text = out.read_text()

    points = table(text, "Points")
    assert points["`tt`"]["inl_deg"] == "3.2"
    assert points["`tt`"]["amplitude_mv"] == "212.5"
    assert points["`tt`"]["Misses"] == "none"
    assert points["`present`"]["Bench"] == "`pi_present`"
    assert points["`present`"]["amplitude_mv"] == "n/a"
    assert points["`present`"]["Misses"] == "none"
    assert points["`tt_hold2`"]["inl_deg"] == "n/a"
    assert points["`tt_hold2`"]["missed_edges"] == "0"

    assert table(text, "Enable")["`tt_enable`"] == {
        "Run": "`tt_enable`", "First pulse (%)": "49.3", "Measured pulse (%)": "50.3", "Last pulse (%)": "50.25",
        "Shift (%)": "-0.05",
        "Goal": "met"}
    holds = table(text, "Holds")
    assert [holds[process][column] for process in ("tt", "ss")
            for column in ("Rising edges (ps)", "Falling edges (ps)", "Goal")] == \
        ["0.30", "0.40", "met", "0.30", "0.40", "met"]
    supply = table(text, "Supply")
    assert supply["current-mode"]["Mean (ps/mV)"] == "+0.0500"
    assert supply["present"]["Mean (ps/mV)"] == "-0.0250"
    assert supply["present"]["Largest magnitude (ps/mV)"] == "0.0250"


@pytest.mark.parametrize("swap", [False, True])
def test_hold_differences_in_both_orders(tmp_path, capsys, swap):
    # the largest magnitude, whichever run holds the later edge
    runs = tmp_path / "runs"
    write_runs(runs)
    edges = [holds_log(), holds_log(moved(PHASES, {5: 0.2, 9: -0.6}), moved(FALLS, {31: 0.3}))]
    if swap:
        edges.reverse()
    write_run(runs, "tt_hold2", edges[0], bench="pi_cm_hold")
    write_run(runs, "tt_hold3", edges[1], bench="pi_cm_hold")
    code, tables, _ = make_table(runs, capsys)
    assert code == 0
    assert tables["Holds"]["tt"]["Rising edges (ps)"] == "0.60"
    assert tables["Holds"]["tt"]["Falling edges (ps)"] == "0.30"
    assert tables["Holds"]["tt"]["Goal"] == "missed"


def test_hold_difference_across_the_period_end(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_runs(runs)
    write_run(runs, "tt_hold2", holds_log(moved(PHASES, {3: 799.9 - PHASES[3]})), bench="pi_cm_hold")
    write_run(runs, "tt_hold3", holds_log(moved(PHASES, {3: 0.15 - PHASES[3]})), bench="pi_cm_hold")
    code, tables, _ = make_table(runs, capsys)
    assert code == 0
    assert tables["Holds"]["tt"]["Rising edges (ps)"] == "0.25"


@pytest.mark.parametrize("shift, mean", [(2.0, "+0.0500"), (-4.0, "-0.1000")])
def test_supply_shift_sign(tmp_path, capsys, shift, mean):
    runs = tmp_path / "runs"
    write_runs(runs, supply_shift=shift)
    code, tables, _ = make_table(runs, capsys)
    assert code == 0
    assert tables["Supply"]["current-mode"]["Mean (ps/mV)"] == mean
    assert tables["Supply"]["current-mode"]["Largest magnitude (ps/mV)"] == mean[1:]


def test_goal_misses_are_marked(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_runs(runs, inl_deg="5.0", duty_pct="1.5", enable=(50.4, 50.2))
    code, tables, _ = make_table(runs, capsys)
    assert tables["Points"]["`tt`"]["inl_deg"] == "5"
    assert tables["Points"]["`tt`"]["Misses"] == "inl_deg, duty_pct"
    assert tables["Points"]["`tt_vdd178`"]["Misses"] == "none"
    assert tables["Enable"]["`tt_enable`"]["Shift (%)"] == "-0.2"
    assert tables["Enable"]["`tt_enable`"]["Goal"] == "missed"


def test_failed_run_fails(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_runs(runs)
    (runs / "tt.rc").write_text("1\n")
    code, tables, err = make_table(runs, capsys)
    assert code == 1
    assert tables["Points"]["`tt`"]["Exit"] == "1, failed (signoff exited with 1)"
    assert "`tt`" in err


def remove_run(runs, name):
    shutil.rmtree(runs / name)
    (runs / f"{name}.rc").unlink()


def edit_log(runs, name, old, new):
    path, = (runs / name / "spec").glob("*/*/post.log")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("damage, named", [
    (lambda runs: remove_run(runs, "ss_hold3"), "`ss_hold3` is missing"),
    (lambda runs: shutil.rmtree(runs / "tt_vdd182"), "`tt_vdd182`"),
    (lambda runs: shutil.rmtree(runs / "present"), "`present`"),
    (lambda runs: (runs / "tt_enable.rc").unlink(), "`tt_enable`"),
    (lambda runs: (runs / "tt.rc").write_text("done\n"), "`tt`"),
    (lambda runs: edit_log(runs, "tt", "inl_deg = 3.2", "inl_deg = 3.x"), "inl_deg"),
    (lambda runs: edit_log(runs, "tt", "inl_deg = 3.2", "inl_deg = 3.2\ninl_deg = 3.5"), "inl_deg"),
    (lambda runs: edit_log(runs, "tt_enable", "enable_duty_shift_pct", "enable_shift_pct"), "enable_duty_shift_pct"),
    (lambda runs: edit_log(runs, "tt_hold2", "last_falls_ps: 400.00 ", "last_falls_ps: "), "last_falls_ps"),
    (lambda runs: edit_log(runs, "tt_hold3", "last_phases_ps: 40.00", "last_phases_ps: 4o.00"), "last_phases_ps"),
    (lambda runs: edit_log(runs, "tt_vdd178", "phases_ps: 40.00", "phases_ps: nan"), "phases_ps"),
])
def test_missing_or_unparsed_input_fails(tmp_path, capsys, damage, named):
    runs = tmp_path / "runs"
    write_runs(runs)
    damage(runs)
    code, _, err = make_table(runs, capsys)
    assert code == 1
    assert named in err


def test_wrong_arguments_fail(tmp_path, capsys):
    assert pi_cm_table.main(["pi_cm_table.py", str(tmp_path)]) == 2
    assert pi_cm_table.main(["pi_cm_table.py", str(tmp_path / "absent"), str(tmp_path / "out.md")]) == 1
    (tmp_path / "runs").mkdir()
    code, tables, err = make_table(tmp_path / "runs", capsys)
    assert code == 1
    assert "no run" in err
