import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossed_table  # noqa: E402

CORNER = "slow_test"

CONFIG = f"""
include = "signoff/lane.limits.toml"

[[corner]]
name = "{CORNER}"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"
"""

ROWS = """\
[[spec]]
name = "slack"
figure = "ser10.loop_slack_ps"
min = 150

[[spec]]
name = "setup"
figure = "retime.setup_ps"
max = 50

[[spec]]
name = "mismatch"
figure = "retime.setup_ps"
max = 1
samples = 5

[[spec]]
name = "setup_cold"
figure = "retime.setup_ps"
max = 1
at = {temp = -40}
"""

PRINTED = {
    "ser10": "t_ser_ps = 348\nt_ser_min_ps = 326\n",
    "retime": "hold_ps = -4.8\nclk_to_mux_ps = 188.8\n",
    "pi": "inl_deg = 12.5\nspan4_ps = 39.8\nspan8_ps = 9.0\ndnl_ps = 25.4\nduty_pct = 22.7\n"
          "duty_range_pct = 1.2\nmissed_edges = 3\n",
    "driver": "deemph_off_db = 0.011\ndeemph_max_db = 11.99\n",
    "rl": "s11_db = -20.9\n",
    "model": "offset_1_ps = -30.8\noffset_2_ps = -31.0\noffset_3_ps = -30.5\ntrain_us = 15.41\n"
             "stuck_flagged = 1\nlaunch_error_ui = 0.0607\n",
}


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lane.limits.toml").write_text(ROWS)
    config = tmp_path / "crossed.toml"
    config.write_text(CONFIG)
    monkeypatch.setattr(crossed_table, "ROOT", tmp_path)
    return config


def write_run(runs, slack="250", setup="17.9", code=0):
    spec = runs / CORNER / "spec"
    for bench, text in PRINTED.items():
        folder = spec / bench / CORNER
        folder.mkdir(parents=True)
        name = {"pi": "post.log", "driver": "post.log", "model": "command.log"}.get(bench, "run.log")
        (folder / name).write_text("Using SPARSE 1.3\n" + text)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"slack,{CORNER},{slack},ps,schematic\n"
        f"setup,{CORNER},{setup},ps,schematic\n")
    (runs / f"{CORNER}.rc").write_text(f"{code}\n")


def cells(config, runs):
    rows = crossed_table.load_rows(config)
    return crossed_table.judge_corner(runs, CORNER, crossed_table.figure_rows(rows))[2]


def test_rows_judged_on_both_sides(project, tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, slack="250", setup="60")
    found = cells(project, runs)
    assert found[("ser10", "loop_slack_ps")] == (250.0, "met", None)
    assert found[("retime", "setup_ps")] == (60.0, "missed", None)

    runs = tmp_path / "runs_swapped"
    write_run(runs, slack="100", setup="40")
    found = cells(project, runs)
    assert found[("ser10", "loop_slack_ps")] == (100.0, "missed", None)
    assert found[("retime", "setup_ps")] == (40.0, "met", None)


def test_figures_without_row_come_from_the_logs(project, tmp_path):
    runs = tmp_path / "runs"
    write_run(runs)
    found = cells(project, runs)
    assert found[("pi", "inl_deg")] == (12.5, "no row", None)
    assert found[("ser10", "t_ser_ps")] == (348.0, "no row", None)
    assert found[("rl", "s11_db")] == (-20.9, "no row", None)


def test_missing_figure_fails(project, tmp_path):
    runs = tmp_path / "runs"
    write_run(runs)
    (runs / CORNER / "spec" / "pi" / CORNER / "post.log").write_text("pi_post: no settled ckpi edge\n")
    found = cells(project, runs)
    assert found[("pi", "inl_deg")][1] == "failed"
    assert found[("ser10", "t_ser_ps")][1] == "no row"


def test_missing_values_file_fails(project, tmp_path):
    runs = tmp_path / "runs"
    write_run(runs)
    (runs / CORNER / "spec" / "values.csv").unlink()
    found = cells(project, runs)
    assert found[("ser10", "loop_slack_ps")] == (None, "failed", "no values.csv")


