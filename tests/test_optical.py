"""Optical sum, NRZ and PAM4 optical eyes, and their far-end analysis."""

import numpy as np
import pytest

from model import optical
from model.prbs import prbs7
from sim import farend

UI = 400.0
DELAY = 100.0
RAMP = 20.0


# synthetic waveforms, in ps

def nrz(time, bits, start, amplitude=0.5, ramp=RAMP, odd_shift=0.0):
    """Levels +-amplitude with linear edges of `ramp`, bit i from start + i * UI.

    odd_shift moves the edges that start odd bits.
    """
    levels = amplitude * (2.0 * np.asarray(bits) - 1)
    knots_t, knots_v = [time[0]], [levels[0]]
    for i in range(1, len(levels)):
        if levels[i] == levels[i - 1]:
            continue
        edge = start + i * UI + (odd_shift if i % 2 else 0.0)
        knots_t += [edge - ramp / 2, edge + ramp / 2]
        knots_v += [levels[i - 1], levels[i]]
    knots_t.append(time[-1])
    knots_v.append(levels[-1])
    return np.interp(time, knots_t, knots_v)


def triangle_pulse(time, centre, width=200.0):
    return np.clip(1 - np.abs(time - centre) / width, 0, None)


BITS = prbs7(160)
FIRST = 20
JUDGED = BITS[FIRST:FIRST + 127]


def nrz_sum(shifts=(0.0, 0.0, 0.0), ramp=RAMP, bits=BITS):
    """Three electrodes each launching the bits (k - 1) * DELAY + shift after segment 1."""
    time = np.arange(0.0, (len(bits) + 3) * UI, 1.0)
    waves = [nrz(time, bits, 300.0 + k * DELAY + shifts[k], ramp=ramp) for k in range(3)]
    return optical.optical_sum(time, waves, DELAY)


def judge(grid, total, step=1.0):
    # bit i of segment 1 is centred on 300 + (i + 0.5) * UI
    found = optical.nrz_eye(grid, total, JUDGED, 300.0 + (FIRST + 0.5) * UI, UI, step)
    return found["height"], found["width"], found["best"]


# optical sum

def test_three_pulses_one_delay_apart_add_to_three():
    time = np.arange(0.0, 1000.0, 1.0)
    waves = [triangle_pulse(time, 300.0 + k * DELAY) for k in range(3)]
    grid, total = optical.optical_sum(time, waves, DELAY)
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(999.0 - 2 * DELAY)
    assert len(grid) == len(total) == 800
    assert total.max() == pytest.approx(3.0)
    assert grid[np.argmax(total)] == pytest.approx(300.0)
    assert total == pytest.approx(3 * triangle_pulse(grid, 300.0))


def test_pulses_in_the_wrong_order_do_not_add():
    time = np.arange(0.0, 1000.0, 1.0)
    waves = [triangle_pulse(time, 500.0 - k * DELAY) for k in range(3)]
    _, total = optical.optical_sum(time, waves, DELAY)
    assert total.max() == pytest.approx(1.0)


def test_sum_between_grid_points_is_interpolated():
    # 100 ps on a 3 ps grid falls between samples of a linear wave
    time = np.arange(0.0, 1000.0, 3.0)
    waves = [time, 2 * time, -time]
    grid, total = optical.optical_sum(time, waves, DELAY)
    assert grid[-1] <= time[-1] - 2 * DELAY
    assert total == pytest.approx(grid + 2 * (grid + DELAY) - (grid + 2 * DELAY))


