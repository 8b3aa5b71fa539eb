import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane_step  # noqa: E402
from model import piphase  # noqa: E402


@pytest.mark.parametrize("code, path", [
    (8, [7]),
    (7, [8]),
    (0, [31]),
    (31, [0]),
    (4, [5, 6, 7, 8]),
    (3, [2, 1, 0, 31]),
    (20, [21, 22, 23, 24]),
])
def test_crossing_path(code, path):
    assert lane_step.crossing_path(code) == path


def test_path_crosses_exactly_one_boundary():
    for code in range(32):
        path = [code] + lane_step.crossing_path(code)
        quadrants = [value // piphase.QUADRANT_CODES for value in path]
        assert len(set(quadrants)) == 2
        assert quadrants[-1] != quadrants[-2]
        steps = [(later - earlier) % 32 for earlier, later in zip(path, path[1:])]
        assert set(steps) in ({1}, {31})


@pytest.mark.parametrize("codes, segment", [([0, 4, 8], 1), ([4, 12, 23], 3), ([4, 12, 20], 1), ([12, 4, 20], 1)])
def test_nearest_segment(codes, segment):
    assert lane_step.nearest_segment(codes) == segment


def pins_for(codes):
    pins = {}
    for seg, code in enumerate(codes, start=1):
        pins.update({f"{name}_{seg}": level for name, level in piphase.code_levels(code).items()})
        pins[f"en_{seg}"] = 1
    return pins


def test_schedule_goes_across_and_back():
    pins = pins_for([4, 12, 20])
    schedule, route = lane_step.step_schedule(pins, 1, 4, 10e-9, 4e-9)
    assert route == [5, 6, 7, 8, 7, 6, 5, 4]
    assert [time for time, _ in schedule] == pytest.approx([0.0] + [10e-9 + 4e-9 * i for i in range(8)])
    assert schedule[0][1] == pins
    for (_, levels), code in zip(schedule[1:], route):
        assert piphase.code_from_levels({name: levels[f"{name}_1"] for name in piphase.CONTROL_PINS}) == code
        for seg, other in ((2, 12), (3, 20)):
            assert piphase.code_from_levels({name: levels[f"{name}_{seg}"] for name in piphase.CONTROL_PINS}) == other
