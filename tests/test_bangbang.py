import numpy as np
import pytest

from model import bangbang, piphase

IDEAL_RISE = [25.0 * code + 12.5 for code in range(32)]


def ideal(ci_ps, offset_ps=0.0, jitter_ps=0.0, stuck=None):
    return bangbang.make_segment(IDEAL_RISE, ci_ps, offset_ps, jitter_ps, stuck)


def reads(segment):
    return [bangbang.probability_one(segment, code) for code in range(32)]


def test_ideal_curve_puts_the_edge_where_expected():
    # CKI rises at 300 ps, so code 12 (312.5 ps) is the first to read 1 and
    # code 28 (712.5 ps, more than half a period on) the first to read 0 again
    assert reads(ideal(300.0)) == [0.0] * 12 + [1.0] * 16 + [0.0] * 4


def test_offset_and_cki_move_the_edge_later():
    assert reads(ideal(300.0, offset_ps=50.0)).index(1.0) == 14
    assert reads(ideal(325.0)).index(1.0) == 13
    assert reads(ideal(300.0, offset_ps=-50.0)).index(1.0) == 10


def test_edge_wraps_from_31_to_0():
    # 790 ps: code 31 rises 2.5 ps early and code 0 22.5 ps late, one period on
    values = reads(ideal(790.0))
    assert values[31] == 0.0 and values[0] == 1.0
    assert values[:16] == [1.0] * 16 and values[16:] == [0.0] * 16
    assert bangbang.mean_position_ps(ideal(790.0), 0) == pytest.approx(22.5)
    assert bangbang.mean_position_ps(ideal(790.0), 31) == pytest.approx(-2.5)


def test_jitter_gives_the_normal_probability():
    segment = ideal(312.5, jitter_ps=10.0)
    assert bangbang.probability_one(segment, 12) == pytest.approx(0.5, abs=1e-9)
    # one code either side is 25 ps, 2.5 sigma
    assert bangbang.probability_one(segment, 13) == pytest.approx(0.99379, abs=1e-4)
    assert bangbang.probability_one(segment, 11) == pytest.approx(0.00621, abs=1e-4)
    # the falling side, 400 ps on, is the mirror image
    assert bangbang.probability_one(segment, 28) == pytest.approx(0.5, abs=1e-9)
    assert bangbang.probability_one(segment, 27) == pytest.approx(0.99379, abs=1e-4)


def test_samples_follow_the_closed_form():
    segment = ideal(312.5, jitter_ps=10.0)
    rng = np.random.default_rng(7)
    for code, expected in ((11, 0.00621), (12, 0.5), (13, 0.99379)):
        ones = sum(bangbang.sample(segment, code, rng) for _ in range(20000))
        assert ones / 20000 == pytest.approx(expected, abs=0.012)


def test_samples_are_repeatable_from_the_seed():
    segment = ideal(312.5, jitter_ps=10.0)
    rng_a, rng_b = np.random.default_rng(3), np.random.default_rng(3)
    a = [bangbang.sample(segment, 12, rng_a) for _ in range(200)]
    b = [bangbang.sample(segment, 12, rng_b) for _ in range(200)]
    assert a == b and 60 < sum(a) < 140


def test_majority_of_a_dither():
    segment = ideal(312.5, jitter_ps=10.0)
    # 16 votes at p = 0.5 win only with 9 or more ones
    assert bangbang.majority_probability(segment, 12, 16) == pytest.approx(0.40181, abs=1e-5)
    assert bangbang.majority_probability(segment, 13, 16) > 0.999999
    assert bangbang.majority_probability(segment, 11, 16) < 1e-6


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_flop(stuck):
    segment = ideal(300.0, jitter_ps=10.0, stuck=stuck)
    rng = np.random.default_rng(1)
    assert reads(segment) == [float(stuck)] * 32
    assert {bangbang.sample(segment, code, rng) for code in range(32)} == {stuck}


def test_code_is_read_back_from_the_pins():
    segment = ideal(300.0)
    rng = np.random.default_rng(1)
    for code in range(32):
        levels = piphase.code_levels(code)
        assert bangbang.read_code(levels) == code
        assert bangbang.sample_pins(segment, levels, rng) == int(12 <= code < 28)


@pytest.mark.parametrize("change", [
    {"piq1": 1},                 # two quadrants
    {"piq2": 0},                 # no quadrant (code 16)
    {"pit1": 0},                 # hole in the thermometer (code 19)
    {"pit0": 0, "pit3": 1},      # binary instead of thermometer
    {"pit2": "x"},               # unknown level
])
def test_garbled_pins_raise(change):
    levels = {**piphase.code_levels(19), **change}
    with pytest.raises(bangbang.PinError):
        bangbang.sample_pins(ideal(300.0), levels, np.random.default_rng(1))


def test_missing_pin_raises():
    levels = piphase.code_levels(5)
    del levels["pit6"]
    with pytest.raises(bangbang.PinError):
        bangbang.read_code(levels)


@pytest.mark.parametrize("change", [
    {"rise_ps": IDEAL_RISE[:31]},
    {"rise_ps": IDEAL_RISE[:31] + [900.0]},
    {"jitter_ps": -1.0},
    {"stuck": 2},
    {"ci_ps": float("nan")},
])
def test_bad_segment_raises(change):
    segment = {**ideal(300.0), **change}
    with pytest.raises(ValueError):
        bangbang.check_segment(segment)
