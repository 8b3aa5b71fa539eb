"""Tests of the interpolator phase measurement."""

import numpy as np
import pytest

from model import piphase

VDD = 1.8
IDEAL = [(37.0 + 25.0 * code) % 800.0 for code in range(32)]


def test_code_levels():
    assert piphase.code_levels(0) == {"piq0": 1, "piq1": 0, "piq2": 0, "piq3": 0,
                                      "pit0": 0, "pit1": 0, "pit2": 0, "pit3": 0,
                                      "pit4": 0, "pit5": 0, "pit6": 0}
    levels = piphase.code_levels(19)
    assert [levels[f"piq{i}"] for i in range(4)] == [0, 0, 1, 0]
    assert [levels[f"pit{i}"] for i in range(7)] == [1, 1, 1, 0, 0, 0, 0]
    levels = piphase.code_levels(31)
    assert [levels[f"piq{i}"] for i in range(4)] == [0, 0, 0, 1]
    assert [levels[f"pit{i}"] for i in range(7)] == [1] * 7
    for code in range(32):
        assert piphase.code_from_levels(piphase.code_levels(code)) == code
    for bad in (-1, 32, 2.0):
        with pytest.raises(ValueError):
            piphase.code_levels(bad)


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


def write_wave(path, phase_of_code, hold_periods=5, high_fraction=0.5, skip=None, drop=()):
    """A wrdata-like file with ideal ramps: ci, ckpi and the control pins.

    Pulses of ckpi whose index (counted from the clock start) is in drop are left out.
    """
    period, edge, supply = 800e-12, 20e-12, 1.8
    names = ["ci", "ckpi", "ckpib"] + piphase.CONTROL_PINS
    times, rows = [], []
    step = 5e-12
    total = 32 * hold_periods
    for index in range(int(total * period / step)):
        time = index * step
        cycle = int(time // period)
        code = min(cycle // hold_periods, 31)
        levels = piphase.code_levels(code)

        def square(delay, fraction):
            phase = (time - delay) % period
            high = fraction * period
            if phase < edge:
                return supply * phase / edge
            if phase < high:
                return supply
            if phase < high + edge:
                return supply * (1 - (phase - high) / edge)
            return 0.0

        ci = square(100e-12, 0.5)
        delay = 100e-12 + phase_of_code[code] * 1e-12
        if skip is not None and code == skip or int((time - delay) // period) in drop:
            ckpi = 0.0
        else:
            ckpi = square(100e-12 + phase_of_code[code] * 1e-12 - edge / 2 + edge / 2,
                          high_fraction)
        row = [ci, ckpi, supply - ckpi] + [supply * levels[name] for name in piphase.CONTROL_PINS]
        times.append(time)
        rows.append(row)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({name})" for name in names) + "\n")
        for time, row in zip(times, rows):
            handle.write(f" {time:.8e} " + " ".join(f"{value:.6e}" for value in row) + "\n")


def test_wave_with_known_edges(tmp_path):
    wanted = [(100.0 + 23.0 * code + (7.0 if code == 5 else 0.0)) % 800.0 for code in range(32)]
    path = tmp_path / "pi_sweep.txt"
    write_wave(path, wanted, high_fraction=0.45)
    phases, duties, missed = piphase.measure_wave(path)
    assert missed == 0
    assert np.allclose(piphase.wrap_ps(np.array(phases) - wanted), 0.0, atol=0.5)
    assert all(0.0 <= phase < 800.0 for phase in phases)
    assert np.allclose(duties, 45.0, atol=0.2)
    assert piphase.phases_from_wave(path) == pytest.approx(phases)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError):
        piphase.phases_from_wave(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        piphase.phases_from_wave(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    path.write_text(" time v(ci) v(ckpi)\n 0 0 oops\n 1e-12 1.8 0\n")
    with pytest.raises(ValueError):
        piphase.phases_from_wave(path)
    path.write_text(" time v(ci)\n 0 0\n 1e-12 1.8\n")
    with pytest.raises(ValueError):
        piphase.phases_from_wave(path)


def test_code_without_edge(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    write_wave(path, IDEAL, hold_periods=4, skip=17)
    with pytest.raises(ValueError, match="17"):
        piphase.phases_from_wave(path)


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


def write_supply(path, current_of_time, supply=1.8, names=("time", "v(vddc)", "i(vddc)")):
    times = np.linspace(0.0, 10e-9, 1001)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for time in times:
            handle.write(f" {time:.8e} {supply:.6e} {current_of_time(time):.6e}\n")


def test_supply_power_known_answer(tmp_path):
    path = tmp_path / "supply.txt"
    write_supply(path, lambda time: -1e-3)
    assert piphase.supply_power_mw(path) == pytest.approx(1.8)

    # ngspice keeps the source's own spelling in the header
    write_supply(path, lambda time: -1e-3, names=("time", "v(vddc)", "i(Vddc)"))
    assert piphase.supply_power_mw(path) == pytest.approx(1.8)

    # 3 mA during the first tenth is left out, 1 mA after it is kept
    write_supply(path, lambda time: -3e-3 if time < 0.99e-9 else -1e-3)
    assert piphase.supply_power_mw(path) == pytest.approx(1.8, rel=1e-3)

    # a current that steps from 1 to 2 mA halfway through the kept part
    write_supply(path, lambda time: -1e-3 if time < 5.5e-9 else -2e-3)
    assert piphase.supply_power_mw(path) == pytest.approx(1.8 * 1.5, rel=2e-3)


def test_supply_power_rejects_wrong_sign_and_missing_column(tmp_path):
    path = tmp_path / "supply.txt"
    write_supply(path, lambda time: 1e-3)
    with pytest.raises(ValueError, match="no power"):
        piphase.supply_power_mw(path)
    write_supply(path, lambda time: -1e-3, names=("time", "v(vddc)", "i(vdda)"))
    with pytest.raises(ValueError, match="i\\(vddc\\)"):
        piphase.supply_power_mw(path)
    path.write_text(" time v(vddc) i(vddc)\n 0 1.8 -1e-3\n 1e-12 1.8 oops\n")
    with pytest.raises(ValueError):
        piphase.supply_power_mw(path)


def test_missed_pulses(tmp_path):
    # Pulse 45 is the first of code 9, inside the settling time, and pulse 102
    # is the third of code 20, after it. Both are counted, and neither moves
    # a phase or a duty cycle.
    wanted = [(100.0 + 23.0 * code) % 800.0 for code in range(32)]
    path = tmp_path / "pi_sweep.txt"
    write_wave(path, wanted, high_fraction=0.45, drop={45, 102})
    phases, duties, missed = piphase.measure_wave(path)
    assert missed == 2
    assert np.allclose(piphase.wrap_ps(np.array(phases) - wanted), 0.0, atol=0.5)
    assert np.allclose(duties, 45.0, atol=0.2)

    # two pulses in a row
    write_wave(path, wanted, high_fraction=0.45, drop={103, 104})
    assert piphase.measure_wave(path)[2] == 2


def test_missed_edges_known_answer():
    rises = [0.0, 800.0, 1600.0, 2400.0]
    assert piphase.missed_edges(rises) == 0
    assert piphase.missed_edges([0.0, 800.0, 2400.0, 3200.0]) == 1
    assert piphase.missed_edges([0.0, 3200.0, 4000.0]) == 3
    assert piphase.missed_edges([0.0, 790.0, 1605.0]) == 0


def trapezoid(rise_ps, fall_ps, periods=6):
    """A 1.25 GHz clock with linear edges of the given full widths."""
    points = [(0.0, 0.0)]
    for m in range(periods):
        start = (100.0 + 800.0 * m) * 1e-12
        points += [(start, 0.0), (start + rise_ps * 1e-12, VDD),
                   (start + 400e-12, VDD), (start + (400.0 + fall_ps) * 1e-12, 0.0)]
    time = np.arange(0.0, periods * 800e-12, 0.5e-12)
    t, v = zip(*points)
    return time, np.interp(time, t, v)


def test_transition_known_answer_both_orders():
    time, values = trapezoid(100.0, 40.0)
    assert piphase.transition_ps(time, values, VDD) == pytest.approx(60.0, abs=0.5)
    assert piphase.transition_ps(time, values, VDD, rising=False) == pytest.approx(24.0, abs=0.5)
    time, values = trapezoid(40.0, 100.0)
    assert piphase.transition_ps(time, values, VDD) == pytest.approx(24.0, abs=0.5)
    assert piphase.transition_ps(time, values, VDD, rising=False) == pytest.approx(60.0, abs=0.5)


def test_transition_without_swing_fails():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        piphase.transition_ps(time, np.full_like(time, 0.5 * VDD), VDD)
    with pytest.raises(ValueError):
        piphase.transition_ps(time, 0.5 * VDD + 0.1 * np.sin(2e10 * time), VDD)
