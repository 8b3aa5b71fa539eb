import math
import re
from pathlib import Path

import numpy as np
import pytest

from model.prbs import prbs7
from sim.farend import (LAUNCH_CLASSES, analyse_lane, analyse_pads, deemphasis_db, group_power_mw,
                        level_mismatches, load_waves, mean_power_mw)

UI = 400e-12
OPTICAL = 100e-12
STEP = 2e-12
RAMP = 50e-12
START = 7.3 * UI
MAIN = (START + 60.375 * UI, START + 200.375 * UI)
POST = (MAIN[1], START + 340.375 * UI)
RECORD = START + 360 * UI
CASES = Path(__file__).parent / "cases"


# synthetic NRZ

def nrz(time, bits, start, amplitude=0.5, post=0.0, post_delay=1, post_from=0,
        rise_shift=0.0, fall_shift=0.0, odd_shift=0.0):
    """Differential NRZ with linear edges, bit i from start + i*UI.

    The post tap is a fraction of the amplitude, positive for de-emphasis, and
    applies from bit post_from. Rise and fall shifts move the data edges,
    never the steps between de-emphasised levels.
    """
    sign = 2.0 * np.asarray(bits) - 1
    delayed = np.concatenate((np.full(post_delay, sign[0]), sign[:-post_delay]))
    tap = np.where(np.arange(len(sign)) >= post_from, post, 0.0)
    levels = amplitude * ((1 - abs(tap)) * sign - tap * delayed)

    knots_t, knots_v = [time[0]], [levels[0]]
    for i in range(1, len(levels)):
        if levels[i] == levels[i - 1]:
            continue
        edge = start + i * UI
        if sign[i] > sign[i - 1]:
            edge += rise_shift
        elif sign[i] < sign[i - 1]:
            edge += fall_shift
        if i % 2:
            edge += odd_shift
        knots_t += [edge - RAMP / 2, edge + RAMP / 2]
        knots_v += [levels[i - 1], levels[i]]
    knots_t.append(time[-1])
    knots_v.append(levels[-1])
    return np.interp(time, knots_t, knots_v)


def lane(sent=None, shifts=(0, 0, 0), amplitudes=(0.5, 0.5, 0.5), flips=((), (), ()),
         rise=(0, 0, 0), fall=(0, 0, 0), vdda_ma=(-10.0, -20.0), vddc_ma=-5.0, odd=(0, 0, 0),
         rise_lead=(0, 0, 0), fall_lead=(0, 0, 0), commons=None):
    """Waveforms and meta of a three-electrode run with a main and a post part.

    On rising data transitions the rising pad crosses rise_lead ahead of the
    falling pad, and on falling ones fall_lead ahead, each pad moving half
    of it. commons gives the (p, n) common levels of each electrode.
    """
    if sent is None:
        sent = prbs7(400)
    if commons is None:
        commons = [(0.9 + 0.1 * k,) * 2 for k in range(3)]
    time = np.arange(0, RECORD, STEP)
    post_from = int(round((POST[0] - START) / UI))
    waves = {"time": time}
    for k in range(3):
        bits = np.array(sent, dtype=int)
        for j in flips[k]:
            bits[j] ^= 1
        edges = dict(amplitude=amplitudes[k], post=6 / 16, post_from=post_from, odd_shift=odd[k])
        start = START + k * OPTICAL + shifts[k]
        positive = nrz(time, bits, start, rise_shift=rise[k] - rise_lead[k] / 2,
                       fall_shift=fall[k] + fall_lead[k] / 2, **edges)
        negative = nrz(time, bits, start, rise_shift=rise[k] + rise_lead[k] / 2,
                       fall_shift=fall[k] - fall_lead[k] / 2, **edges)
        waves[f"v(e{k + 1}p)"] = commons[k][0] + positive / 2
        waves[f"v(e{k + 1}n)"] = commons[k][1] - negative / 2
    waves["i(vdda)"] = np.where(time < POST[0], vdda_ma[0], vdda_ma[1]) * 1e-3
    waves["i(vddc)"] = np.full_like(time, vddc_ma * 1e-3)
    meta = {
        "ui": UI,
        "optical_delay": OPTICAL,
        "sent": [int(bit) for bit in sent],
        "electrodes": [[f"v(e{k}p)", f"v(e{k}n)"] for k in (1, 2, 3)],
        "parts": [{"name": "main", "t0": MAIN[0], "t1": MAIN[1]},
                  {"name": "post", "t0": POST[0], "t1": POST[1]}],
        "supplies": [{"current": "i(vdda)", "volts": 1.8, "group": "outputs"},
                     {"current": "i(vddc)", "volts": 1.8, "group": "clocks"}],
        "rails": {"vddc": ["clocks"], "vdda": ["outputs"]},
        "start_bits": 40,
    }
    return waves, meta