@pytest.mark.parametrize("values", [
    "row;where;value\nslack;slow_test;250\n",
    f"row,where,value,unit,netlist\nslack,{CORNER},fast,ps,schematic\n",
    f"row,where,value,unit,netlist\nslack,{CORNER},nan,ps,schematic\n",
    f"row,where,value,unit,netlist\nslack,{CORNER},250,ps,schematic\nslack,{CORNER},90,ps,schematic\n",
])
def test_garbled_values_file_fails(project, tmp_path, values):
    runs = tmp_path / "runs"
    write_run(runs)
    (runs / CORNER / "spec" / "values.csv").write_text(values)
    assert cells(project, runs)[("ser10", "loop_slack_ps")][1] == "failed"


def test_garbled_or_repeated_printed_figure_fails(project, tmp_path):
    runs = tmp_path / "runs"
    write_run(runs)
    log = runs / CORNER / "spec" / "ser10" / CORNER / "run.log"
    log.write_text("t_ser_ps = 3x8\nt_ser_min_ps = 326\nt_ser_min_ps = 330\n")
    found = cells(project, runs)
    assert found[("ser10", "t_ser_ps")][1] == "failed"
    assert found[("ser10", "t_ser_min_ps")][1] == "failed"


@pytest.mark.parametrize("code", [None, 1, "x"])
def test_failed_or_missing_run_fails_every_figure(project, tmp_path, code):
    runs = tmp_path / "runs"
    write_run(runs)
    if code is None:
        (runs / f"{CORNER}.rc").unlink()
    else:
        (runs / f"{CORNER}.rc").write_text(f"{code}\n")
    found = cells(project, runs)
    assert {verdict for _, verdict, _ in found.values()} == {"failed"}


def test_exit_explained_by_a_missed_row_keeps_the_other_figures(project, tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, setup="60", code=1)
    found = cells(project, runs)
    assert found[("retime", "setup_ps")] == (60.0, "missed", None)
    assert found[("ser10", "loop_slack_ps")] == (250.0, "met", None)
    assert found[("pi", "inl_deg")] == (12.5, "no row", None)


def test_printed_figures_need_the_bench_row_values(project, tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, code=1)
    (runs / CORNER / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\nsetup,{CORNER},17.9,ps,schematic\n")
    found = cells(project, runs)
    assert found[("ser10", "t_ser_ps")] == (348.0, "failed", "bench has no row values")
    assert found[("ser10", "loop_slack_ps")][1] == "failed"
    assert found[("retime", "clk_to_mux_ps")] == (188.8, "no row", None)


def test_document_section_replaced_and_failures_counted(project, tmp_path):
    runs = tmp_path / "runs"
    write_run(runs)
    (runs / CORNER / "spec" / "rl" / CORNER / "run.log").unlink()
    document = tmp_path / "doc.md"
    document.write_text(f"# Title\n\nText.\n\n{crossed_table.START}\nstale table\n{crossed_table.END}\n\nAfter.\n")
    code = crossed_table.main(["crossed_table.py", str(project), str(runs), str(document)])
    text = document.read_text()
    assert code == 1
    assert "stale table" not in text and text.endswith("After.\n")
    assert "| `rl` | `s11_db` | none | none, failed (not printed) |" in text
    assert "| `ser10` | `loop_slack_ps` | slack: at least 150 | 250, met |" in text
    assert "| `model` | `offset_2_ps` | none | -31, no row |" in text


def test_document_without_markers_is_refused(project, tmp_path):
    runs = tmp_path / "runs"
    write_run(runs)
    document = tmp_path / "doc.md"
    document.write_text("# Title\n")
    with pytest.raises(ValueError):
        crossed_table.main(["crossed_table.py", str(project), str(runs), str(document)])
    assert document.read_text() == "# Title\n"


def test_rows_at_other_conditions_are_left_to_their_own_runs(project, tmp_path):
    rows = crossed_table.figure_rows(crossed_table.load_rows(project))
    assert [row["name"] for row in rows["retime.setup_ps"]] == ["setup"]
    write_run(tmp_path, setup="17.9")
    assert cells(project, tmp_path)[("retime", "setup_ps")] == (17.9, "met", None)
