"""Job count of the sign-off from the cores and the available memory."""

import os
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts/signoff_jobs.sh"


def jobs(*arguments):
    return subprocess.run(["bash", str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=30)


@pytest.mark.parametrize("cores, available_mb, expected", [
    (2, 24000, 2),
    (8, 23600, 3),
    (8, 64000, 8),
    (1, 64000, 1),
    (4, 12000, 1),
    (4, 16512, 2),
    (4, 16511, 1),
])
def test_jobs_follow_cores_and_memory(cores, available_mb, expected):
    result = jobs(cores, available_mb)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(expected)


def test_too_little_memory_for_one_lane_bench_fails():
    result = jobs(8, 9511)
    assert result.returncode != 0 and "needs 9512 MB" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [("x", 24000), (0, 24000), (8, "24 GB"), (8,), (8, 24000, 1)])
def test_garbled_settings_fail(arguments):
    result = jobs(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_this_machine():
    result = jobs()
    if result.returncode != 0:
        assert "needs" in result.stderr
        return
    assert 1 <= int(result.stdout) <= len(os.sched_getaffinity(0))