@pytest.mark.parametrize("change", ["two", "four", "short", "nan", "falling", "negative", "long", "flat"])
def test_garbled_sum_input_fails(change):
    time = np.arange(0.0, 1000.0, 1.0)
    waves = [np.sin(time / 50.0) for _ in range(3)]
    delay = DELAY
    if change == "two":
        waves = waves[:2]
    elif change == "four":
        waves = waves + waves[:1]
    elif change == "short":
        waves[1] = waves[1][:-1]
    elif change == "nan":
        waves[2][400] = np.nan
    elif change == "falling":
        time = time[::-1].copy()
    elif change == "negative":
        delay = -DELAY
    elif change == "long":
        delay = 600.0
    elif change == "flat":
        time = np.zeros(time.shape)
    with pytest.raises(ValueError):
        optical.optical_sum(time, waves, delay)


# NRZ eye

def test_aligned_segments_give_three_times_the_eye_of_one():
    height, width, first = judge(*nrz_sum())
    assert height == pytest.approx(3.0, abs=1e-9)
    assert width == pytest.approx(UI, abs=0.5)
    assert first == pytest.approx(300.0 + (FIRST + 0.5) * UI, abs=1.0)


def test_segment_three_one_ui_late_closes_two_thirds_of_the_eye():
    # segment 3 carries the bit before, so a one between zeros sums to 0.5 + 0.5 - 0.5
    height, _, _ = judge(*nrz_sum(shifts=(0.0, 0.0, UI)))
    assert height == pytest.approx(1.0, abs=1e-9)


def test_segment_one_ui_early_closes_it_too():
    height, _, _ = judge(*nrz_sum(shifts=(-UI, 0.0, 0.0)))
    assert height == pytest.approx(1.0, abs=1e-9)


def test_segment_three_a_quarter_ui_late_on_triangle_bits():
    # With edges as long as a UI every bit is a triangle, and a segment s late
    # takes s / 200 of a segment's swing off the sum at the best phase.
    height, width, _ = judge(*nrz_sum(shifts=(0.0, 0.0, 100.0), ramp=UI))
    assert height == pytest.approx(2.5, abs=1e-3)
    assert width == pytest.approx(UI, abs=0.5)


@pytest.mark.parametrize("shift", [40.0, -40.0])
def test_width_of_a_duty_error(shift):
    # Odd bits start `shift` late, so one edge of the eye moves in by |shift|.
    time = np.arange(0.0, (len(BITS) + 3) * UI, 1.0)
    v = nrz(time, BITS, 300.0, odd_shift=shift)
    found = optical.nrz_eye(time, v, JUDGED, 300.0 + (FIRST + 0.5) * UI, UI, 1.0)
    assert found["height"] == pytest.approx(1.0, abs=1e-9)
    assert found["width"] == pytest.approx(UI - abs(shift), abs=0.5)
    assert found["middle"] == pytest.approx(300.0 + (FIRST + 0.5) * UI + shift / 2, abs=0.5)


def test_width_of_a_duty_error_at_a_coarse_step():
    time = np.arange(0.0, (len(BITS) + 3) * UI, 1.0)
    v = nrz(time, BITS, 300.0, odd_shift=40.0)
    found = optical.nrz_eye(time, v, JUDGED, 300.0 + (FIRST + 0.5) * UI, UI, 7.0)
    assert found["width"] == pytest.approx(UI - 40.0, abs=0.5)


def test_inverted_signal_has_no_eye():
    grid, total = nrz_sum()
    height, width, _ = judge(grid, -total)
    assert height == pytest.approx(-3.0, abs=1e-9)
    assert width == 0.0


@pytest.mark.parametrize("change", ["ones", "two", "nan", "outside", "step"])
def test_garbled_nrz_eye_input_fails(change):
    grid, total = nrz_sum()
    bits, first, step = JUDGED.copy(), 300.0 + (FIRST + 0.5) * UI, 1.0
    if change == "ones":
        bits = np.ones_like(bits)
    elif change == "two":
        bits[3] = 2
    elif change == "nan":
        total[5000] = np.nan
    elif change == "outside":
        first = 0.0
    elif change == "step":
        step = UI / 4
    with pytest.raises(ValueError):
        optical.nrz_eye(grid, total, bits, first, UI, step)


# PAM4

