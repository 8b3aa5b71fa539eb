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


def _write_pads(path, levels, lead, delay=1.3e-9, edge=40e-12):
    """Each electrode node with its own edges: the rising one leads the falling one by lead."""
    time = np.arange(0, delay + (len(levels) + 4) * UI, 1e-12)
    columns = []
    for sign in (1, -1):
        knots_t, knots_v = [0.0], [sign * levels[0] / 2]
        for index, level in enumerate(levels):
            target = sign * level / 2
            if target == knots_v[-1]:
                continue
            start = delay + index * UI + (-lead / 2 if target > knots_v[-1] else lead / 2)
            knots_t += [start, start + edge]
            knots_v += [knots_v[-1], target]
        columns.append(0.9 + np.interp(time, knots_t, knots_v))
    with open(path, "w") as handle:
        handle.write("time v(ep) v(en)\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


@pytest.mark.parametrize("lead", [0.0, 30e-12, -30e-12, 60e-12])
def test_pad_skew_reads_the_lead_with_its_sign(tmp_path, lead):
    path = tmp_path / "wave.txt"
    _write_pads(path, _levels(slices=0), lead)
    skew, _ = driver_post.pads(path)
    assert skew == pytest.approx(lead * 1e12, abs=1.0)


@pytest.mark.parametrize("lead, dwell", [(0.0, 4.0), (60e-12, 28.0)])
def test_zero_dwell_of_linear_edges(tmp_path, lead, dwell):
    # Each node carries half the swing in 40 ps, so the difference spends 4 ps
    # in the band, plus the gap between the two edges once they part.
    path = tmp_path / "wave.txt"
    _write_pads(path, _levels(slices=0), lead)
    _, found = driver_post.pads(path)
    assert found == pytest.approx(dwell, abs=0.5)


def test_pads_refuse_a_flat_node(tmp_path):
    path = tmp_path / "wave.txt"
    _write_pads(path, _levels(slices=0), 0.0)
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + [f"{t} {p} 0.9" for t, p, _ in rows]) + "\n")
    with pytest.raises(ValueError, match="no two levels"):
        driver_post.pads(path)
