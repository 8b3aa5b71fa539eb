"""Tests of the interpolator phase measurement on pi bench waveforms."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import piphase
from sim import pisweep

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pi_post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
IDEAL = [(37.0 + 25.0 * code) % 800.0 for code in range(32)]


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
    phases, duties, missed = pisweep.measure_wave(path)
    assert missed == 0
    assert np.allclose(piphase.wrap_ps(np.array(phases) - wanted), 0.0, atol=0.5)
    assert all(0.0 <= phase < 800.0 for phase in phases)
    assert np.allclose(duties, 45.0, atol=0.2)
    assert pisweep.phases_from_wave(path) == pytest.approx(phases)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError):
        pisweep.phases_from_wave(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        pisweep.phases_from_wave(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    path.write_text(" time v(ci) v(ckpi)\n 0 0 oops\n 1e-12 1.8 0\n")
    with pytest.raises(ValueError):
        pisweep.phases_from_wave(path)
    path.write_text(" time v(ci)\n 0 0\n 1e-12 1.8\n")
    with pytest.raises(ValueError):
        pisweep.phases_from_wave(path)


def test_code_without_edge(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    write_wave(path, IDEAL, hold_periods=4, skip=17)
    with pytest.raises(ValueError, match="17"):
        pisweep.phases_from_wave(path)


def write_supply(path, current_of_time, supply=1.8, names=("time", "v(vddc)", "i(vddc)")):
    times = np.linspace(0.0, 10e-9, 1001)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for time in times:
            handle.write(f" {time:.8e} {supply:.6e} {current_of_time(time):.6e}\n")


def test_supply_power_known_answer(tmp_path):
    path = tmp_path / "supply.txt"
    write_supply(path, lambda time: -1e-3)
    assert pisweep.supply_power_mw(path) == pytest.approx(1.8)

    # ngspice keeps the source's own spelling in the header
    write_supply(path, lambda time: -1e-3, names=("time", "v(vddc)", "i(Vddc)"))
    assert pisweep.supply_power_mw(path) == pytest.approx(1.8)

    # 3 mA during the first tenth is left out, 1 mA after it is kept
    write_supply(path, lambda time: -3e-3 if time < 0.99e-9 else -1e-3)
    assert pisweep.supply_power_mw(path) == pytest.approx(1.8, rel=1e-3)

    # a current that steps from 1 to 2 mA halfway through the kept part
    write_supply(path, lambda time: -1e-3 if time < 5.5e-9 else -2e-3)
    assert pisweep.supply_power_mw(path) == pytest.approx(1.8 * 1.5, rel=2e-3)


def test_supply_power_rejects_wrong_sign_and_missing_column(tmp_path):
    path = tmp_path / "supply.txt"
    write_supply(path, lambda time: 1e-3)
    with pytest.raises(ValueError, match="no power"):
        pisweep.supply_power_mw(path)
    write_supply(path, lambda time: -1e-3, names=("time", "v(vddc)", "i(vdda)"))
    with pytest.raises(ValueError, match="i\\(vddc\\)"):
        pisweep.supply_power_mw(path)
    path.write_text(" time v(vddc) i(vddc)\n 0 1.8 -1e-3\n 1e-12 1.8 oops\n")
    with pytest.raises(ValueError):
        pisweep.supply_power_mw(path)


def test_missed_pulses(tmp_path):
    # Pulse 45 is the first of code 9, inside the settling time, and pulse 102
    # is the third of code 20, after it. Both are counted, and neither moves
    # a phase or a duty cycle.
    wanted = [(100.0 + 23.0 * code) % 800.0 for code in range(32)]
    path = tmp_path / "pi_sweep.txt"
    write_wave(path, wanted, high_fraction=0.45, drop={45, 102})
    phases, duties, missed = pisweep.measure_wave(path)
    assert missed == 2
    assert np.allclose(piphase.wrap_ps(np.array(phases) - wanted), 0.0, atol=0.5)
    assert np.allclose(duties, 45.0, atol=0.2)

    # two pulses in a row
    write_wave(path, wanted, high_fraction=0.45, drop={103, 104})
    assert pisweep.measure_wave(path)[2] == 2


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
    assert pisweep.transition_ps(time, values, VDD) == pytest.approx(60.0, abs=0.5)
    assert pisweep.transition_ps(time, values, VDD, rising=False) == pytest.approx(24.0, abs=0.5)
    time, values = trapezoid(40.0, 100.0)
    assert pisweep.transition_ps(time, values, VDD) == pytest.approx(24.0, abs=0.5)
    assert pisweep.transition_ps(time, values, VDD, rising=False) == pytest.approx(60.0, abs=0.5)


def test_transition_without_swing_fails():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        pisweep.transition_ps(time, np.full_like(time, 0.5 * VDD), VDD)
    with pytest.raises(ValueError):
        pisweep.transition_ps(time, 0.5 * VDD + 0.1 * np.sin(2e10 * time), VDD)


# The bench's code sequence: codes 0 to 31 held for PERIODS each (QUADRANT for
# 8, 16 and 24), with short visits across every quadrant boundary, after SETTLE
# periods of code 0.
PERIODS, QUADRANT, DIP, SETTLE = 4, 6, 2, 5

BENCH_SEQUENCE = [(0, PERIODS)]

for _code in range(1, 32):
    BENCH_SEQUENCE.append((_code, QUADRANT if _code % 8 == 0 else PERIODS))
    if _code % 8 == 0:
        BENCH_SEQUENCE += [(_code - 1, DIP), (_code, DIP)]

BENCH_SEQUENCE += [(0, DIP), (31, DIP)]

MIX_NAMES = ["xpi.xcorea.mix", "xpi.xcoreb.mix"]

# The enable rises two periods after the first ci rising edge.
ENABLE_PS = 100.0 + 2 * 800.0


def bench_wave(path, phase_of_code, revisit_shift=0.0, high_fraction=0.45, extra=(),
               missing=(), mix_levels=None, drop_columns=(), marker=True, input_skew=None, ckpib_lag=None,
               current_mode=False, amplitude=None, high_of_edge=None, sequence=None):
    """A wrdata file like the one benches/pi.sp writes, from an ideal ckpi edge train.

    Codes change 700 ps after a ci rising edge, and a code's second visit is
    moved by revisit_shift ps. Rising edges numbered in missing are left out and
    extra holds times (ps) of added pulses. mix_levels(visit, mixer) gives the
    (low, high) levels of a mixer. Returns the edge train without its changes
    and the start of each visit in ps. input_skew moves the interpolator's
    input phases (ci1, cq1, cib1, cqb1) by so many ps each. ckpib_lag(edge,
    rising) gives how many ps CKPIB's opposite edge follows a CKPI edge at
    edge ps. Without it CKPIB mirrors CKPI.

    With current_mode the mixing nodes give way to the enable and the summing
    nodes, whose difference is a sine in phase with the visit's code of
    amplitude(visit) volts, 0.3 V without it. high_of_edge(rise) gives the high
    time in ps of the pulse rising at rise ps. sequence replaces BENCH_SEQUENCE.
    """
    input_skew = input_skew or {}
    sequence = sequence or BENCH_SEQUENCE
    period, start, ramp, step = 800.0, 100.0, 20.0, 5.0
    moment, seen, slots = -period + start + 700.0, set(), []
    marker_time = moment + SETTLE * period
    for visit, (code, periods) in enumerate(sequence):
        slots.append((code, 0.0 if visit == 0 else moment + SETTLE * period,
                      revisit_shift if code in seen else 0.0, visit))
        seen.add(code)
        moment += periods * period
    stop = moment + SETTLE * period
    starts = [slot[1] for slot in slots]

    def slot_at(time):
        return slots[int(np.searchsorted(starts, time, side="right")) - 1]

    # Each edge takes the phase of the visit under way half a period before it.
    phase = phase_of_code[0]
    train = [start + phase]
    while train[-1] < stop - 2 * period:
        code, _, shift, _ = slot_at(train[-1] + period / 2)
        wanted = phase_of_code[code] + shift
        train.append(train[-1] + period + float(piphase.wrap_ps(wanted - phase)))
        phase = wanted
    rises = sorted([rise for index, rise in enumerate(train) if index not in missing] + list(extra))
    falls = [rise + (100.0 if rise in extra else high_of_edge(rise) if high_of_edge else high_fraction * period)
             for rise in rises]

    time = np.arange(0.0, stop, step)
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD),
                   (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    ckpi = np.interp(time, *zip(*points))
    if ckpib_lag is None:
        ckpib = VDD - ckpi
    else:
        opposite = [(0.0, VDD)]
        for rise, fall in zip(rises, falls):
            falling, rising = rise + ckpib_lag(rise, True), fall + ckpib_lag(fall, False)
            opposite += [(falling - ramp / 2, VDD), (falling + ramp / 2, 0.0),
                         (rising - ramp / 2, 0.0), (rising + ramp / 2, VDD)]
        ckpib = np.interp(time, *zip(*opposite))
    clock = [(0.0, 0.0)]
    for edge in np.arange(start, stop, period):
        clock += [(edge - ramp / 2, 0.0), (edge + ramp / 2, VDD),
                  (edge + period / 2 - ramp / 2, VDD), (edge + period / 2 + ramp / 2, 0.0)]
    ci = np.interp(time, *zip(*clock))
    slot_index = np.searchsorted(starts, time, side="right") - 1
    code_of_time = np.array([slots[index][0] for index in slot_index])

    # the interpolator's inputs, each quarter after the last with its own lag
    inputs = {}
    for quarter, phase in enumerate(("ci1", "cq1", "cib1", "cqb1")):
        lag = 150.0 + quarter * period / 4 + input_skew.get(phase, 0.0)
        inputs[f"v({phase})"] = np.interp(time - lag, *zip(*clock), left=0.0)

    columns = {"time": time * 1e-12, "v(ci)": ci, **inputs, "v(ckpi)": ckpi, "v(ckpib)": ckpib,
               "v(vddc)": np.full_like(time, VDD), "i(Vddc)": np.full_like(time, -2e-3),
               "v(vddpi)": np.full_like(time, VDD), "i(Vddpi)": np.full_like(time, -1e-3),
               "v(sweep)": np.where(time >= marker_time, VDD, 0.0) if marker else np.zeros_like(time)}
    if current_mode:
        columns["v(en)"] = np.interp(time, [ENABLE_PS - ramp / 2, ENABLE_PS + ramp / 2], [0.0, VDD])
        amplitudes = np.array([amplitude(visit) if amplitude else 0.3 for visit in range(len(slots))])
        phases = np.asarray(phase_of_code, dtype=float)[code_of_time]
        difference = amplitudes[slot_index] * np.sin(2 * np.pi * (time - start - phases) / period)
        columns["v(xpi.sump)"] = VDD / 2 + difference / 2
        columns["v(xpi.sumn)"] = VDD / 2 - difference / 2
    else:
        for mixer, name in enumerate(MIX_NAMES):
            shape = ckpi / VDD if mixer == 0 else 1.0 - ckpi / VDD
            levels = np.array([mix_levels(visit, mixer) if mix_levels else (0.05, 1.75)
                               for visit in range(len(slots))])[slot_index]
            columns[f"v({name})"] = levels[:, 0] + (levels[:, 1] - levels[:, 0]) * shape
    for pin in piphase.CONTROL_PINS:
        levels = np.array([piphase.code_levels(code)[pin] for code in range(32)])
        columns[f"v({pin})"] = VDD * levels[code_of_time]
    names = [name for name in columns if name not in drop_columns]
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.6e", header=" ".join(names), comments=" ")
    return train, starts


def visit_edges(train, starts, visit):
    """Indices of the edges of the train within one visit."""
    end = starts[visit + 1] if visit + 1 < len(starts) else np.inf
    return [index for index, rise in enumerate(train) if starts[visit] <= rise < end]


def first_visit(code):
    return [visit for visit, (visited, _) in enumerate(BENCH_SEQUENCE) if visited == code][0]


BENCH_PHASES = [(40.0 + 25.0 * code + (6.0 if code == 13 else 0.0)) % 800.0 for code in range(32)]


def test_mix_swing_known_answer_both_orders():
    time = np.arange(0.0, 3200.0, 5.0)
    clock = ((time % 800.0) < 400.0).astype(float)
    low_top = 0.1 + 1.4 * clock
    high_bottom = 0.3 + 1.45 * (1.0 - clock)
    windows = [(0.0, 800.0), (800.0, 1600.0), (1600.0, 2400.0)]
    for waves in ([low_top, high_bottom], [high_bottom, low_top]):
        high, low = pisweep.mix_swing(time, waves, windows, VDD)
        assert high == pytest.approx(1.5 / VDD)
        assert low == pytest.approx(0.3 / VDD)

    # the worst window is picked, wherever it lies
    sagging = 0.05 + 1.7 * clock
    sagging[(time > 1600.0) & (time <= 2400.0)] *= 0.5
    for waves in ([sagging, low_top], [low_top, sagging]):
        assert pisweep.mix_swing(time, waves, windows, VDD)[0] == pytest.approx(0.875 / VDD)
        assert pisweep.mix_swing(time, waves, windows[:2], VDD)[0] == pytest.approx(1.5 / VDD)


def test_mix_swing_rejects_bad_input():
    time = np.arange(0.0, 1600.0, 5.0)
    wave = np.ones_like(time)
    with pytest.raises(ValueError):
        pisweep.mix_swing(time, [wave], [], VDD)
    with pytest.raises(ValueError):
        pisweep.mix_swing(time, [wave], [(2000.0, 2800.0)], VDD)
    with pytest.raises(ValueError):
        pisweep.mix_swing(time, [wave[:-1]], [(0.0, 800.0)], VDD)
    with pytest.raises(ValueError):
        pisweep.mix_swing(time, [wave], [(0.0, 800.0)], 0.0)
    with pytest.raises(ValueError):
        pisweep.mix_swing(time, [], [(0.0, 800.0)], VDD)


def test_bench_sequence_known_figures(tmp_path):
    # The second visits are 100 ps late, so a period is off the window where a
    # pair of them begins (8 7, 16 15, 24 23 and 31 0) and where it ends (8 9,
    # 16 17 and 24 25, the record stops on the last). The phases are those of
    # the first visits.
    path = tmp_path / "pi_sweep.txt"
    bench_wave(path, BENCH_PHASES, revisit_shift=100.0)
    sweep = pisweep.measure_sweep(path)
    assert np.allclose(piphase.wrap_ps(np.array(sweep["phases"]) - BENCH_PHASES), 0.0, atol=0.5)
    assert np.allclose(sweep["duties"], 45.0, atol=0.2)
    assert sweep["missed_edges"] == 7
    assert pisweep.missed_edges_from_wave(path) == 7
    assert sweep["mix_high_frac"] == pytest.approx(1.75 / VDD, abs=1e-3)
    assert sweep["mix_low_frac"] == pytest.approx(0.05 / VDD, abs=1e-3)

    # the extracted cell's flat names for the mixing nodes
    text = path.read_text().replace("xcorea.mix", "xcorea_mix").replace("xcoreb.mix", "xcoreb_mix")
    path.write_text(text)
    assert pisweep.measure_sweep(path)["mix_high_frac"] == pytest.approx(1.75 / VDD, abs=1e-3)

    # one-code steps everywhere keep every period inside the window
    bench_wave(path, BENCH_PHASES)
    assert pisweep.measure_sweep(path)["missed_edges"] == 0
    assert pisweep.missed_edges_from_wave(path) == 0


def test_bench_missed_and_extra_edges(tmp_path):
    # One rising edge is lost in code 20 after settling, and a spurious pulse
    # comes among the settling edges of code 3, so neither moves a phase.
    path = tmp_path / "pi_sweep.txt"
    train, starts = bench_wave(path, BENCH_PHASES)
    lost = visit_edges(train, starts, first_visit(20))[2]
    spurious = train[visit_edges(train, starts, first_visit(3))[0]] + 300.0
    bench_wave(path, BENCH_PHASES, missing={lost}, extra=[spurious])
    assert pisweep.missed_edges_from_wave(path) == 3
    sweep = pisweep.measure_sweep(path)
    assert sweep["missed_edges"] == 3
    assert np.allclose(piphase.wrap_ps(np.array(sweep["phases"]) - BENCH_PHASES), 0.0, atol=0.5)


def test_bench_edges_before_the_marker_are_left_out(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    bench_wave(path, BENCH_PHASES, missing={1, 2})
    assert pisweep.missed_edges_from_wave(path) == 0
    assert pisweep.measure_sweep(path)["missed_edges"] == 0


def test_bench_mix_swing_worst_in_both_orders(tmp_path):
    # Visit 13 (code 12) has mixer A's top at 1.5 V and visit 22 (code 20)
    # mixer B's bottom at 0.3 V. Deeper faults on a second visit (visit 9,
    # code 7) are not part of the upward sweep and are left out.
    visit_12, visit_20 = first_visit(12), first_visit(20)
    revisit_7 = [visit for visit, (code, _) in enumerate(BENCH_SEQUENCE) if code == 7][1]
    path = tmp_path / "pi_sweep.txt"
    for sagging in (0, 1):
        def levels(visit, mixer):
            if visit == revisit_7:
                return (0.6, 1.0)
            if visit == visit_12 and mixer == sagging:
                return (0.05, 1.5)
            if visit == visit_20 and mixer != sagging:
                return (0.3, 1.75)
            return (0.05, 1.75)
        bench_wave(path, BENCH_PHASES, mix_levels=levels)
        sweep = pisweep.measure_sweep(path)
        assert sweep["mix_high_frac"] == pytest.approx(1.5 / VDD, abs=1e-3)
        assert sweep["mix_low_frac"] == pytest.approx(0.3 / VDD, abs=1e-3)


def garble_line(path, number):
    lines = path.read_text().splitlines()
    lines[number] = lines[number].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_bench_wave_missing_or_garbled(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    for column in ("v(xpi.xcorea.mix)", "v(xpi.xcoreb.mix)", "v(sweep)", "v(vddc)", "v(pit3)"):
        bench_wave(path, BENCH_PHASES, drop_columns=(column,))
        with pytest.raises(ValueError, match=column[2:-1].replace(".", "\\.")):
            pisweep.measure_sweep(path)

    # a marker that never rises
    bench_wave(path, BENCH_PHASES, marker=False)
    with pytest.raises(ValueError, match="marker"):
        pisweep.measure_sweep(path)
    with pytest.raises(ValueError, match="marker"):
        pisweep.missed_edges_from_wave(path)

    # a number that does not parse
    bench_wave(path, BENCH_PHASES)
    garble_line(path, 400)
    with pytest.raises(ValueError):
        pisweep.measure_sweep(path)
    with pytest.raises(ValueError):
        pisweep.missed_edges_from_wave(path)


def test_bench_code_without_settled_edge(tmp_path):
    # code 17 loses the two edges left after settling
    path = tmp_path / "pi_sweep.txt"
    train, starts = bench_wave(path, BENCH_PHASES)
    edges = visit_edges(train, starts, first_visit(17))
    assert len(edges) == PERIODS
    bench_wave(path, BENCH_PHASES, missing=set(edges[2:]))
    with pytest.raises(ValueError, match="17"):
        pisweep.measure_sweep(path)


def pair_ramps(ckpib_points):
    """CKPI rising over 100 to 200 ps and falling over 500 to 600 ps on a 1 ps
    grid, and CKPIB through the given (ps, V) points."""
    time = np.arange(0.0, 800.0, 1.0)
    ckpi = np.interp(time, [100.0, 200.0, 500.0, 600.0], [0.0, VDD, VDD, 0.0])
    return time * 1e-12, ckpi, np.interp(time, *zip(*ckpib_points))


def test_pair_crossings_known_answer():
    # CKPIB falls 20 ps after CKPI rises and rises 30 ps after it falls. They
    # meet where 1.8 (t - 100) / 100 = 1.8 (220 - t) / 100, at 160 ps and 1.08 V,
    # and where 1.8 (600 - t) / 100 = 1.8 (t - 530) / 100, at 565 ps and 0.63 V.
    time, ckpi, ckpib = pair_ramps([(120.0, VDD), (220.0, 0.0), (530.0, 0.0), (630.0, VDD)])
    assert pisweep.pair_crossings_v(time, ckpi, ckpib, VDD) == pytest.approx([1.08, 0.63])
    assert pisweep.pair_crossings_v(time, ckpib, ckpi, VDD) == pytest.approx([1.08, 0.63])

    # a mirrored pair meets on a sample, at 150 and 550 ps, and counts once each
    time, ckpi, ckpib = pair_ramps([(100.0, VDD), (200.0, 0.0), (500.0, 0.0), (600.0, VDD)])
    assert pisweep.pair_crossings_v(time, ckpi, ckpib, VDD) == pytest.approx([0.9, 0.9])


def test_pair_crossings_of_bad_input_fail():
    time, ckpi, ckpib = pair_ramps([(120.0, VDD), (220.0, 0.0), (530.0, 0.0), (630.0, VDD)])
    for supply in (0.0, -VDD, float("nan")):
        with pytest.raises(ValueError, match="supply"):
            pisweep.pair_crossings_v(time, ckpi, ckpib, supply)
    with pytest.raises(ValueError):
        pisweep.pair_crossings_v(time, ckpi, ckpib[:-1], VDD)
    with pytest.raises(ValueError):
        pisweep.pair_crossings_v(time[:1], ckpi[:1], ckpib[:1], VDD)
    with pytest.raises(ValueError):
        pisweep.pair_crossings_v(time, ckpi, np.where(time > 300e-12, np.nan, ckpib), VDD)
    with pytest.raises(ValueError):
        pisweep.pair_crossings_v(time[::-1], ckpi, ckpib, VDD)
    with pytest.raises(ValueError, match="never cross"):
        pisweep.pair_crossings_v(time, 0.5 * ckpi, 0.5 * ckpi + 0.2, VDD)
    with pytest.raises(ValueError, match="ckpib does not swing"):
        pisweep.pair_crossings_v(time, ckpi, np.full_like(ckpi, 0.5 * VDD), VDD)


# The sweep marker rises SETTLE periods into the record.
MARKER_PS = SETTLE * 800.0


def test_bench_pair_crossing_known_answer(tmp_path):
    # With 20 ps ramps, CKPIB's edge d ps behind CKPI's meets it at u = d / 2
    # into CKPI's ramp, at (1/2 + d / 40) of the supply on a rising CKPI edge
    # and (1/2 - d / 40) on a falling one. Before the marker d is 16 ps, 40 %
    # off, and after it 4 ps, 10 % off.
    path = tmp_path / "pi_sweep.txt"
    bench_wave(path, BENCH_PHASES, ckpib_lag=lambda edge, rising: 16.0 if edge < MARKER_PS else 4.0)
    assert pisweep.pair_cross_pct(path) == pytest.approx(10.0, abs=1e-3)

    # a mirrored pair crosses at half the supply
    bench_wave(path, BENCH_PHASES)
    assert pisweep.pair_cross_pct(path) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(6.0, -2.0), (-2.0, 6.0), (-6.0, 2.0), (2.0, -6.0)])
def test_bench_pair_crossing_worst_in_both_orders(tmp_path, first, second):
    # A lag of 6 ps is 15 % off and one of 2 ps is 5 % off, either sign.
    # Before the marker every edge is 40 % off.
    path = tmp_path / "pi_sweep.txt"
    bench_wave(path, BENCH_PHASES, ckpib_lag=lambda edge, rising: 16.0 if edge < MARKER_PS
               else first if rising else second)
    assert pisweep.pair_cross_pct(path) == pytest.approx(15.0, abs=1e-3)

    # the same lags on the first visits of codes 3 and 27, the rest mirrored
    train, starts = bench_wave(path, BENCH_PHASES)
    early, late = first_visit(3), first_visit(27)

    def lag(edge, rising):
        if edge < MARKER_PS:
            return 16.0
        if starts[early] <= edge < starts[early + 1]:
            return first
        if starts[late] <= edge < starts[late + 1]:
            return second
        return 0.0

    bench_wave(path, BENCH_PHASES, ckpib_lag=lag)
    assert pisweep.pair_cross_pct(path) == pytest.approx(15.0, abs=1e-3)


def test_bench_pair_crossing_missing_or_garbled(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    for column in ("v(ckpib)", "v(vddc)", "v(sweep)"):
        bench_wave(path, BENCH_PHASES, drop_columns=(column,))
        with pytest.raises(ValueError, match=column[2:-1]):
            pisweep.pair_cross_pct(path)

    bench_wave(path, BENCH_PHASES, marker=False)
    with pytest.raises(ValueError, match="marker"):
        pisweep.pair_cross_pct(path)

    # CKPIB stuck low
    bench_wave(path, BENCH_PHASES)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(ckpib)")
    for number, line in enumerate(lines[1:], start=1):
        values = line.split()
        values[column] = "0.0"
        lines[number] = " ".join(values)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="ckpib"):
        pisweep.pair_cross_pct(path)

    bench_wave(path, BENCH_PHASES)
    garble_line(path, 400)
    with pytest.raises(ValueError):
        pisweep.pair_cross_pct(path)


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES, revisit_shift=100.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"quadrature_error_ps", "missed_edges", "inl_deg", "span3_ps", "span4_ps", "span7_ps",
                            "span8_ps", "dnl_ps", "duty_pct", "duty_range_pct", "pair_cross_pct", "mix_high_frac",
                            "mix_low_frac", "power_mw", "load_power_mw"}
    assert float(printed["quadrature_error_ps"]) < 0.5
    assert printed["missed_edges"] == "7"
    assert float(printed["mix_high_frac"]) == pytest.approx(1.75 / VDD, abs=1e-3)
    assert float(printed["mix_low_frac"]) == pytest.approx(0.05 / VDD, abs=1e-3)
    assert float(printed["duty_pct"]) == pytest.approx(5.0, abs=0.2)
    assert float(printed["pair_cross_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(printed["power_mw"]) == pytest.approx(1.8, rel=1e-3)
    assert float(printed["load_power_mw"]) == pytest.approx(3.6, rel=1e-3)


def test_post_prints_each_span_and_the_pair_crossing(tmp_path, monkeypatch, capsys):
    # Each code is 1 ps later per code within its quadrant, so a quadrant's
    # steps are 26 ps and the step into the next one is 18 ps. A span of n codes
    # within a quadrant is n ps too long and one across a boundary 8 - n ps too
    # short, so the 3-, 4-, 7- and 8-code spans are off by at most 5, 4, 7 and 0 ps.
    # CKPIB 6 ps behind CKPI meets it 15 % of the supply off half.
    sawtooth = [(40.0 + 25.0 * code + code % 8) % 800.0 for code in range(32)]
    assert np.max(np.abs(piphase.span_errors_ps(sawtooth, 3))) == pytest.approx(5.0)
    bench_wave(tmp_path / "pi_sweep.txt", sawtooth, ckpib_lag=lambda edge, rising: 6.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    spans = {name: float(printed[name]) for name in ("span3_ps", "span4_ps", "span7_ps", "span8_ps")}
    assert spans == pytest.approx({"span3_ps": 5.0, "span4_ps": 4.0, "span7_ps": 7.0, "span8_ps": 0.0}, abs=0.05)
    assert float(printed["pair_cross_pct"]) == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("phase, skew", [("cq1", 12.0), ("cqb1", -30.0), ("cib1", 190.0)])
def test_post_reads_the_quadrature_at_the_inputs(tmp_path, monkeypatch, capsys, phase, skew):
    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES, input_skew={phase: skew})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pi_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["quadrature_error_ps"]) == pytest.approx(abs(skew), abs=0.5)


def test_post_fails_without_an_input_phase(tmp_path, monkeypatch, capsys):
    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES, drop_columns=("v(cqb1)",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_post.main() == 1
    captured = capsys.readouterr()
    assert "cqb1" in captured.err
    assert "quadrature_error_ps" not in captured.out


def test_post_fails_loudly(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_post.main() == 1
    assert capsys.readouterr().err.startswith("pi_post:")

    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES, drop_columns=("v(xpi.xcoreb.mix)",))
    assert pi_post.main() == 1
    assert "xpi.xcoreb.mix" in capsys.readouterr().err

    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES, drop_columns=("v(ckpib)",))
    assert pi_post.main() == 1
    captured = capsys.readouterr()
    assert "ckpib" in captured.err
    assert "pair_cross_pct" not in captured.out

    train, starts = bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES)
    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES,
               missing=set(visit_edges(train, starts, first_visit(9))[2:]))
    assert pi_post.main() == 1
    assert "9" in capsys.readouterr().err


# current-mode cell

def sine(amplitude, delay=100.25, periods=2):
    """A differential sine of the clock period on a 1 ps grid, rising through zero at delay ps."""
    time = np.arange(0.0, periods * 800.0, 1.0)
    return time, amplitude * np.sin(2 * np.pi * (time - delay) / 800.0)


def test_zero_crossings_known_answer():
    # 200 mV of sine rises through zero at 100.25 and 900.25 ps and falls at
    # 500.25 and 1300.25 ps, at 2 pi 0.2 / 800 V/ps either way
    time, wave = sine(0.2)
    times, slopes = pisweep.zero_crossings(time, wave)
    steepest = 2 * np.pi * 0.2 / 800.0
    assert times == pytest.approx([100.25, 500.25, 900.25, 1300.25], abs=0.01)
    assert slopes == pytest.approx([steepest, -steepest, steepest, -steepest], rel=1e-3)

    flat = pisweep.zero_crossings(time, wave + 0.3)
    assert len(flat[0]) == 0 and len(flat[1]) == 0


def test_half_swing_takes_the_smallest_window():
    # periods that start at a zero crossing, so that a period can be scaled alone
    time, wave = sine(0.2, delay=0.25)
    windows = [(0.0, 800.0), (800.0, 1600.0)]
    assert pisweep.half_swing(time, wave, windows) == pytest.approx(0.2, rel=1e-3)

    # the second period at half the amplitude, then the first
    for small in (0, 1):
        shrunk = np.where((time >= 800.0) == bool(small), 0.5 * wave, wave)
        assert pisweep.half_swing(time, shrunk, windows) == pytest.approx(0.1, rel=1e-3)
        assert pisweep.half_swing(time, shrunk, windows[1 - small:2 - small]) == pytest.approx(0.2, rel=1e-3)


def test_crossing_slope_takes_the_slower_edge_in_both_orders():
    time, wave = sine(0.2)
    assert pisweep.crossing_slope(time, wave, [(0.0, 1600.0)]) == pytest.approx(2 * np.pi * 0.2 / 800.0, rel=1e-3)

    # -0.2 to 0.2 V over 100 ps one way and over 200 ps the other: 4 and 2 mV/ps
    time = np.arange(0.0, 1600.0, 1.0)
    fast_rise = np.interp(time, [100.0, 200.0, 400.0, 600.0, 900.0, 1000.0, 1200.0, 1400.0],
                          [-0.2, 0.2, 0.2, -0.2, -0.2, 0.2, 0.2, -0.2])
    fast_fall = -fast_rise
    for wave in (fast_rise, fast_fall):
        assert pisweep.crossing_slope(time, wave, [(0.0, 1600.0)]) == pytest.approx(0.002, rel=1e-6)

    # only the crossings inside the windows count
    with pytest.raises(ValueError, match="no rising or no falling"):
        pisweep.crossing_slope(time, fast_rise, [(0.0, 400.0)])


def test_current_mode_functions_reject_bad_input():
    time, wave = sine(0.2)
    windows = [(0.0, 800.0)]
    for call in (pisweep.half_swing, pisweep.crossing_slope):
        with pytest.raises(ValueError):
            call(time, wave[:-1], windows)
        with pytest.raises(ValueError):
            call(time, np.where(time > 300.0, np.nan, wave), windows)
        with pytest.raises(ValueError):
            call(time[::-1], wave, windows)
        with pytest.raises(ValueError):
            call(time, wave, [])
    with pytest.raises(ValueError, match="no samples"):
        pisweep.half_swing(time, wave, [(2000.0, 2800.0)])
    with pytest.raises(ValueError):
        pisweep.crossing_slope(time, wave + 0.3, windows)
    with pytest.raises(ValueError):
        pisweep.zero_crossings(time, wave[:-1])


def summing_amplitudes(small, smaller):
    """Volts of each visit: code 12's first visit at small, code 20's at smaller,
    and a smaller one still on code 7's second visit, which is not measured."""
    revisit_7 = [visit for visit, (code, _) in enumerate(BENCH_SEQUENCE) if code == 7][1]
    levels = {first_visit(12): small, first_visit(20): smaller, revisit_7: 0.05}
    return lambda visit: levels.get(visit, 0.3)