SYMBOL_BITS = prbs7(2 * 170)
MSB, LSB = SYMBOL_BITS[0::2], SYMBOL_BITS[1::2]


def test_gray_levels_and_back():
    msb, lsb = [0, 0, 1, 1], [0, 1, 1, 0]
    assert optical.gray_levels(msb, lsb).tolist() == [0, 1, 2, 3]
    back_msb, back_lsb = optical.level_bits([0, 1, 2, 3])
    assert back_msb.tolist() == msb and back_lsb.tolist() == lsb


def test_gray_code_refuses_garbled_input():
    with pytest.raises(ValueError):
        optical.gray_levels([0, 1], [1])
    with pytest.raises(ValueError):
        optical.gray_levels([0, 2], [1, 1])
    with pytest.raises(ValueError):
        optical.level_bits([0, 4])


def test_rlm_of_equal_levels_is_one():
    assert optical.rlm([-3.0, -1.0, 1.0, 3.0]) == pytest.approx(1.0)
    assert optical.rlm([0.1, 0.2, 0.3, 0.4]) == pytest.approx(1.0)


@pytest.mark.parametrize("means", [[-1.5, -0.5, 0.5, 1.2], [-1.2, -0.5, 0.5, 1.5]])
def test_rlm_of_one_squeezed_outer_level(means):
    # Vmid -0.15 or 0.15, ES 0.2593 and 0.4815, so 2 - 3 ES = 0.5556 is the least
    assert optical.rlm(means) == pytest.approx(5 / 9, abs=1e-4)


@pytest.mark.parametrize("means, expected", [([-3.0, -0.5, 1.0, 3.0], 0.5), ([-3.0, -1.0, 0.5, 3.0], 0.5),
                                             ([-3.0, -1.6, 1.0, 3.0], 0.4), ([-3.0, -1.0, 1.6, 3.0], 0.4)])
def test_rlm_takes_the_worst_term_either_side(means, expected):
    # inner levels moved toward the middle read 3 ES, moved outwards 2 - 3 ES
    assert optical.rlm(means) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("means", [[-3.0, -1.0, 1.0], [-3.0, 1.0, -1.0, 3.0], [-3.0, -1.0, 1.0, np.inf],
                                   [3.0, 1.0, -1.0, -3.0]])
def test_rlm_refuses_garbled_means(means):
    with pytest.raises(ValueError):
        optical.rlm(means)


def pam4_sum(means=(-1.5, -0.5, 0.5, 1.5), ramp=RAMP, tilts=(0.0, 0.0)):
    """A four-level signal on the symbols of MSB and LSB, symbol i from 300 + i * UI.

    tilts are slopes in V/ps added through every symbol of level 0 and of level 3.
    """
    time = np.arange(0.0, (len(MSB) + 3) * UI, 1.0)
    levels = optical.gray_levels(MSB, LSB)
    values = np.asarray(means)[levels]
    knots_t, knots_v = [time[0]], [values[0]]
    for i in range(1, len(values)):
        edge = 300.0 + i * UI
        knots_t += [edge - ramp / 2, edge + ramp / 2]
        knots_v += [values[i - 1], values[i]]
    knots_t.append(time[-1])
    knots_v.append(values[-1])
    signal = np.interp(time, knots_t, knots_v)
    symbol = np.clip(np.floor((time - 300.0) / UI).astype(int), 0, len(levels) - 1)
    middle = time - (300.0 + (symbol + 0.5) * UI)
    for level, tilt in zip((0, 3), tilts):
        signal += np.where(levels[symbol] == level, tilt * middle, 0.0)
    return time, signal


def pam4_judge(time, signal):
    levels = optical.gray_levels(MSB, LSB)[FIRST:FIRST + 127]
    return optical.pam4_eye(time, signal, levels, 300.0 + (FIRST + 0.5) * UI, UI, 1.0), levels


