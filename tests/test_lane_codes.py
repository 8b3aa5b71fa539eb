import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402

IDEAL = [(100.0 + 25.0 * code) % 800.0 for code in range(32)]


@pytest.mark.parametrize("target, code", [(100.0, 0), (112.0, 0), (113.0, 1), (85.0, 31), (790.0, 28)])
def test_nearest_code_wraps_round_the_period(target, code):
    assert lane.nearest_code(IDEAL, target) == code


def test_launch_codes_are_four_steps_apart_on_an_ideal_interpolator():
    first = lane.nearest_code(IDEAL, lane.CENTRE_PS - 100.0)
    assert lane.launch_codes(IDEAL) == [first, (first + 4) % 32, (first + 8) % 32]


def test_launch_codes_follow_segment_one():
    # segment 1 lands 12 ps early, so segment 2 should take the code nearest
    # 100 ps after that, not the code nearest its own nominal target
    phases = np.array(IDEAL)
    first = lane.nearest_code(IDEAL, lane.CENTRE_PS - 100.0)
    phases[first] -= 12.0
    phases[(first + 4) % 32] -= 20.0
    codes = lane.launch_codes(phases)
    spacing = (phases[codes[1]] - phases[codes[0]]) % 800.0
    assert abs(spacing - 100.0) <= 12.5
    assert codes[0] == first