def expected_bits(k, count=400, start_bits=40, windows=(MAIN, POST)):
    """Bits whose UI, centred on the nominal bit, lies inside a part window."""
    total = 0
    for j in range(start_bits, count):
        low = START + k * OPTICAL + j * UI
        high = low + UI
        if any(t0 <= low and high <= t1 for t0, t1 in windows):
            total += 1
    return total


def expected_first_bit(k, start_bits=40, windows=(MAIN, POST)):
    """First bit whose UI lies inside a part window."""
    for j in range(start_bits, 400):
        low = START + k * OPTICAL + j * UI
        if any(t0 <= low and low + UI <= t1 for t0, t1 in windows):
            return j
    raise ValueError("no bit inside the windows")


# bit check

def test_clean_lane():
    figures = analyse_lane(*lane())
    assert figures["errors"] == 0
    assert figures["errors_by_electrode"] == [0, 0, 0]
    assert figures["bits"] == min(expected_bits(k) for k in range(3)) == 278
    assert figures["eye_height_v"] == pytest.approx([1.0, 1.0, 1.0], abs=1e-3)


@pytest.mark.parametrize("first, last, fewest", [(60.1, 200.6, 0), (59.9, 200.4, 2)])
def test_bits_least_of_three(first, last, fewest):
    waves, meta = lane()
    main = (START + first * UI, START + last * UI)
    meta["parts"][0] = {"name": "main", "t0": main[0], "t1": main[1]}
    counts = [expected_bits(k, windows=(main, POST)) for k in range(3)]
    assert counts.index(min(counts)) == fewest and counts.count(min(counts)) == 1
    figures = analyse_lane(waves, meta)
    assert figures["bits"] == min(counts)
    assert figures["errors"] == 0


def test_latency_longer_than_a_pattern_period():
    random_bits = np.random.default_rng(5).integers(0, 2, 700)
    waves, meta = lane(sent=random_bits)
    meta["sent"] = [int(bit) for bit in random_bits[130:530]]
    meta["start_bits"] = 5
    figures = analyse_lane(waves, meta)
    assert figures["errors"] == 0
    assert figures["bits"] == min(expected_bits(k, 530, 135) for k in range(3))
    assert figures["launch_error_ui"] < 1e-3