def test_clean_four_levels():
    found, levels = pam4_judge(*pam4_sum())
    assert found["eyes"] == pytest.approx([1.0, 1.0, 1.0], abs=1e-9)
    assert found["means"] == pytest.approx([-1.5, -0.5, 0.5, 1.5], abs=1e-9)
    assert found["slicers"] == pytest.approx([-1.0, 0.0, 1.0], abs=1e-9)
    assert found["decided"] == levels.tolist()
    assert optical.rlm(found["means"]) == pytest.approx(1.0)


@pytest.mark.parametrize("means, smallest", [((-1.5, -0.5, 0.5, 1.2), 2), ((-1.2, -0.5, 0.5, 1.5), 0)])
def test_squeezed_level_gives_the_smallest_eye(means, smallest):
    found, _ = pam4_judge(*pam4_sum(means))
    eyes = np.asarray(found["eyes"])
    assert int(np.argmin(eyes)) == smallest
    assert eyes[smallest] == pytest.approx(0.7, abs=1e-9)
    assert optical.rlm(found["means"]) == pytest.approx(5 / 9, abs=1e-4)


def test_common_phase_maximises_the_smallest_eye():
    # The bottom level falls and the top level droops through the symbol, so
    # eye 1 opens and eye 3 closes with a later phase (2 and 1 mV/ps). Only
    # the symbol's middle has all three at 1 V, while eye 1 alone or the sum
    # of the three would be largest late in the symbol.
    found, _ = pam4_judge(*pam4_sum(tilts=(-0.002, -0.001)))
    assert found["first_sample"] == pytest.approx(300.0 + (FIRST + 0.5) * UI, abs=1.0)
    assert found["eyes"] == pytest.approx([1.0, 1.0, 1.0], abs=3e-3)


def test_slow_edges_are_read_at_the_symbol_middle():
    # Edges a UI long make every eye 1 - 4 |x| / UI at x from the middle
    found, _ = pam4_judge(*pam4_sum(ramp=UI))
    assert found["first_sample"] == pytest.approx(300.0 + (FIRST + 0.5) * UI, abs=1.0)
    assert found["eyes"] == pytest.approx([1.0, 1.0, 1.0], abs=1e-3)


def test_inverted_levels_fail():
    time, signal = pam4_sum()
    levels = optical.gray_levels(MSB, LSB)[FIRST:FIRST + 127]
    with pytest.raises(ValueError):
        optical.pam4_eye(time, -signal, levels, 300.0 + (FIRST + 0.5) * UI, UI, 1.0)


@pytest.mark.parametrize("change", ["level", "missing", "nan"])
def test_garbled_pam4_eye_input_fails(change):
    time, signal = pam4_sum()
    levels = optical.gray_levels(MSB, LSB)[FIRST:FIRST + 127]
    if change == "level":
        levels[4] = 4
    elif change == "missing":
        levels = np.where(levels == 3, 2, levels)
    elif change == "nan":
        signal[9000] = np.nan
    with pytest.raises(ValueError):
        optical.pam4_eye(time, signal, levels, 300.0 + (FIRST + 0.5) * UI, UI, 1.0)


# far-end analysis, in seconds as ngspice writes it

PS = 1e-12
START_BITS = 10
SYMBOLS = 150
START = 2300.0


def lane_waves(streams, squeeze=1.0, shifts=(0.0, 0.0, 0.0)):
    """Three electrode pairs, each launching its stream (k - 1) * DELAY + shift after segment 1.

    squeeze scales segment 3's swing.
    """
    time = np.arange(0.0, (SYMBOLS + 10) * UI, 2.0)
    waves = {"time": time * PS}
    for k, bits in enumerate(streams):
        amplitude = 0.5 * (squeeze if k == 2 else 1.0)
        v = nrz(time, bits, START + k * DELAY + shifts[k], amplitude=amplitude)
        waves[f"v(e{k + 1}p)"] = 0.9 + v / 2
        waves[f"v(e{k + 1}n)"] = 0.9 - v / 2
    return waves


