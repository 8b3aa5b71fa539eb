"""Tests of the interpolator phase against code: pins, INL, spans, duty and missed periods."""

import numpy as np
import pytest

from model import piphase

IDEAL = [(37.0 + 25.0 * code) % 800.0 for code in range(32)]


def test_code_levels():
    assert piphase.code_levels(0) == {"piq0": 1, "piq1": 0, "piq2": 0, "piq3": 0,
                                      "pit0": 0, "pit1": 0, "pit2": 0, "pit3": 0,
                                      "pit4": 0, "pit5": 0, "pit6": 0}
    levels = piphase.code_levels(19)
    assert [levels[f"piq{i}"] for i in range(4)] == [0, 0, 1, 0]
    assert [levels[f"pit{i}"] for i in range(7)] == [1, 1, 1, 0, 0, 0, 0]
    levels = piphase.code_levels(9)
    assert [levels[f"piq{i}"] for i in range(4)] == [0, 1, 0, 0]
    assert [levels[f"pit{i}"] for i in range(7)] == [0, 1, 1, 1, 1, 1, 1]
    levels = piphase.code_levels(31)
    assert [levels[f"piq{i}"] for i in range(4)] == [0, 0, 0, 1]
    assert [levels[f"pit{i}"] for i in range(7)] == [0] * 7
    for code in range(32):
        assert piphase.code_from_levels(piphase.code_levels(code)) == code
    for bad in (-1, 32, 2.0):
        with pytest.raises(ValueError):
            piphase.code_levels(bad)


def test_each_code_step_moves_one_unit():
    for code in range(32):
        now, following = piphase.code_levels(code), piphase.code_levels((code + 1) % 32)
        weights = sum(now[f"pit{i}"] != following[f"pit{i}"] for i in range(7))
        assert weights == (0 if (code + 1) % 8 == 0 else 1)


def test_weight_runs_the_wrong_way_in_its_quadrant():
    levels = piphase.code_levels(11)
    assert piphase.code_from_levels(levels) == 11
    upward = {**levels, **{f"pit{i}": int(i < 3) for i in range(7)}}
    assert piphase.code_from_levels(upward) is None
    downward = {**piphase.code_levels(19), **{f"pit{i}": int(i >= 3) for i in range(7)}}
    assert piphase.code_from_levels(downward) is None


def test_inl_ideal_is_zero():
    assert piphase.inl_deg(IDEAL) == pytest.approx(0.0, abs=1e-9)


def test_inl_one_code_late():
    # One code 20 ps late: the fitted offset moves by 20/32 ps, so the error
    # left at that code is 19.375 ps, or 8.71875 degrees of 800 ps.
    for code in (0, 13, 31):
        phases = list(IDEAL)
        phases[code] = (phases[code] + 20.0) % 800.0
        assert piphase.inl_deg(phases) == pytest.approx(8.71875)
        errors = piphase.inl_errors_ps(phases)
        assert errors[code] == pytest.approx(19.375)
        phases[code] = (IDEAL[code] - 20.0) % 800.0
        assert piphase.inl_errors_ps(phases)[code] == pytest.approx(-19.375)


def test_inl_across_the_wrap():
    shifted = [(phase + 790.0) % 800.0 for phase in IDEAL]
    assert piphase.inl_deg(shifted) == pytest.approx(0.0, abs=1e-9)


def test_span_errors_worst_first_and_last():
    # code 0 late by 7 ps and code 31 early by 9 ps: the worst span is the last
    phases = list(IDEAL)
    phases[0] = (phases[0] + 7.0) % 800.0
    phases[31] = (phases[31] - 9.0) % 800.0
    errors = piphase.span_errors_ps(phases, 4)
    assert errors[0] == pytest.approx(-7.0)
    assert errors[31] == pytest.approx(9.0)
    assert np.max(np.abs(errors)) == pytest.approx(9.0)
    assert np.max(np.abs(piphase.span_errors_ps(phases, 1))) == pytest.approx(16.0)

    # the other order: code 0 early by 9 ps, code 31 late by 7 ps, worst first
    phases = list(IDEAL)
    phases[0] = (phases[0] - 9.0) % 800.0
    phases[31] = (phases[31] + 7.0) % 800.0
    errors = piphase.span_errors_ps(phases, 8)
    assert errors[0] == pytest.approx(9.0)
    assert errors[31] == pytest.approx(-7.0)
    assert np.max(np.abs(errors)) == pytest.approx(9.0)


def test_span_rejects_bad_input():
    with pytest.raises(ValueError):
        piphase.span_errors_ps(IDEAL, 0)
    with pytest.raises(ValueError):
        piphase.span_errors_ps(IDEAL[:31], 4)


def test_duty_range_both_orders():
    duties = [50.0] * 32
    duties[3], duties[20] = 47.5, 51.0
    assert piphase.duty_range_pct(duties) == pytest.approx(3.5)
    duties[3], duties[20] = 51.0, 47.5
    assert piphase.duty_range_pct(duties) == pytest.approx(3.5)
    assert piphase.duty_range_pct([49.4] * 32) == pytest.approx(0.0)


def test_duty_range_rejects_bad_input():
    with pytest.raises(ValueError):
        piphase.duty_range_pct([50.0] * 31)
    with pytest.raises(ValueError):
        piphase.duty_range_pct([50.0] * 31 + [float("nan")])


def test_missed_edges_known_answer():
    rises = [0.0, 800.0, 1600.0, 2400.0]
    assert piphase.missed_edges(rises) == 0
    assert piphase.missed_edges([0.0, 800.0, 2400.0, 3200.0]) == 1
    assert piphase.missed_edges([0.0, 3200.0, 4000.0]) == 3
    assert piphase.missed_edges([0.0, 790.0, 1605.0]) == 0


def test_periods_off_window_known_answer():
    train = list(800.0 * np.arange(10))
    assert piphase.periods_off_window(train) == 0

    # a lost pulse leaves one long period
    assert piphase.periods_off_window(train[:4] + train[5:]) == 1

    # a spurious pulse splits a period in two short ones
    assert piphase.periods_off_window(sorted(train + [2000.0])) == 2

    # steps of 25 and 40 ps stay inside the window, 60 ps either way does not
    for step, count in ((25.0, 0), (-25.0, 0), (40.0, 0), (-40.0, 0), (60.0, 1), (-60.0, 1)):
        moved = train[:5] + [edge + step for edge in train[5:]]
        assert piphase.periods_off_window(moved) == count

    # all four on one train
    edges = [0.0, 800.0, 1625.0, 2425.0, 3285.0, 4085.0, 5685.0, 6485.0, 6885.0, 7285.0, 8085.0]
    assert piphase.periods_off_window(edges) == 4


def test_periods_off_window_rejects_bad_input():
    for bad in ([], [0.0], [0.0, float("nan"), 1600.0], [800.0, 0.0, 1600.0]):
        with pytest.raises(ValueError):
            piphase.periods_off_window(bad)