@pytest.mark.parametrize("late", [0, 1, 2])
def test_electrode_one_ui_late_shows_errors(late):
    shifts = [0, 0, 0]
    shifts[late] = UI
    figures = analyse_lane(*lane(shifts=shifts))
    errors = figures["errors_by_electrode"]
    wrong = [1, 2] if late == 0 else [late]
    for k in range(3):
        if k in wrong:
            assert 0.3 * figures["bits"] < errors[k] < 0.7 * figures["bits"]
        else:
            assert errors[k] == 0
    assert figures["launch_error_ui"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("electrode", [0, 1, 2])
def test_single_bit_error_counted_once(electrode):
    flips = [(), (), ()]
    flips[electrode] = (123,)
    figures = analyse_lane(*lane(flips=flips))
    assert figures["errors"] == 1
    assert figures["errors_by_electrode"][electrode] == 1


def test_decided_bits_follow_the_sent_bits_with_the_flip():
    waves, meta = lane(flips=((), (123,), ()))
    figures = analyse_lane(waves, meta)
    sent = meta["sent"]
    for k, decided in enumerate(figures["decided_by_electrode"]):
        assert len(decided["bits"]) == len(decided["index"]) == figures["bits_by_electrode"][k]
        assert decided["index"][0] == expected_first_bit(k)
        wrong = [j for j, bit in zip(decided["index"], decided["bits"]) if bit != sent[j]]
        assert wrong == ([123] if k == 1 else [])


def test_error_in_start_bits_not_counted():
    figures = analyse_lane(*lane(flips=((20,), (), ())))
    assert figures["errors"] == 0


# launch error

def class_values(rise=(0, 0, 0), fall=(0, 0, 0), odd=(0, 0, 0), shifts=(0, 0, 0)):
    """Launch of each class of segments 2 and 3 that the nrz edges put there, in UI."""
    def edge(k, parity, direction):
        own = shifts[k] + (rise[k] if direction == "rising" else fall[k])
        return own + (odd[k] if parity == "odd" else 0)
    return [(edge(k, parity, direction) - edge(0, parity, direction)) / UI
            for k in (1, 2) for parity, direction in LAUNCH_CLASSES]


def test_launch_class_order():
    assert LAUNCH_CLASSES == (("odd", "rising"), ("odd", "falling"),
                              ("even", "rising"), ("even", "falling"))


@pytest.mark.parametrize("shift_2, shift_3, expected", [
    (-10e-12, 30e-12, [-0.025] * 4 + [0.075] * 4),
    (30e-12, -10e-12, [0.075] * 4 + [-0.025] * 4),
    (10e-12, -30e-12, [0.025] * 4 + [-0.075] * 4),
])
def test_launch_offsets(shift_2, shift_3, expected):
    figures = analyse_lane(*lane(shifts=(0, shift_2, shift_3)))
    assert figures["launch_by_class_ui"] == pytest.approx(expected, abs=1e-3)
    assert figures["launch_error_ui"] == pytest.approx(0.075, abs=1e-3)
    assert figures["errors"] == 0


@pytest.mark.parametrize("rise, fall", [(30e-12, -10e-12), (-10e-12, 30e-12)])
def test_launch_rising_against_falling(rise, fall):
    figures = analyse_lane(*lane(rise=(0, rise, 0), fall=(0, fall, 0)))
    assert figures["launch_by_class_ui"] == pytest.approx(
        [rise / UI, fall / UI] * 2 + [0] * 4, abs=1e-3)
    assert figures["launch_error_ui"] == pytest.approx(0.075, abs=1e-3)


@pytest.mark.parametrize("shift, odd, worst", [
    (0, -20e-12, 0.05),
    (30e-12, -20e-12, 0.075),
    (-10e-12, 30e-12, 0.05),
    (10e-12, -40e-12, 0.075),
])
def test_launch_odd_against_even(shift, odd, worst):
    figures = analyse_lane(*lane(shifts=(0, 0, shift), odd=(0, 0, odd)))
    expected = class_values(shifts=(0, 0, shift), odd=(0, 0, odd))
    assert expected[:4] == [0] * 4
    assert figures["launch_by_class_ui"] == pytest.approx(expected, abs=1e-3)
    assert figures["launch_error_ui"] == pytest.approx(worst, abs=1e-3)
    assert max(abs(value) for value in expected) == pytest.approx(worst)


def test_launch_duty_error_on_electrode_one():
    # Electrode 1's odd bits late by 24 ps put every odd class of both
    # segments 0.06 UI early, and a mean over both parities would read half.
    figures = analyse_lane(*lane(odd=(24e-12, 0, 0)))
    assert figures["launch_by_class_ui"] == pytest.approx([-0.06, -0.06, 0, 0] * 2, abs=1e-3)
    assert figures["launch_error_ui"] == pytest.approx(0.06, abs=1e-3)


@pytest.mark.parametrize("edges, worst_class", [
    (dict(rise=(0, 12e-12, -4e-12), fall=(0, -6e-12, 8e-12), odd=(0, 10e-12, 0)), 0),
    (dict(rise=(0, 12e-12, -4e-12), fall=(0, -6e-12, 8e-12), odd=(0, -10e-12, 0)), 1),
    (dict(rise=(0, 4e-12, -12e-12), fall=(0, 6e-12, 3e-12), odd=(0, 0, 5e-12)), 6),
    (dict(rise=(0, 4e-12, 2e-12), fall=(0, 6e-12, -24e-12), odd=(0, 0, 9e-12)), 7),
    (dict(rise=(0, 4e-12, 2e-12), fall=(0, 6e-12, -24e-12), odd=(0, 0, -9e-12)), 5),
])
def test_launch_worst_of_eight_classes(edges, worst_class):
    figures = analyse_lane(*lane(**edges))
    expected = class_values(**edges)
    magnitudes = [abs(value) for value in expected]
    assert magnitudes.index(max(magnitudes)) == worst_class
    assert sorted(magnitudes)[-2] < 0.8 * max(magnitudes)
    assert figures["launch_by_class_ui"] == pytest.approx(expected, abs=1e-3)
    assert figures["launch_error_ui"] == pytest.approx(max(magnitudes), abs=1e-3)


def test_launch_missing_class_raises():
    # Ones runs start on even bits only, so no odd bit rises.
    runs = [4, 4, 4, 5, 5]
    period = np.concatenate([np.full(length, i % 2) for i, length in enumerate(runs)])
    sent = np.tile(period, 400 // len(period) + 1)[:400]
    rising = np.flatnonzero(sent[1:] > sent[:-1]) + 1
    falling = np.flatnonzero(sent[1:] < sent[:-1]) + 1
    assert np.all(rising % 2 == 0)
    assert np.any(falling % 2 == 1) and np.any(falling % 2 == 0)
    with pytest.raises(ValueError, match="electrode 2 has no odd rising crossing"):
        analyse_lane(*lane(sent=sent))


def test_launch_relative_to_electrode_one():
    figures = analyse_lane(*lane(shifts=(20e-12, 20e-12, 20e-12)))
    assert figures["launch_error_ui"] < 1e-3


# swing

def test_swing_scales_with_amplitude():
    assert analyse_lane(*lane())["swing_vppd"] == pytest.approx(1.0, rel=1e-3)
    small = lane(amplitudes=(0.25, 0.25, 0.25))
    assert analyse_lane(*small)["swing_vppd"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("amplitudes", [(0.5, 0.4, 0.45), (0.5, 0.45, 0.4), (0.4, 0.5, 0.45)])
def test_swing_least_of_three(amplitudes):
    figures = analyse_lane(*lane(amplitudes=amplitudes))
    assert figures["swing_vppd"] == pytest.approx(0.8, rel=1e-3)
    assert figures["eye_height_v"] == pytest.approx([2 * a for a in amplitudes], abs=1e-3)


def test_swing_needs_a_run_of_four():
    sent = np.tile([0, 0, 1, 1, 1, 0, 1], 60)[:400]
    with pytest.raises(ValueError, match="run of four"):
        analyse_lane(*lane(sent=sent))


# power

def test_power_in_post_part():
    assert analyse_lane(*lane())["power_mw"] == pytest.approx(1.8 * 20 + 1.8 * 5, rel=1e-3)


def test_power_sign_of_absorbed_current():
    figures = analyse_lane(*lane(vdda_ma=(-10.0, -20.0), vddc_ma=5.0))
    assert figures["power_mw"] == pytest.approx(1.8 * 20 - 1.8 * 5, rel=1e-3)


def test_power_is_time_weighted():
    time = np.concatenate((np.linspace(0, 1e-9, 1001), [2e-9, 3e-9, 4e-9]))
    waves = {"time": time, "i(vdd)": -10e-3 * time / 4e-9}
    supplies = [{"current": "i(vdd)", "volts": 1.8}]
    assert mean_power_mw(waves, supplies, [(0, 4e-9)]) == pytest.approx(9.0)
    assert mean_power_mw(waves, supplies, [(1e-9, 3e-9)]) == pytest.approx(9.0)
    assert mean_power_mw(waves, supplies, [(0, 1e-9), (3e-9, 4e-9)]) == pytest.approx(9.0)
    with pytest.raises(ValueError, match="no samples"):
        mean_power_mw(waves, supplies, [(2.2e-9, 2.4e-9)])
    with pytest.raises(ValueError, match="outside"):
        mean_power_mw(waves, supplies, [(3e-9, 5e-9)])
    with pytest.raises(ValueError):
        mean_power_mw(waves, [{"current": "i(vdda)", "volts": 1.8}], [(0, 4e-9)])


def test_power_by_group_and_rail_in_post_part():
    figures = analyse_lane(*lane())
    assert figures["power_by_group_mw"] == pytest.approx({"outputs": 1.8 * 20, "clocks": 1.8 * 5}, rel=1e-3)
    assert figures["power_by_rail_mw"] == pytest.approx({"vddc": 1.8 * 5, "vdda": 1.8 * 20}, rel=1e-3)
    assert sum(figures["power_by_group_mw"].values()) == pytest.approx(figures["power_mw"], rel=1e-12)


def test_group_power_sign_of_absorbed_current():
    figures = analyse_lane(*lane(vdda_ma=(-10.0, -20.0), vddc_ma=5.0))
    assert figures["power_by_group_mw"]["clocks"] == pytest.approx(-1.8 * 5, rel=1e-3)
    assert figures["power_by_rail_mw"]["vddc"] == pytest.approx(-1.8 * 5, rel=1e-3)


def group_waves():
    time = np.linspace(0, 4e-9, 401)
    return {"time": time, "i(va)": np.full_like(time, -2e-3), "i(vb)": np.full_like(time, -4e-3),
            "i(vc)": -10e-3 * time / 4e-9}


GROUPS = [{"current": "i(va)", "volts": 1.8, "group": "clock"},
          {"current": "i(vb)", "volts": 1.2, "group": "logic"},
          {"current": "i(vc)", "volts": 1.8, "group": "output"}]
RAILS = {"vddc": ["clock", "logic"], "vdda": ["output"]}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_group_power_of_known_currents(order):
    supplies = [GROUPS[i] for i in order]
    by_group, by_rail = group_power_mw(group_waves(), supplies, [(0, 4e-9)], RAILS)
    assert by_group == pytest.approx({"clock": 3.6, "logic": 4.8, "output": 9.0}, rel=1e-9)
    assert list(by_group) == [supplies[i]["group"] for i in range(3)]
    assert by_rail == pytest.approx({"vddc": 8.4, "vdda": 9.0}, rel=1e-9)
    assert list(by_rail) == ["vddc", "vdda"]


def test_group_power_over_its_own_window():
    by_group, _ = group_power_mw(group_waves(), GROUPS, [(3e-9, 4e-9)], RAILS)
    assert by_group["output"] == pytest.approx(1.8 * 8.75, rel=1e-9)
    assert by_group["clock"] == pytest.approx(3.6, rel=1e-9)


@pytest.mark.parametrize("supplies, rails", [
    (GROUPS + [{"current": "i(va)", "volts": 1.8, "group": "clock"}], RAILS),
    (GROUPS[:2] + [{"current": "i(vc)", "volts": 1.8, "group": "clock"}], RAILS),
    (GROUPS[:2] + [{"current": "i(va)", "volts": 1.8, "group": "output"}], RAILS),
    (GROUPS, {"vddc": ["clock", "logic", "clock"], "vdda": ["output"]}),
    (GROUPS, {"vddc": ["clock", "logic"], "vdda": ["output", "logic"]}),
    (GROUPS, {"vddc": ["clock"], "vdda": ["output"]}),
    (GROUPS[:2], RAILS),
    (GROUPS, {"vddc": ["clock", "logic"], "vdda": []}),
    (GROUPS, {"vddc": ["clock", "logic"], "vdda": "output"}),
    (GROUPS, {}),
    (GROUPS, ["clock", "logic", "output"]),
    (GROUPS[:2] + [{"current": "i(vc)", "volts": 1.8}], RAILS),
    (GROUPS[:2] + [{"current": "i(vc)", "volts": 1.8, "group": ""}], RAILS),
    (GROUPS[:2] + [{"current": "i(vd)", "volts": 1.8, "group": "output"}], RAILS),
    (GROUPS[:2] + [{"current": "i(vc)", "volts": "high", "group": "output"}], RAILS),
    ([], RAILS),
])
def test_group_power_refuses_bad_groups(supplies, rails):
    with pytest.raises(ValueError):
        group_power_mw(group_waves(), supplies, [(0, 4e-9)], rails)


# bad lane input

def test_missing_column_raises():
    waves, meta = lane()
    del waves["v(e2n)"]
    with pytest.raises(ValueError, match="v\\(e2n\\)"):
        analyse_lane(waves, meta)


@pytest.mark.parametrize("key", ["ui", "sent", "parts", "supplies", "rails", "start_bits", "electrodes"])
def test_missing_meta_raises(key):
    waves, meta = lane()
    del meta[key]
    with pytest.raises(ValueError):
        analyse_lane(waves, meta)


def test_part_outside_record_raises():
    waves, meta = lane()
    meta["parts"][1] = {"name": "post", "t0": RECORD + 1e-9, "t1": RECORD + 5e-9}
    with pytest.raises(ValueError):
        analyse_lane(waves, meta)


def test_flat_electrode_raises():
    waves, meta = lane()
    waves["v(e3p)"] = waves["v(e3n)"].copy()
    with pytest.raises(ValueError):
        analyse_lane(waves, meta)


# de-emphasis

RUNS = [4, 3, 5, 4, 3, 6, 3, 4, 5, 3, 3, 4]


def deemphasis_wave(post, post_delay=1, offset=0.3 * UI):
    bits = np.concatenate([np.full(length, i % 2) for i, length in enumerate(RUNS)])
    start = 2 * UI
    time = np.arange(0, start + (len(bits) + 2) * UI, STEP)
    v = nrz(time, bits, start, amplitude=0.4, post=post, post_delay=post_delay)
    return time, v, bits, start + UI / 2 + offset


def test_deemphasis_six_sixteenths():
    time, v, bits, t_first = deemphasis_wave(6 / 16)
    ones, zeros = deemphasis_db(time, v, bits, UI, t_first)
    assert len(ones) == 6 and len(zeros) == 5
    assert ones + zeros == pytest.approx([20 * math.log10(4)] * 11, abs=0.01)


def test_deemphasis_two_ui_late_reads_zero():
    time, v, bits, t_first = deemphasis_wave(6 / 16, post_delay=2, offset=-0.3 * UI)
    ones, zeros = deemphasis_db(time, v, bits, UI, t_first)
    assert ones + zeros == pytest.approx([0.0] * 11, abs=0.01)


def test_deemphasis_inverted_tap_reads_negative():
    time, v, bits, t_first = deemphasis_wave(-6 / 16)
    ones, zeros = deemphasis_db(time, v, bits, UI, t_first)
    assert ones + zeros == pytest.approx([-20 * math.log10(4)] * 11, abs=0.01)


def test_deemphasis_needs_runs_after_transitions():
    time, v, bits, t_first = deemphasis_wave(6 / 16)
    with pytest.raises(ValueError):
        deemphasis_db(time, v, np.ones_like(bits), UI, t_first)
    alternating = np.tile([0, 0, 1, 1], len(bits) // 4)
    with pytest.raises(ValueError):
        deemphasis_db(time, v, alternating, UI, t_first)
    with pytest.raises(ValueError):
        deemphasis_db(time, v, bits, UI, t_first + 10 * UI)


# wave files

def test_load_ngspice_file():
    waves = load_waves(CASES / "wrdata_small.txt")
    assert list(waves) == ["time", "v(p)", "v(n)", "i(vdd)"]
    assert len(waves["time"]) == 30
    assert waves["v(p)"][0] == 1.8
    assert waves["v(n)"][1] == pytest.approx(3.99201597e-06)
    assert waves["time"][-1] == pytest.approx(1.95e-10)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time v(a)\n",
    "time v(a)\n0 1\n1e-12 2 3\n",
    "time v(a)\n0 1\n1e-12 volts\n",
    "time v(a) v(b)\n0 1\n1e-12 2\n",
    "0 1\n1e-12 2\n",
    "time v(a) v(a)\n0 1 1\n",
    "time v(a)\n0 1\n1e-12 nan\n",
    "time v(a)\n1e-12 1\n0 2\n",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        load_waves(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        load_waves(tmp_path / "absent.txt")


# level checks

def _flop_waves():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9])
    return {"time": time, "v(bb_1)": np.array([0.0, 0.0, 1.8, 1.8])}


def test_level_checks_read_both_levels():
    checks = [{"column": "v(bb_1)", "time": 0.5e-9, "level": 0},
              {"column": "v(bb_1)", "time": 2e-9, "level": 1}]
    assert level_mismatches(_flop_waves(), checks, 0.9) == 0


def test_level_checks_count_each_mismatch():
    checks = [{"column": "v(bb_1)", "time": 0.5e-9, "level": 1},
              {"column": "v(bb_1)", "time": 2e-9, "level": 1},
              {"column": "v(bb_1)", "time": 2.5e-9, "level": 0}]
    assert level_mismatches(_flop_waves(), checks, 0.9) == 2


@pytest.mark.parametrize("check", [
    {"column": "v(bb_2)", "time": 1e-9, "level": 0},
    {"column": "v(bb_1)", "time": 5e-9, "level": 0},
    {"column": "v(bb_1)", "time": 1e-9, "level": 2},
    {"column": "v(bb_1)", "level": 0},
])
def test_level_checks_refuse_bad_input(check):
    with pytest.raises(ValueError):
        level_mismatches(_flop_waves(), [check], 0.9)


def test_level_checks_need_a_check():
    with pytest.raises(ValueError):
        level_mismatches(_flop_waves(), [], 0.9)


# runs with one part

def test_main_part_alone_has_no_power():
    waves, meta = lane()
    meta["parts"] = [meta["parts"][0]]
    figures = analyse_lane(waves, meta)
    assert "power_mw" not in figures
    assert figures["errors"] == 0
    assert figures["bits_by_electrode"] == [expected_bits(k, windows=(MAIN,)) for k in range(3)]
    assert figures["swing_vppd"] > 0


def test_post_part_alone_has_power_and_no_swing():
    waves, meta = lane()
    meta["parts"] = [meta["parts"][1]]
    figures = analyse_lane(waves, meta)
    assert figures["power_mw"] == pytest.approx(1.8 * (20.0 + 5.0), rel=1e-3)
    assert figures["bits_by_electrode"] == [expected_bits(k, windows=(POST,)) for k in range(3)]
    assert "swing_vppd" not in figures and "launch_error_ui" not in figures


def test_no_part_raises():
    waves, meta = lane()
    meta["parts"] = []
    with pytest.raises(ValueError):
        analyse_lane(waves, meta)


# odd against even crossings

def test_odd_even_skew_per_electrode():
    figures = analyse_lane(*lane(odd=(0.0, -20e-12, 35e-12)))
    assert figures["odd_even_skew_s"] == pytest.approx([0.0, -20e-12, 35e-12], abs=1.5e-12)


def test_odd_even_skew_is_not_a_launch_error_of_rising_against_falling():
    figures = analyse_lane(*lane(rise=(0, 0, 20e-12)))
    assert figures["odd_even_skew_s"] == pytest.approx([0.0, 0.0, 0.0], abs=1.5e-12)


# pad skew

def leads(rising, falling=None):
    """Leads of the rising pad on each electrode, the same in both directions unless falling is given."""
    return {"rise_lead": rising, "fall_lead": rising if falling is None else falling}


def test_pads_in_step_read_no_skew():
    pads = analyse_pads(*lane())
    for means in pads["pad_skew_by_direction_ps"]:
        assert means == pytest.approx({"rising": 0.0, "falling": 0.0}, abs=1.0)
    assert pads["pad_skew_ps"] < 1.0


@pytest.mark.parametrize("lead", [40e-12, -40e-12])
def test_pad_skew_reads_the_lead_with_its_sign(lead):
    pads = analyse_pads(*lane(**leads((0, lead, 0))))
    signed = lead * 1e12
    assert pads["pad_skew_by_direction_ps"][1] == pytest.approx({"rising": signed, "falling": signed}, abs=1.0)
    assert pads["pad_skew_by_electrode_ps"] == pytest.approx([0.0, signed, 0.0], abs=1.0)
    assert pads["pad_skew_ps"] == pytest.approx(40.0, abs=1.0)


@pytest.mark.parametrize("lead, expected", [
    ((0, 25e-12, -45e-12), [0.0, 25.0, -45.0]),
    ((0, -45e-12, 25e-12), [0.0, -45.0, 25.0]),
    ((45e-12, 0, 25e-12), [45.0, 0.0, 25.0]),
])
def test_pad_skew_worst_of_electrodes(lead, expected):
    pads = analyse_pads(*lane(**leads(lead)))
    assert pads["pad_skew_by_electrode_ps"] == pytest.approx(expected, abs=1.0)
    assert pads["pad_skew_ps"] == pytest.approx(45.0, abs=1.0)


@pytest.mark.parametrize("rising, falling, worst", [
    (20e-12, -35e-12, -35.0),
    (-35e-12, 20e-12, -35.0),
    (35e-12, -20e-12, 35.0),
])
def test_pad_skew_worst_of_directions(rising, falling, worst):
    pads = analyse_pads(*lane(**leads((0, 0, rising), (0, 0, falling))))
    assert pads["pad_skew_by_direction_ps"][2] == pytest.approx(
        {"rising": rising * 1e12, "falling": falling * 1e12}, abs=1.0)
    assert pads["pad_skew_by_electrode_ps"][2] == pytest.approx(worst, abs=1.0)
    assert pads["pad_skew_ps"] == pytest.approx(abs(worst), abs=1.0)


@pytest.mark.parametrize("lead", [0.0, 40e-12])
def test_pad_skew_of_unequal_common_levels(lead):
    # A mid level of 0.9 V, or of either pad, taken for both pads would put
    # electrode 2 20 ps off.
    commons = [(1.0, 0.8), (1.1, 0.9), (0.85, 1.05)]
    pads = analyse_pads(*lane(commons=commons, **leads((lead, lead, lead))))
    for means in pads["pad_skew_by_direction_ps"]:
        assert means == pytest.approx({"rising": lead * 1e12, "falling": lead * 1e12}, abs=1.0)


# zero dwell

def test_zero_dwell_of_a_linear_edge():
    pads = analyse_pads(*lane(amplitudes=(0.5, 0.25, 0.4)))
    assert pads["zero_dwell_by_electrode_ps"] == pytest.approx([0.1 * RAMP * 1e12] * 3, abs=0.2)
    assert pads["zero_dwell_ps"] == pytest.approx(5.0, abs=0.2)


# Each pad moves half of the differential over RAMP. Pads further apart than
# RAMP hold the differential at zero for lead - RAMP, and on either side the
# later pad alone takes 0.1 RAMP to leave the band: lead - 0.8 RAMP in all.
# Under 0.9 RAMP of lead both pads still move through the band together, so
# the dwell stays at 0.1 RAMP.
@pytest.mark.parametrize("lead, dwell", [(0.0, 5.0), (30e-12, 5.0), (80e-12, 40.0), (100e-12, 60.0),
                                         (-80e-12, 40.0)])
def test_zero_dwell_grows_with_pad_skew(lead, dwell):
    pads = analyse_pads(*lane(**leads((0, lead, 0))))
    assert pads["zero_dwell_by_electrode_ps"] == pytest.approx([5.0, dwell, 5.0], abs=0.2)
    assert pads["zero_dwell_ps"] == pytest.approx(dwell, abs=0.2)


@pytest.mark.parametrize("lead, expected", [
    ((80e-12, 0, 100e-12), [40.0, 5.0, 60.0]),
    ((100e-12, 80e-12, 0), [60.0, 40.0, 5.0]),
])
def test_zero_dwell_worst_of_electrodes(lead, expected):
    pads = analyse_pads(*lane(**leads(lead)))
    assert pads["zero_dwell_by_electrode_ps"] == pytest.approx(expected, abs=0.2)
    assert pads["zero_dwell_ps"] == pytest.approx(60.0, abs=0.2)


# bad pad input

@pytest.mark.parametrize("column", ["v(e2n)", "v(e3p)"])
def test_pads_missing_column_raises(column):
    waves, meta = lane()
    del waves[column]
    with pytest.raises(ValueError, match=re.escape(column)):
        analyse_pads(waves, meta)


@pytest.mark.parametrize("column, common", [("v(e1n)", 0.9), ("v(e3p)", 1.1)])
def test_flat_pad_raises(column, common):
    waves, meta = lane()
    waves[column] = np.full_like(waves["time"], common)
    assert analyse_lane(waves, meta)["errors"] == 0
    with pytest.raises(ValueError, match="no two levels"):
        analyse_pads(waves, meta)


def test_main_part_with_one_direction_raises():
    waves, meta = lane()
    sent = meta["sent"]
    falling = next(j for j in range(70, 190) if sent[j - 3:j + 3] == [1, 1, 1, 0, 0, 0])
    main = (START + (falling - 3) * UI, START + (falling + 3) * UI)
    meta["parts"][0] = {"name": "main", "t0": main[0], "t1": main[1]}
    with pytest.raises(ValueError, match="no rising transition"):
        analyse_pads(waves, meta)


@pytest.mark.parametrize("key, value", [
    ("ui", None),
    ("sent", None),
    ("parts", None),
    ("start_bits", None),
    ("electrodes", None),
    ("optical_delay", None),
    ("ui", -UI),
    ("sent", [2] * 400),
    ("start_bits", -1),
    ("electrodes", [["v(e1p)", "v(e1n)"]]),
    ("electrodes", [["v(e1p)", "v(e1n)", "v(e2p)"]] * 3),
    ("parts", [{"name": "post", "t0": POST[0], "t1": POST[1]}]),
    ("parts", [{"name": "main", "t0": MAIN[1], "t1": MAIN[0]}]),
])
def test_pads_refuse_garbled_meta(key, value):
    waves, meta = lane()
    if value is None:
        del meta[key]
    else:
        meta[key] = value
    with pytest.raises(ValueError):
        analyse_pads(waves, meta)