def lane_meta(sent):
    return {"ui": UI * PS, "optical_delay": DELAY * PS, "sent": [int(bit) for bit in sent],
            "electrodes": [[f"v(e{k}p)", f"v(e{k}n)"] for k in (1, 2, 3)],
            "parts": [{"name": "main", "t0": (START + 4.25 * UI) * PS, "t1": (START + 139.75 * UI) * PS}],
            "start_bits": START_BITS}


def pam4_lane(squeeze=1.0, flip_a=(), flip_b=(), shifts=(0.0, 0.0, 0.0)):
    msb, lsb = MSB[:SYMBOLS], LSB[:SYMBOLS]
    stream_a, stream_b = msb.astype(int), (msb ^ lsb).astype(int)
    first = stream_a.copy()
    first[list(flip_a)] ^= 1
    third = stream_b.copy()
    third[list(flip_b)] ^= 1
    sent = np.stack((msb, lsb), axis=1).ravel()
    return lane_waves([first, stream_a, third], squeeze, shifts), lane_meta(sent)


def expected_symbols():
    # symbols whose UI lies in the main part, past the start symbols, on segment 1's timing
    return [j for j in range(START_BITS, SYMBOLS) if 4.25 <= j and j + 1 <= 139.75]


def test_nrz_optical_eye_of_a_clean_lane():
    sent = BITS[:SYMBOLS]
    figures = farend.analyse_optical(lane_waves([sent] * 3), lane_meta(sent))
    assert figures["optical_eye_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["optical_width_s"] == pytest.approx(UI * PS, abs=1e-12)
    assert figures["optical_bits"] == len(expected_symbols())


def test_nrz_optical_eye_with_segment_three_one_ui_late():
    sent = BITS[:SYMBOLS]
    figures = farend.analyse_optical(lane_waves([sent] * 3, shifts=(0.0, 0.0, UI)), lane_meta(sent))
    assert figures["optical_eye_v"] == pytest.approx(1.0, abs=1e-6)


def test_nrz_optical_eye_scales_with_the_swing():
    sent = BITS[:SYMBOLS]
    figures = farend.analyse_optical(lane_waves([sent] * 3, squeeze=0.5), lane_meta(sent))
    assert figures["optical_eye_v"] == pytest.approx(2.5, abs=1e-6)


def test_nrz_optical_reference_is_the_sampler_s():
    sent = BITS[:SYMBOLS]
    grid, total, reference, index = farend.optical_references(lane_waves([sent] * 3), lane_meta(sent))
    assert reference == pytest.approx((START + UI / 2) * PS, abs=2 * PS)
    assert index.tolist() == expected_symbols()


def test_clean_pam4_lane():
    waves, meta = pam4_lane()
    figures = farend.analyse_pam4(waves, meta)
    assert figures["symbols"] == len(expected_symbols())
    assert figures["bits"] == 2 * figures["symbols"]
    assert figures["symbol_errors"] == figures["bit_errors"] == 0
    assert figures["pam4_eyes_v"] == pytest.approx([1.0, 1.0, 1.0], abs=1e-6)
    assert figures["pam4_eye_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["level_means_v"] == pytest.approx([-1.5, -0.5, 0.5, 1.5], abs=1e-6)
    assert figures["pam4_rlm"] == pytest.approx(1.0, abs=1e-9)
    decided = figures["decided"]
    first = expected_symbols()[0]
    assert decided["index"] == list(range(2 * first, 2 * first + figures["bits"]))
    assert decided["bits"] == [int(bit) for bit in np.asarray(meta["sent"])[decided["index"]]]


def test_squeezed_lsb_segment_gives_a_known_rlm():
    # Segment 3 at 0.6 of the swing puts the levels at -1.3, -0.7, 0.7, 1.3:
    # Vmid 0, ES 0.7 / 1.3, so RLM = 2 - 3 x 0.5385 = 0.3846, and the outer eyes
    # are 0.6 against the middle one's 1.4.
    figures = farend.analyse_pam4(*pam4_lane(squeeze=0.6))
    assert figures["level_means_v"] == pytest.approx([-1.3, -0.7, 0.7, 1.3], abs=1e-6)
    assert figures["pam4_rlm"] == pytest.approx(2 - 3 * 0.7 / 1.3, abs=1e-6)
    assert figures["pam4_eyes_v"] == pytest.approx([0.6, 1.4, 0.6], abs=1e-6)
    assert figures["pam4_eye_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["symbol_errors"] == 0


def test_widened_lsb_segment_reads_the_other_term():
    # At 1.4 of the swing: levels -1.7, -0.3, 0.3, 1.7, ES 0.3 / 1.7, RLM = 3 x 0.1765
    figures = farend.analyse_pam4(*pam4_lane(squeeze=1.4))
    assert figures["pam4_rlm"] == pytest.approx(3 * 0.3 / 1.7, abs=1e-6)
    assert figures["pam4_eyes_v"] == pytest.approx([1.4, 0.6, 1.4], abs=1e-6)


def test_one_lsb_error_is_one_symbol_and_one_bit():
    # A flipped B moves the level by one step, so Gray coding loses one bit, the LSB.
    symbol = 60
    figures = farend.analyse_pam4(*pam4_lane(flip_b=(symbol,)))
    assert figures["symbol_errors"] == 1
    assert figures["bit_errors"] == 1
    sent = pam4_lane()[1]["sent"]
    decided = dict(zip(figures["decided"]["index"], figures["decided"]["bits"]))
    assert decided[2 * symbol] == sent[2 * symbol]
    assert decided[2 * symbol + 1] != sent[2 * symbol + 1]


def test_one_msb_segment_error_is_one_symbol_and_one_bit():
    # Segment 1 alone flipped moves the level by one step as well
    figures = farend.analyse_pam4(*pam4_lane(flip_a=(61,)))
    assert figures["symbol_errors"] == 1
    assert figures["bit_errors"] == 1


def test_error_in_the_start_symbols_is_not_counted():
    figures = farend.analyse_pam4(*pam4_lane(flip_b=(START_BITS - 2,)))
    assert figures["symbol_errors"] == figures["bit_errors"] == 0


@pytest.mark.parametrize("change", ["odd", "two", "no_main", "nan", "column", "ui", "bits"])
def test_garbled_pam4_lane_input_fails(change):
    waves, meta = pam4_lane()
    if change == "odd":
        meta["sent"] = meta["sent"][:-1]
    elif change == "two":
        meta["electrodes"] = meta["electrodes"][:2]
    elif change == "no_main":
        meta["parts"] = [{"name": "post", "t0": meta["parts"][0]["t0"], "t1": meta["parts"][0]["t1"]}]
    elif change == "nan":
        waves["v(e2p)"][3000] = np.nan
    elif change == "column":
        del waves["v(e3n)"]
    elif change == "ui":
        del meta["ui"]
    elif change == "bits":
        meta["sent"][5] = 3
    with pytest.raises(ValueError):
        farend.analyse_pam4(waves, meta)


@pytest.mark.parametrize("change", ["two", "no_main", "ui", "four"])
def test_garbled_nrz_lane_input_fails(change):
    sent = BITS[:SYMBOLS]
    waves, meta = lane_waves([sent] * 3), lane_meta(sent)
    if change == "two":
        meta["electrodes"] = meta["electrodes"][:2]
    elif change == "no_main":
        meta["parts"] = [{"name": "post", "t0": meta["parts"][0]["t0"], "t1": meta["parts"][0]["t1"]}]
    elif change == "ui":
        meta["ui"] = -1.0
    elif change == "four":
        meta["electrodes"] = meta["electrodes"] + meta["electrodes"][:1]
    with pytest.raises(ValueError):
        farend.analyse_optical(waves, meta)
