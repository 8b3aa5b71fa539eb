import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import driver_post  # noqa: E402

UI = driver_post.UI
BITS = np.array([b == "1" for b in driver_post.BITS])


def _levels(post_delay_ui=1, sign=1, slices=6):
    """Bit-centre levels of a 16-slice driver with slices carrying the post tap."""
    signs = np.where(BITS, 1.0, -1.0)
    post = np.roll(signs, post_delay_ui)
    post[:post_delay_ui] = signs[0]
    return ((16 - slices) * signs - sign * slices * post) / 16 * 0.5


def _write(path, levels, delay=1.3e-9, edge=40e-12):
    time = np.arange(0, delay + (len(levels) + 4) * UI, 5e-12)
    knots_t = [0.0]
    knots_v = [levels[0]]
    for index, level in enumerate(levels):
        start = delay + index * UI
        knots_t += [start, start + edge]
        knots_v += [knots_v[-1], level]
    diff = np.interp(time, knots_t, knots_v)
    with open(path, "w") as handle:
        handle.write("time v(ep) v(en)\n")
        for t, v in zip(time, diff):
            handle.write(f"{t:.6e} {0.9 + v / 2:.6e} {0.9 - v / 2:.6e}\n")


@pytest.mark.parametrize("delay_ui, sign, expected", [
    (1, 1, 12.04),
    (2, 1, 0.0),
    (1, -1, -12.04),
])
def test_deemphasis_reads_tap_timing_and_sign(tmp_path, delay_ui, sign, expected):
    path = tmp_path / "wave.txt"
    _write(path, _levels(delay_ui, sign))
    values = driver_post.deemphasis(path)
    assert min(values) == pytest.approx(expected, abs=0.05)


def test_post_off_reads_zero(tmp_path):
    path = tmp_path / "wave.txt"
    _write(path, _levels(slices=0))
    assert max(abs(x) for x in driver_post.deemphasis(path)) < 0.05


@pytest.mark.parametrize("delay", [0.9e-9, 2.17e-9])
def test_alignment_finds_the_pattern_start(tmp_path, delay):
    path = tmp_path / "wave.txt"
    _write(path, _levels(slices=0), delay=delay)
    time, v = driver_post.read_wave(path)
    centre = driver_post.first_centre(time, v, BITS)
    # a point inside the first bit, which deemphasis_db then centres
    assert delay < centre < delay + UI


def test_wrong_pattern_fails(tmp_path):
    path = tmp_path / "wave.txt"
    _write(path, -_levels(slices=0))
    time, v = driver_post.read_wave(path)
    with pytest.raises(ValueError):
        driver_post.first_centre(time, v, BITS)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        driver_post.deemphasis(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ep) v(en)\n0 0.9 0.9\n1e-12 nonsense 0.9\n")
    with pytest.raises(ValueError):
        driver_post.deemphasis(garbled)
