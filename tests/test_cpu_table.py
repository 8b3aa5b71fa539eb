import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import cpu_table  # noqa: E402


def run(folder, text, log="command.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


@pytest.fixture
def signoff(tmp_path):
    lane = tmp_path / "lane"
    run(lane / "spec/lane/tt", "bits = 179\ncpu_front_s = 100\ncpu_s = 1200\n")
    run(lane / "spec/lane/ss", "cpu_s = 600\n")
    run(lane / "spec/pi/tt", "inl_deg = 4\ncpu_s = 150\n", log="run.log")
    (lane / "spec/pi/tt/post.log").write_text("inl_deg = 4\n")
    run(lane / "faults/post_tap_polarity/run/spec/driver/tt", "cpu_s = 30\n", log="run.log")
    (lane / "spec/lane/tt/logic").mkdir()
    steps = tmp_path / "steps.txt"
    steps.write_text("tests 120\nsignoff_lane 2400\n")
    return lane, steps


def test_known_table(signoff):
    lane, steps = signoff
    rows, problems = cpu_table.table([("lane", lane)], cpu_table.read_steps(steps))
    assert problems == []
    assert rows == [("lane: `lane`", 2, 30.0), ("lane: `pi`", 1, 2.5),
                    ("lane: `driver`, fault post_tap_polarity", 1, 0.5),
                    ("lane: signoff's own work and the post scripts", None, 7.0), ("tests", None, 2.0)]
    assert cpu_table.markdown(rows).splitlines()[-1] == "| total | | 42.0 |"


def test_run_without_its_cpu_figure_is_reported(signoff):
    lane, steps = signoff
    run(lane / "spec/retime/tt", "setup_ps = 12\n", log="run.log")
    rows, problems = cpu_table.table([("lane", lane)], cpu_table.read_steps(steps))
    assert len(problems) == 1 and "retime/tt" in problems[0] and "not printed" in problems[0]
    assert cpu_table.main([f"lane={lane}", "--steps", str(steps)]) == 1


@pytest.mark.parametrize("text", ["cpu_s = many\n", "cpu_s = 10\ncpu_s = 12\n"])
def test_garbled_cpu_figure_is_reported(signoff, text):
    lane, steps = signoff
    run(lane / "spec/rl/tt", text)
    _, problems = cpu_table.table([("lane", lane)], cpu_table.read_steps(steps))
    assert len(problems) == 1 and "rl/tt" in problems[0]


def test_missing_folder_or_step_is_reported(signoff, tmp_path):
    lane, steps = signoff
    _, problems = cpu_table.table([("pi", tmp_path / "absent")], cpu_table.read_steps(steps))
    assert any("no bench run" in problem for problem in problems)
    assert any("signoff_pi" in problem for problem in problems)


@pytest.mark.parametrize("text", ["tests\n", "tests ten\n", "tests 10 more\n", "tests -1\n", "tests 1\ntests 2\n"])
def test_garbled_steps_fail(tmp_path, text):
    steps = tmp_path / "steps.txt"
    steps.write_text(text)
    with pytest.raises(ValueError):
        cpu_table.read_steps(steps)


def test_missing_steps_file_fails(signoff, tmp_path):
    lane, _ = signoff
    assert cpu_table.main([f"lane={lane}", "--steps", str(tmp_path / "absent.txt")]) == 1
