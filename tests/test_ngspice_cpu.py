import os
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ngspice_cpu.sh"

DECK = """* cpu print
V1 a 0 PULSE(0 1 0 10p 10p 40p 100p)
R1 a b 1k
C1 b 0 10f
.tran 1p {stop}
.control
set norefvalue
run
shell sh {script}
.endc
.end
"""


def run_deck(folder, stop):
    deck = folder / "cpu.sp"
    deck.write_text(DECK.format(stop=stop, script=SCRIPT))
    before = os.times()
    made = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    used = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    lines = [line for line in made.stdout.splitlines() if line.startswith("cpu_s = ")]
    return made, lines, used


@pytest.mark.parametrize("stop", ["20n", "400n"])
def test_prints_the_cpu_of_its_ngspice(tmp_path, stop):
    made, lines, used = run_deck(tmp_path, stop)
    assert made.returncode == 0, made.stdout + made.stderr
    assert len(lines) == 1
    printed = float(lines[0].split("=")[1])
    # ticks of 10 ms, and the shell and awk after the read are not counted
    assert abs(printed - used) <= 0.1 * used + 0.05


def test_longer_run_reads_more(tmp_path):
    _, short, _ = run_deck(tmp_path, "20n")
    _, long, used = run_deck(tmp_path, "800n")
    assert used > 0.3
    assert float(long[0].split("=")[1]) > 2 * float(short[0].split("=")[1])


def test_fails_outside_ngspice():
    made = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True)
    assert made.returncode == 1
    assert "cpu_s" not in made.stdout
    assert "no ngspice" in made.stderr