@pytest.mark.parametrize("small, smaller", [(0.2, 0.1), (0.1, 0.2)])
def test_summing_known_answer_both_orders(tmp_path, small, smaller):
    path = tmp_path / "pi_sweep.txt"
    bench_wave(path, BENCH_PHASES, current_mode=True, amplitude=summing_amplitudes(small, smaller))
    amplitudes, slopes = pisweep.measure_summing(path)
    wanted = np.full(32, 0.3)
    wanted[12], wanted[20] = small, smaller
    assert amplitudes == pytest.approx(1e3 * wanted, rel=1e-3)
    assert slopes == pytest.approx(1e3 * 2 * np.pi * wanted / 800.0, rel=2e-3)


def test_summing_missing_or_garbled(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    with pytest.raises(ValueError):
        pisweep.measure_summing(path)

    for column in ("v(xpi.sump)", "v(xpi.sumn)", "v(sweep)"):
        bench_wave(path, BENCH_PHASES, current_mode=True, drop_columns=(column,))
        with pytest.raises(ValueError, match=column[2:-1].replace(".", "\\.")):
            pisweep.measure_summing(path)

    # code 12 without a swing never crosses zero
    bench_wave(path, BENCH_PHASES, current_mode=True, amplitude=summing_amplitudes(0.0, 0.3))
    with pytest.raises(ValueError, match="code 12"):
        pisweep.measure_summing(path)

    bench_wave(path, BENCH_PHASES, current_mode=True)
    lines = path.read_text().splitlines()
    lines[400] = " ".join(lines[400].split()[:-1] + ["nan"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        pisweep.measure_summing(path)


def test_sweep_with_and_without_the_mixing_nodes(tmp_path):
    path = tmp_path / "pi_sweep.txt"
    bench_wave(path, BENCH_PHASES, current_mode=True)
    sweep = pisweep.measure_sweep(path, mix=False)
    assert "mix_high_frac" not in sweep
    assert np.allclose(piphase.wrap_ps(np.array(sweep["phases"]) - BENCH_PHASES), 0.0, atol=0.5)
    assert np.allclose(sweep["duties"], 45.0, atol=0.2)
    with pytest.raises(ValueError, match="xpi\\.xcorea\\.mix"):
        pisweep.measure_sweep(path, mix=True)

    bench_wave(path, BENCH_PHASES, mix_levels=lambda visit, mixer: (0.2, 1.6))
    assert pisweep.measure_sweep(path, mix=True)["mix_high_frac"] == pytest.approx(1.6 / VDD, abs=1e-3)
    assert "mix_low_frac" not in pisweep.measure_sweep(path, mix=False)


def enable_pulses(first, last, measured=None):
    """High time in ps of each pulse: 40 % before the enable, first % for the
    first pulse after it, measured % for the third after the sweep marker (the
    first that the sweep measures), last % for the others up to the change to
    code 1 and 45 % after it."""
    marker = -800.0 + 100.0 + 700.0 + SETTLE * 800.0
    def high_of_edge(rise):
        if rise < ENABLE_PS:
            return 320.0
        if rise < ENABLE_PS + 800.0:
            return first * 8.0
        if measured is not None and marker + 1600.0 < rise <= marker + 2400.0:
            return measured * 8.0
        return last * 8.0 if rise < 7200.0 else 360.0
    return high_of_edge


@pytest.mark.parametrize("first, measured, last", [(52.0, 50.6, 50.0), (50.0, 51.0, 52.0)])
def test_enable_duty_known_answer_both_orders(tmp_path, first, measured, last):
    path = tmp_path / "pi_sweep.txt"
    bench_wave(path, BENCH_PHASES, current_mode=True, high_of_edge=enable_pulses(first, last, measured))
    assert pisweep.enable_duty_from_wave(path) == pytest.approx((first, measured, last), abs=0.01)

    bench_wave(path, BENCH_PHASES, current_mode=True, high_of_edge=enable_pulses(first, last))
    assert pisweep.enable_duty_from_wave(path) == pytest.approx((first, last, last), abs=0.01)


def test_enable_duty_from_a_later_start():
    time = np.arange(0.0, 8000.0, 5.0)
    clock = VDD * ((time - 100.0) % 800.0 < np.where(time < 3000.0, 420.0, 400.0))
    enable = VDD * (time > 1000.0)
    step = VDD * (time > 7000.0)
    assert pisweep.enable_duty_pct(time, enable, clock, [step], VDD) == pytest.approx((52.5, 50.0))
    assert pisweep.enable_duty_pct(time, enable, clock, [step], VDD, begin=2000.0) == pytest.approx((52.5, 50.0))
    assert pisweep.enable_duty_pct(time, enable, clock, [step], VDD, begin=2000.0, skip=1) \
        == pytest.approx((50.0, 50.0))
    with pytest.raises(ValueError, match="pass over"):
        pisweep.enable_duty_pct(time, enable, clock, [step], VDD, skip=-1)
    with pytest.raises(ValueError, match="no whole ckpi pulse"):
        pisweep.enable_duty_pct(time, enable, clock, [step], VDD, skip=20)


def test_enable_duty_of_bad_input_fails(tmp_path):
    time = np.arange(0.0, 4000.0, 5.0)
    clock = VDD * ((time - 100.0) % 800.0 < 400.0)
    enable = VDD * (time > 1000.0)
    low, step = np.zeros_like(time), VDD * (time > 3000.0)
    assert pisweep.enable_duty_pct(time, enable, clock, [low, step], VDD) == pytest.approx((50.0, 50.0))
    with pytest.raises(ValueError, match="enable"):
        pisweep.enable_duty_pct(time, np.zeros_like(time), clock, [low, step], VDD)
    with pytest.raises(ValueError, match="no control pin moves"):
        pisweep.enable_duty_pct(time, enable, clock, [low], VDD)
    with pytest.raises(ValueError, match="between levels"):
        pisweep.enable_duty_pct(time, enable, clock, [step, np.full_like(time, VDD / 2)], VDD)
    with pytest.raises(ValueError, match="no whole ckpi pulse"):
        pisweep.enable_duty_pct(time, enable, clock, [VDD * (time > 1200.0)], VDD)
    with pytest.raises(ValueError):
        pisweep.enable_duty_pct(time, enable, clock[:-1], [step], VDD)
    with pytest.raises(ValueError, match="supply"):
        pisweep.enable_duty_pct(time, enable, clock, [step], float("nan"))

    path = tmp_path / "pi_sweep.txt"
    bench_wave(path, BENCH_PHASES)
    with pytest.raises(ValueError, match="missing columns en"):
        pisweep.enable_duty_from_wave(path)


def test_last_edges_known_answer():
    # Code c holds three pulses from cycle 3c, rising 10 + 20c ps after the ci
    # edge and 1 ps later each, high for 300, 310 and 320 ps. The odd codes
    # change within the last pulse, so their last whole pulse is the second.
    ci_rises = 800.0 * np.arange(96)
    rises, rise_codes, falls, fall_codes = [], [], [], []
    for code in range(32):
        for pulse in range(3):
            rise = 800.0 * (3 * code + pulse) + 10.0 + 20.0 * code + pulse
            rises.append(rise)
            falls.append(rise + 300.0 + 10.0 * pulse)
            rise_codes.append(code)
            fall_codes.append(code + 1 if pulse == 2 and code % 2 else code)
    phases, fall_times = pisweep.last_edges_ps(ci_rises, rises, rise_codes, falls, fall_codes)
    assert phases == pytest.approx([12.0 + 20.0 * code for code in range(32)])
    assert fall_times == pytest.approx([(321.0 if code % 2 else 332.0) + 20.0 * code for code in range(32)])

    with pytest.raises(ValueError, match="one code"):
        pisweep.last_edges_ps(ci_rises, rises, rise_codes[:-1], falls, fall_codes)
    with pytest.raises(ValueError, match="31"):
        pisweep.last_edges_ps(ci_rises, rises, rise_codes, falls, fall_codes[:-3] + [None] * 3)


def test_hold_edges_from_bench_wave(tmp_path):
    # The last pulse of each visit is 20 ps longer. It ends under its own code
    # when it falls before the code changes, 700 ps after a ci edge, and
    # otherwise the pulse before it is taken.
    path = tmp_path / "pi_sweep.txt"
    train, starts = bench_wave(path, BENCH_PHASES)
    last = {train[visit_edges(train, starts, visit)[-1]] for visit in range(len(starts))}
    bench_wave(path, BENCH_PHASES, high_of_edge=lambda rise: 380.0 if rise in last else 360.0)
    phases, falls = pisweep.hold_edges_from_wave(path)
    assert np.allclose(phases, BENCH_PHASES, atol=0.01)
    change = [(700.0 - phase) % 800.0 for phase in BENCH_PHASES]
    assert np.allclose(falls, [phase + (380.0 if 380.0 < after else 360.0)
                               for phase, after in zip(BENCH_PHASES, change)], atol=0.01)

    bench_wave(path, BENCH_PHASES, drop_columns=("v(pit6)",))
    with pytest.raises(ValueError, match="pit6"):
        pisweep.hold_edges_from_wave(path)


@pytest.mark.parametrize("periods", [(2, 3), (3, 2)])
def test_hold_difference_of_bench_waves_both_orders(tmp_path, periods):
    # Code 5 is 1.5 ps early and code 22 0.7 ps late in the run of three
    # periods. Code 0 comes back at the end, so that code 31 holds its time.
    moved = list(BENCH_PHASES)
    moved[5] -= 1.5
    moved[22] += 0.7
    edges = []
    for hold in periods:
        path = tmp_path / f"hold{hold}.txt"
        sequence = [(code, hold) for code in range(32)] + [(0, hold)]
        bench_wave(path, moved if hold == 3 else BENCH_PHASES, sequence=sequence)
        edges.append(pisweep.hold_edges_from_wave(path))
    assert pisweep.hold_difference_ps(edges[0][0], edges[1][0]) == pytest.approx(1.5, abs=0.01)
    assert pisweep.hold_difference_ps(edges[0][1], edges[1][1]) == pytest.approx(1.5, abs=0.01)


def test_hold_difference_known_answer():
    first = np.array(BENCH_PHASES)
    second = first.copy()
    second[5] += 0.8
    second[9] -= 1.5
    assert pisweep.hold_difference_ps(first, second) == pytest.approx(1.5)
    assert pisweep.hold_difference_ps(second, first) == pytest.approx(1.5)

    # across the end of the period
    first[3], second[3] = 799.0, 2.0
    assert pisweep.hold_difference_ps(first, second) == pytest.approx(3.0)
    assert pisweep.hold_difference_ps(second, first) == pytest.approx(3.0)

    for bad in (first[:-1], np.where(np.arange(32) == 4, np.nan, first), ["x"] * 32):
        with pytest.raises(ValueError):
            pisweep.hold_difference_ps(bad, second)
        with pytest.raises(ValueError):
            pisweep.hold_difference_ps(second, bad)


def test_supply_shift_known_answer_and_sign():
    # 2 ps later at the higher supply on every code but code 7, 4 ps earlier
    low = np.array(BENCH_PHASES)
    high = low + 2.0
    high[7] = low[7] - 4.0
    mean, largest = pisweep.supply_shift_ps_per_mv(low, high, 40.0)
    assert mean == pytest.approx((31 * 2.0 - 4.0) / 32 / 40.0)
    assert largest == pytest.approx(0.1)

    # later at the lower supply
    mean, largest = pisweep.supply_shift_ps_per_mv(high, low, 40.0)
    assert mean == pytest.approx(-(31 * 2.0 - 4.0) / 32 / 40.0)
    assert largest == pytest.approx(0.1)

    # across the end of the period, and over 20 mV
    low[3], high[3] = 799.0, 1.0
    assert pisweep.supply_shift_ps_per_mv(low, high, 20.0)[0] == pytest.approx((30 * 2.0 - 4.0 + 2.0) / 32 / 20.0)

    for step in (0.0, -40.0, float("nan")):
        with pytest.raises(ValueError, match="step"):
            pisweep.supply_shift_ps_per_mv(low, high, step)
    with pytest.raises(ValueError):
        pisweep.supply_shift_ps_per_mv(low[:-1], high, 40.0)
    with pytest.raises(ValueError):
        pisweep.supply_shift_ps_per_mv(low, np.where(np.arange(32) == 4, np.inf, high), 40.0)


def run_post(folder, *options):
    """pi_post as signoff runs it, and its printed figures and per-code lines."""
    made = subprocess.run([sys.executable, str(ROOT / "benches" / "pi_post.py"), *options],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, cwd=ROOT,
                          capture_output=True, text=True)
    lines = made.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    lists = {name: [float(value) for value in values.split()]
             for name, values in (line.split(": ") for line in lines if ": " in line)}
    return made, figures, lists


@pytest.mark.parametrize("small, smaller", [(0.2, 0.1), (0.1, 0.2)])
def test_post_current_mode_prints_the_summing_nodes(tmp_path, small, smaller):
    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES, current_mode=True,
               amplitude=summing_amplitudes(small, smaller), high_of_edge=enable_pulses(50.3, 50.0, 50.2))
    made, figures, lists = run_post(tmp_path, "--current-mode")
    assert made.returncode == 0, made.stderr
    assert len(lists["amplitude_by_code_mv"]) == 32 and len(lists["slope_by_code_mv_ps"]) == 32
    assert lists["amplitude_by_code_mv"][12] == pytest.approx(1e3 * small, abs=0.2)
    assert lists["amplitude_by_code_mv"][20] == pytest.approx(1e3 * smaller, abs=0.2)
    assert float(figures["amplitude_mv"]) == pytest.approx(100.0, abs=0.2)
    assert float(figures["crossing_slope_mv_ps"]) == pytest.approx(2 * np.pi * 100.0 / 800.0, rel=2e-3)
    assert float(figures["enable_duty_first_pct"]) == pytest.approx(50.3, abs=0.01)
    assert float(figures["enable_duty_measured_pct"]) == pytest.approx(50.2, abs=0.01)
    assert float(figures["enable_duty_last_pct"]) == pytest.approx(50.0, abs=0.01)
    assert float(figures["enable_duty_shift_pct"]) == pytest.approx(-0.2, abs=0.01)
    assert "mix_high_frac" not in figures
    assert {"inl_deg", "duty_pct", "power_mw"} <= set(figures)


def test_post_holds_prints_the_last_edges(tmp_path):
    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES)
    made, figures, lists = run_post(tmp_path, "--holds")
    assert made.returncode == 0, made.stderr
    assert set(figures) == {"quadrature_error_ps", "missed_edges"}
    assert set(lists) == {"last_phases_ps", "last_falls_ps"}
    assert np.allclose(lists["last_phases_ps"], BENCH_PHASES, atol=0.01)
    assert np.allclose(lists["last_falls_ps"], np.array(BENCH_PHASES) + 360.0, atol=0.01)


def test_post_holds_of_two_periods_on_the_current_mode_cell(tmp_path):
    sequence = [(code, 2) for code in range(32)] + [(0, 2)]
    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES, current_mode=True, sequence=sequence)
    made, figures, lists = run_post(tmp_path, "--current-mode", "--holds")
    assert made.returncode == 0, made.stderr
    assert set(figures) == {"quadrature_error_ps", "missed_edges"}
    assert np.allclose(lists["last_phases_ps"], BENCH_PHASES, atol=0.01)

    made, figures, lists = run_post(tmp_path, "--current-mode")
    assert made.returncode != 0
    assert "no settled ckpi edge" in made.stderr


def test_post_default_keeps_the_mix_swing(tmp_path):
    bench_wave(tmp_path / "pi_sweep.txt", BENCH_PHASES, mix_levels=lambda visit, mixer: (0.2, 1.6))
    made, figures, lists = run_post(tmp_path)
    assert made.returncode == 0, made.stderr
    assert float(figures["mix_high_frac"]) == pytest.approx(1.6 / VDD, abs=1e-3)
    assert "amplitude_mv" not in figures and "last_phases_ps" not in lists


@pytest.mark.parametrize("options", [(), ("--current-mode",), ("--holds",)])
def test_post_garbled_wave_fails(tmp_path, options):
    path = tmp_path / "pi_sweep.txt"
    bench_wave(path, BENCH_PHASES, current_mode=True)
    garble_line(path, 400)
    made, figures, lists = run_post(tmp_path, *options)
    assert made.returncode != 0
    assert made.stderr.startswith("pi_post:")
    assert not figures and not lists
