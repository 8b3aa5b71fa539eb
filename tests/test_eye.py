"""Statistical eye, launch times and flop parameters of the model."""

import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import eye, piphase, prbs

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model_bench.py"

DELAYS = {name: 0.0 for name in eye.CLASSES}


def ramp_path(main, post, low=-0.5, delay=None):
    """A step rising to `main` in the first 100 ps, then by `post` one UI later.

    Its single-bit response is `main` from 100 to 400 ps and `post` from 500
    to 800 ps, so the eye at the best phase is main - |post|.
    """
    grid = np.arange(-100.0, 1200.0, 1.0)
    step = np.interp(grid, [0, 100, 400, 500], [0, main, main, main + post])
    return {"step_v": step.tolist(), "step_start_ps": -100.0, "step_dt_ps": 1.0, "low_v": low,
            "high_v": low + main + post, "delay_ps": dict(delay or DELAYS)}


def ideal_curve(start_ps=0.0, duty_ps=0.0, ci_ps=0.0, ckpi_duty_ps=None):
    """Curve of a uniform interpolator. CKPI's own falling edge can differ from the pair's."""
    rise = [(start_ps + 25.0 * code) % 800 for code in range(32)]
    fall = [(value + 400 + duty_ps) % 800 for value in rise]
    own = duty_ps if ckpi_duty_ps is None else ckpi_duty_ps
    return {"rise_ps": rise, "fall_ps": [(value + 400 + own) % 800 for value in rise],
            "pair_rise_ps": rise, "pair_fall_ps": fall, "ci_ps": ci_ps}


def uniform_eye(path):
    bits, judged = eye.judged_bits()
    launches = 400.0 * np.arange(len(bits) + 1)
    time, v = eye.waveform(path, bits, launches)
    return eye.inner_eye(time, v, bits, judged, launches[judged.start] + 200.0)


# pulse response and eye

def test_pulse_response_has_the_cursors_of_the_step():
    path = ramp_path(1.0, 0.25)
    assert eye.pulse_response(path, 250.0) == pytest.approx(1.0)
    assert eye.pulse_response(path, 650.0) == pytest.approx(0.25)
    assert eye.pulse_response(path, 1050.0) == pytest.approx(0.0)
    assert eye.pulse_response(path, -50.0) == pytest.approx(0.0)


@pytest.mark.parametrize("post", [0.25, -0.25, 0.0])
def test_known_pulse_gives_known_eye(post):
    height, _ = uniform_eye(ramp_path(1.0, post))
    assert height == pytest.approx(1.0 - abs(post), abs=1e-6)


def test_eye_scales_with_the_pulse():
    small, _ = uniform_eye(ramp_path(0.5, 0.1))
    large, _ = uniform_eye(ramp_path(1.0, 0.2))
    assert small == pytest.approx(0.4, abs=1e-6)
    assert large == pytest.approx(0.8, abs=1e-6)


def test_best_phase_is_on_the_flat_top():
    _, start = uniform_eye(ramp_path(1.0, 0.25))
    bits, judged = eye.judged_bits()
    offset = (start - 400.0 * judged.start) % 400.0
    assert 100.0 <= offset <= 400.0


def test_superposition_gives_the_levels_of_long_runs():
    path = ramp_path(1.0, 0.25, low=-0.6)
    bits = np.array([0, 0, 1, 1, 1, 1, 0, 0, 0])
    crossings = 400.0 * np.arange(len(bits) + 1)
    v = eye.superpose(path, bits, crossings, [300.0, 1100.0, 1500.0, 2300.0, 2700.0, 3500.0])
    assert v == pytest.approx([-0.6, 0.4, 0.65, 0.65, -0.35, -0.6])


def test_class_delays_move_only_their_own_crossings():
    delay = {"odd_rising": 10.0, "odd_falling": 20.0, "even_rising": 30.0, "even_falling": 40.0}
    bits = np.array([0, 1, 1, 0, 1, 0, 0])
    launches = 400.0 * np.arange(len(bits) + 1)
    times = eye.transition_times(bits, launches, delay)
    assert times[1] == pytest.approx(400 + 10)
    assert times[3] == pytest.approx(1200 + 20)
    assert times[4] == pytest.approx(1600 + 30)
    assert times[5] == pytest.approx(2000 + 20)


@pytest.mark.parametrize("duty, height", [(0.0, 1.0), (20.0, 0.9), (40.0, 0.8), (-40.0, 0.8)])
def test_duty_error_closes_the_eye(duty, height):
    # With a 400 ps linear step every bit is a triangle, and moving the even
    # bits' launches by d takes d / 200 off the eye at the best phase.
    step = np.interp(np.arange(-300.0, 600.0), [-200, 200], [0, 1.0])
    path = {"step_v": step.tolist(), "step_start_ps": -300.0, "step_dt_ps": 1.0, "low_v": -0.5,
            "high_v": 0.5, "delay_ps": dict(DELAYS)}
    assert eye.electrode_eye(ideal_curve(duty_ps=duty), path, 20) == pytest.approx(height, abs=2e-3)


def test_optical_eye_adds_aligned_segments():
    # Triangle bits, as in the duty test. Aligned along the light the three
    # add to 3. Segment 3 half a UI late adds nothing at the best phase.
    step = np.interp(np.arange(-300.0, 600.0), [-200, 200], [0, 1.0])
    path = {"step_v": step.tolist(), "step_start_ps": -300.0, "step_dt_ps": 1.0, "low_v": -0.5,
            "high_v": 0.5, "delay_ps": dict(DELAYS)}
    # code 24 rises 600 ps after the CKI edge, then 700 and 800 ps
    curves = [ideal_curve(start_ps=100.0 * k) for k in range(3)]
    assert eye.electrode_eye(curves[0], path, 24) == pytest.approx(1.0, abs=2e-3)
    aligned = eye.optical_eye(curves, [path] * 3, [24, 24, 24])
    assert aligned["eye_v"] == pytest.approx(3.0, abs=5e-3)
    assert aligned["width_ps"] == pytest.approx(400.0, abs=1.0)

    late = curves[:2] + [ideal_curve(start_ps=400.0)]
    assert eye.optical_eye(late, [path] * 3, [24, 24, 24])["eye_v"] == pytest.approx(2.0, abs=5e-3)


@pytest.mark.parametrize("codes, height", [([24, 24, 28], 2.5), ([24, 24, 20], 2.5), ([24, 24, 8], 1.0)])
def test_optical_eye_of_segment_three_off_its_code(codes, height):
    # Each code step is 25 ps, so four codes either way put segment 3 100 ps
    # off and take a quarter of its triangle off the sum. Code 8 launches it
    # a UI early, where it carries the next bit.
    step = np.interp(np.arange(-300.0, 600.0), [-200, 200], [0, 1.0])
    path = {"step_v": step.tolist(), "step_start_ps": -300.0, "step_dt_ps": 1.0, "low_v": -0.5,
            "high_v": 0.5, "delay_ps": dict(DELAYS)}
    curves = [ideal_curve(start_ps=100.0 * k) for k in range(3)]
    assert eye.optical_eye(curves, [path] * 3, codes)["eye_v"] == pytest.approx(height, abs=5e-3)


def test_pam4_symbols_pair_the_prbs_bits():
    msb, lsb, judged = eye.pam4_symbols()
    bits = prbs.prbs7(2 * len(msb))
    assert msb.tolist() == bits[0::2].tolist() and lsb.tolist() == bits[1::2].tolist()
    assert judged.stop - judged.start == prbs.PERIOD
    assert judged.start == eye.LEAD_BITS


def triangle_path(scale=1.0):
    step = np.interp(np.arange(-300.0, 600.0), [-200, 200], [0, scale])
    return {"step_v": step.tolist(), "step_start_ps": -300.0, "step_dt_ps": 1.0, "low_v": -0.5 * scale,
            "high_v": 0.5 * scale, "delay_ps": dict(DELAYS)}


def test_pam4_eye_of_equal_segments():
    curves = [ideal_curve(start_ps=100.0 * k) for k in range(3)]
    pam4 = eye.pam4_eye(curves, [triangle_path()] * 3, [24, 24, 24])
    assert pam4["eyes_v"] == pytest.approx([1.0, 1.0, 1.0], abs=5e-3)
    assert pam4["eye_v"] == pytest.approx(1.0, abs=5e-3)
    assert pam4["means_v"] == pytest.approx([-1.5, -0.5, 0.5, 1.5], abs=5e-3)
    assert pam4["rlm"] == pytest.approx(1.0, abs=1e-3)
    assert pam4["symbol_errors"] == 0


def test_pam4_lsb_goes_to_segment_three():
    # Segment 3 at half the swing carries B alone: levels -1.25, -0.75, 0.75,
    # 1.25, so the outer eyes are 0.5 and RLM = 2 - 3 x 0.6 = 0.2. Were B on
    # segment 1, the levels would be -1.25, -0.25, 0.25, 1.25.
    curves = [ideal_curve(start_ps=100.0 * k) for k in range(3)]
    paths = [triangle_path(), triangle_path(), triangle_path(0.5)]
    pam4 = eye.pam4_eye(curves, paths, [24, 24, 24])
    assert pam4["means_v"] == pytest.approx([-1.25, -0.75, 0.75, 1.25], abs=5e-3)
    assert pam4["eyes_v"] == pytest.approx([0.5, 1.5, 0.5], abs=5e-3)
    assert pam4["eye_v"] == pytest.approx(0.5, abs=5e-3)
    assert pam4["rlm"] == pytest.approx(0.2, abs=5e-3)


def test_pam4_eye_needs_three_segments():
    curves = [ideal_curve(start_ps=100.0 * k) for k in range(2)]
    with pytest.raises(ValueError):
        eye.pam4_eye(curves, [triangle_path()] * 2, [24, 24])


# launch

def test_two_edges_one_ps_apart_across_a_code_boundary_with_opposite_duty_errors():
    # The CKI edges of segments 1 and 2 are 1 ps apart and straddle the phase
    # of code 10, so training finds 10 and 11 and the odd launches come 125 ps
    # apart. Duty errors of -10 and +10 ps add 20 ps to the even bits.
    curves = [ideal_curve(duty_ps=duty, ci_ps=ci) for duty, ci in ((-10.0, 249.5), (10.0, 250.5))]
    segments = [eye.segment_parameters({"bang": [], **curve}, 0.0) for curve in curves]
    edges = [eye.expected_edge(segment) for segment in segments]
    assert edges == [10, 11]
    codes = [(edge + 28 + 4 * (k - 2)) % 32 for k, edge in enumerate(edges, start=1)]
    assert codes == [2, 7]

    path = {"delay_ps": {name: 370.0 for name in eye.CLASSES}}
    launches = [eye.launch_times_ps(curve, path, code) for curve, code in zip(curves, codes)]
    errors = eye.launch_errors_ps(launches)
    assert errors[(2, "odd_rising")] == pytest.approx(25.0)
    assert errors[(2, "even_falling")] == pytest.approx(45.0)
    worst, where = eye.launch_error_ui(launches)
    assert worst == pytest.approx(45.0 / 400.0)
    assert where[1].startswith("even")


def moved_code_curve(code, shift_ps):
    """Uniform curve with every edge of one code moved by shift_ps."""
    curve = ideal_curve()
    moved = {key: list(curve[key]) for key in ("rise_ps", "fall_ps", "pair_rise_ps", "pair_fall_ps")}
    for values in moved.values():
        values[code] = (values[code] + shift_ps) % 800
    return moved


def straddle_launches(curve, cki_ps):
    """Trained edges, target codes and launches of three segments on one curve."""
    curves = [dict(curve, ci_ps=ci) for ci in cki_ps]
    edges = [eye.expected_edge(eye.segment_parameters(each, 0.0)) for each in curves]
    codes = [(edge + 28 + 4 * (k - 2)) % 32 for k, edge in enumerate(edges, start=1)]
    path = {"delay_ps": {name: 370.0 for name in eye.CLASSES}}
    return edges, codes, [eye.launch_times_ps(each, path, code) for each, code in zip(curves, codes)]


def test_three_code_span_of_a_straddle_with_its_own_error():
    # Segment 2's CKI edge is 1 ps earlier than those of segments 1 and 3, and
    # they straddle the phase of code 10 at 250 ps. Segments 1 and 3 train 11
    # and segment 2 trains 10, so the targets are 3, 6 and 11 and segment 2 is
    # 3 codes after segment 1. Code 6 is 7 ps early, so that span is
    # 3 x 25 - 7 = 68 ps and segment 2 launches 68 - 100 = -32 ps off. Segment 3
    # is 8 whole codes after segment 1, 200 - 200 = 0 ps off.
    curve = moved_code_curve(6, -7.0)
    assert piphase.span_errors_ps(curve["pair_rise_ps"], 3)[3] == pytest.approx(-7.0)
    edges, codes, launches = straddle_launches(curve, (250.5, 249.5, 250.5))
    assert edges == [11, 10, 11]
    assert codes == [3, 6, 11]

    errors = eye.launch_errors_ps(launches)
    for name in eye.CLASSES:
        assert errors[(2, name)] == pytest.approx(-32.0)
        assert errors[(3, name)] == pytest.approx(0.0)
    worst, where = eye.launch_error_ui(launches)
    assert worst == pytest.approx(32.0 / 400.0)
    assert where[0] == 2


def test_seven_code_span_of_a_straddle_with_its_own_error():
    # Code 10 is 6 ps late, at 256 ps. Segment 3's CKI edge lies 0.5 ps before
    # it and those of segments 1 and 2 0.5 ps after it, so segments 1 and 2
    # train 11 and segment 3 trains 10. The targets are 3, 7 and 10: segment 2
    # is 4 whole codes after segment 1, 100 - 100 = 0 ps off, and segment 3 is 7
    # codes after it. That span is 7 x 25 + 6 = 181 ps, so segment 3 launches
    # 181 - 200 = -19 ps off.
    curve = moved_code_curve(10, 6.0)
    assert piphase.span_errors_ps(curve["pair_rise_ps"], 7)[3] == pytest.approx(6.0)
    edges, codes, launches = straddle_launches(curve, (256.5, 256.5, 255.5))
    assert edges == [11, 11, 10]
    assert codes == [3, 7, 10]

    errors = eye.launch_errors_ps(launches)
    for name in eye.CLASSES:
        assert errors[(2, name)] == pytest.approx(0.0)
        assert errors[(3, name)] == pytest.approx(-19.0)
    worst, where = eye.launch_error_ui(launches)
    assert worst == pytest.approx(19.0 / 400.0)
    assert where[0] == 3


def test_two_edges_one_ps_apart_across_the_largest_step_of_the_worst_seed():
    # The curve with the largest step from the model run at ss with the largest
    # launch error. Segment 2's CKI edge lies 0.5 ps after the phase of code
    # e - 1 and segment 1's 0.5 ps before it, so they train e and e - 1, and
    # segment 2's target lands on the code with the largest step.
    case = json.loads((Path(__file__).resolve().parent / "cases" / "worst_seed_curve_ss.json").read_text())
    curve, step, into = case["curve"], case["largest_step_ps"], case["into_code"]
    rise = np.asarray(curve["rise_ps"])
    pair = np.asarray(curve["pair_rise_ps"])
    assert (pair[into] - pair[into - 1]) % 800 == pytest.approx(step, abs=1e-3)
    assert step > 25.0

    edge = (into - 28) % 32
    curves = [dict(curve, ci_ps=float(rise[edge - 1]) + shift) for shift in (-0.5, 0.5)]
    segments = [eye.segment_parameters(each, 0.0) for each in curves]
    assert [eye.expected_edge(segment) for segment in segments] == [(edge - 1) % 32, edge]
    codes = [(edge - 1 + 24) % 32, (edge + 28) % 32]
    assert codes[1] == into

    path = {"delay_ps": {name: 370.0 for name in eye.CLASSES}}
    launches = [eye.launch_times_ps(each, path, code) for each, code in zip(curves, codes)]
    errors = eye.launch_errors_ps(launches)
    spans = (pair[codes[1]] - pair[codes[0]]) % 800
    assert errors[(2, "odd_rising")] == pytest.approx(spans - 100.0, abs=1e-6)

    # the quantisation term is the real step, and the launch limit still holds
    worst, _ = eye.launch_error_ui(launches)
    assert worst <= 0.15


def test_launch_keeps_the_same_bits_across_the_cki_edge():
    # segment 1 rises 20 ps before its CKI edge would wrap, segment 2 80 ps after
    first = {"pair_rise_ps": [780.0] * 32, "pair_fall_ps": [380.0] * 32, "ci_ps": 100.0}
    second = {"pair_rise_ps": [80.0] * 32, "pair_fall_ps": [480.0] * 32, "ci_ps": 100.0}
    path = {"delay_ps": dict(DELAYS)}
    launches = [eye.launch_times_ps(curve, path, 0) for curve in (first, second)]
    assert eye.launch_errors_ps(launches)[(2, "odd_rising")] == pytest.approx(0.0)
    assert eye.launch_errors_ps(launches)[(2, "even_rising")] == pytest.approx(0.0)


def make_launches(errors):
    """Launch dicts whose errors against segment 1 are given by segment and class."""
    launches = [{name: 1000.0 for name in eye.CLASSES}]
    for k in (2, 3):
        launches.append({name: 1000.0 + 100.0 * (k - 1) + errors.get((k, name), 0.0)
                         for name in eye.CLASSES})
    return launches


@pytest.mark.parametrize("errors, where", [
    ({(2, "odd_rising"): 30.0, (3, "odd_rising"): 10.0}, (2, "odd_rising")),
    ({(2, "odd_rising"): 10.0, (3, "odd_rising"): 30.0}, (3, "odd_rising")),
    ({(2, "odd_rising"): 10.0, (2, "even_rising"): -30.0}, (2, "even_rising")),
    ({(2, "odd_rising"): -30.0, (2, "even_rising"): 10.0}, (2, "odd_rising")),
    ({(3, "even_rising"): 12.0, (3, "even_falling"): 24.0}, (3, "even_falling")),
    ({(3, "even_rising"): 24.0, (3, "even_falling"): 12.0}, (3, "even_rising")),
])
def test_worst_launch_error_in_both_orders(errors, where):
    worst, found = eye.launch_error_ui(make_launches(errors))
    assert found == where
    assert worst == pytest.approx(30.0 / 400.0 if "odd" in where[1] or where[0] == 2 else 24.0 / 400.0)


def test_launch_error_of_a_path_delay_difference():
    curve = ideal_curve()
    slow = {name: 300.0 for name in eye.CLASSES}
    slow["odd_falling"] = 340.0
    fast = {name: 300.0 for name in eye.CLASSES}
    shifted = ideal_curve(start_ps=100.0)
    launches = [eye.launch_times_ps(curve, {"delay_ps": fast}, 4),
                eye.launch_times_ps(shifted, {"delay_ps": slow}, 4)]
    worst, where = eye.launch_error_ui(launches)
    assert worst == pytest.approx(0.1)
    assert where == (2, "odd_falling")


def test_launches_follow_the_crossing_of_ckpi_and_ckpib():
    # CKPI alone falls 16 ps early, but the pair crosses at half the period.
    path = {"delay_ps": {name: 370.0 for name in eye.CLASSES}}
    launch = eye.launch_times_ps(ideal_curve(ckpi_duty_ps=-16.0), path, 4)
    assert launch["even_rising"] - launch["odd_rising"] == pytest.approx(400.0)


# odd-even skew

@pytest.mark.parametrize("duty, delay, skew", [
    (0.0, {}, 0.0),
    (10.0, {}, -10.0),
    (-16.0, {}, 16.0),
    (0.0, {"odd_rising": 310.0, "odd_falling": 320.0}, 15.0),
    (0.0, {"even_falling": 340.0}, -20.0),
    (-16.0, {"even_rising": 310.0, "even_falling": 310.0}, 6.0),
])
def test_odd_even_skew_of_known_duty_and_delays(duty, delay, skew):
    # A falling edge d ps late moves the even bits d ps later, and a class
    # delay moves its own crossings; rising and falling classes are averaged.
    delays = {name: 300.0 for name in eye.CLASSES}
    delays.update(delay)
    for code in (0, 13, 31):
        found = eye.odd_even_skew_ps(ideal_curve(start_ps=90.0, duty_ps=duty, ci_ps=40.0),
                                     {"delay_ps": delays}, code)
        assert found == pytest.approx(skew, abs=1e-9)


def test_odd_even_skew_follows_the_pair_not_ckpi_alone():
    path = {"delay_ps": {name: 300.0 for name in eye.CLASSES}}
    assert eye.odd_even_skew_ps(ideal_curve(ckpi_duty_ps=-16.0), path, 8) == pytest.approx(0.0, abs=1e-9)


def test_odd_even_skew_of_garbled_input_fails():
    path = {"delay_ps": {name: 300.0 for name in eye.CLASSES}}
    curve = ideal_curve()
    del curve["pair_fall_ps"]
    with pytest.raises(KeyError):
        eye.odd_even_skew_ps(curve, path, 3)
    partial = {"delay_ps": {name: 300.0 for name in eye.CLASSES if name != "even_falling"}}
    with pytest.raises(KeyError):
        eye.odd_even_skew_ps(ideal_curve(), partial, 3)
    broken = ideal_curve()
    broken["pair_fall_ps"][3] = float("nan")
    with pytest.raises(ValueError):
        eye.odd_even_skew_ps(broken, path, 3)


# BER estimate

def test_log10_q_is_continuous_and_right():
    assert eye.log10_q(0.0) == pytest.approx(math.log10(0.5))
    assert eye.log10_q(5.0) == pytest.approx(math.log10(2.8665157e-7), abs=1e-6)
    assert eye.log10_q(30.0) == pytest.approx(-197.3092, abs=1e-3)
    assert eye.log10_q(29.9999) == pytest.approx(eye.log10_q(30.0), abs=2e-3)
    assert eye.log10_q(40.0) == pytest.approx(-349.45, abs=0.02)


def test_ber_of_a_flat_eye_is_the_gaussian_tail():
    step = np.interp(np.arange(-100.0, 600.0), [-5, 5], [0, 1.0])
    path = {"step_v": step.tolist(), "step_start_ps": -100.0, "step_dt_ps": 1.0, "low_v": -0.5,
            "high_v": 0.5, "delay_ps": dict(DELAYS)}
    bits, judged = eye.judged_bits()
    launches = 400.0 * np.arange(len(bits) + 1)
    time, v = eye.waveform(path, bits, launches)
    centre = launches[judged.start] + 200.0
    assert eye.ber_log10(time, v, bits, judged, centre, 2.0, 0.1) == pytest.approx(eye.log10_q(5.0), abs=0.01)
    assert eye.ber_log10(time, v, bits, judged, centre, 2.0, 0.05) == pytest.approx(eye.log10_q(10.0), abs=0.01)


def test_jitter_raises_the_ber_of_a_narrow_eye():
    # a triangle eye: the jitter moves samples off its peak
    step = np.interp(np.arange(-300.0, 600.0), [-200, 200], [0, 1.0])
    path = {"step_v": step.tolist(), "step_start_ps": -300.0, "step_dt_ps": 1.0, "low_v": -0.5,
            "high_v": 0.5, "delay_ps": dict(DELAYS)}
    bits, judged = eye.judged_bits()
    launches = 400.0 * np.arange(len(bits) + 1)
    time, v = eye.waveform(path, bits, launches)
    centre = launches[judged.start] + 200.0
    quiet = eye.ber_log10(time, v, bits, judged, centre, 1.0, 0.05)
    shaky = eye.ber_log10(time, v, bits, judged, centre, 40.0, 0.05)
    assert shaky > quiet + 1


def test_noise_of_the_source_over_the_step_bandwidth():
    step = np.interp(np.arange(-100.0, 600.0), [0, 100], [0, 1.0])
    path = {"step_v": step.tolist(), "step_start_ps": -100.0, "step_dt_ps": 1.0}
    assert eye.rise_time_ps(path) == pytest.approx(80.0, abs=1.0)
    bandwidth = math.pi / 2 * 0.35 / 80e-12
    assert eye.noise_rms_v(path, 300.0) == pytest.approx(
        math.sqrt(4 * 1.380649e-23 * 300.0 * 50.0 * bandwidth), rel=0.02)


# flop parameters

def test_segment_parameters_for_the_flop_model():
    curve = ideal_curve(ci_ps=90.0)
    segment = eye.segment_parameters(curve, -30.0)
    assert segment["jitter_ps"] == pytest.approx(math.sqrt(2) * eye.JITTER_RMS_PS)
    assert segment["stuck"] is None
    assert eye.expected_edge(segment) == 3
    assert eye.flop_disagreements(segment, [int(3 <= code < 19) for code in range(32)]) == 0
    assert eye.flop_disagreements(segment, [int(4 <= code < 19) for code in range(32)]) == 1


# bathtub

def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def clean_nrz(delay=None):
    """PRBS7 between -0.5 and 0.5 V with 2 ps edges, launched every 400 ps from 0."""
    step = np.interp(np.arange(-100.0, 600.0), [-1, 1], [0, 1.0])
    path = {"step_v": step.tolist(), "step_start_ps": -100.0, "step_dt_ps": 1.0, "low_v": -0.5,
            "high_v": 0.5, "delay_ps": dict(delay or DELAYS)}
    bits, judged = eye.judged_bits()
    launches = 400.0 * np.arange(len(bits) + 1)
    time, v = eye.waveform(path, bits, launches)
    return time, v, bits, judged, launches[judged.start]


def expected_bathtub(phase, jitter, noise, late_rising=0.0):
    """Rate of the clean wave at a phase from its Q function alone.

    PRBS7 has 64 runs in a period, 32 starting on a rising edge, so a bit is
    read from its neighbour's level with probability 32/127 times the tail
    beyond each of its four possible crossings (rising ones late_rising ps
    late). Everywhere else only the noise can flip it.
    """
    floor = gaussian_tail(0.5 / noise)
    crossings = [late_rising, 0.0, 400.0 + late_rising, 400.0]
    tails = [gaussian_tail((phase - crossing) / jitter) for crossing in crossings[:2]]
    tails += [gaussian_tail((crossing - phase) / jitter) for crossing in crossings[2:]]
    return floor + (1 - 2 * floor) * 32 / 127 * sum(tails)


def solve_wall(function, low, high, level):
    """Phase between low and high where the decreasing or increasing function meets the level."""
    rising = function(high) > function(low)
    for _ in range(60):
        middle = (low + high) / 2
        if (function(middle) > level) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def test_prbs7_has_the_edges_the_bathtub_expects():
    bits, judged = eye.judged_bits()
    index = np.arange(len(bits))[judged]
    assert np.count_nonzero((bits[index] == 1) & (bits[index - 1] == 0)) == 32
    assert np.count_nonzero((bits[index] == 0) & (bits[index - 1] == 1)) == 32
    assert np.count_nonzero(bits[index] != bits[index + 1]) == 64


def test_bathtub_of_a_clean_wave_follows_the_q_function():
    time, v, bits, judged, crossing = clean_nrz()
    phases, rates = eye.bathtub_log10(time, v, bits, judged, crossing, 5.0, 0.1, step_ps=5.0)
    assert phases[0] == 0.0 and phases[-1] == 400.0
    expected = [math.log10(expected_bathtub(phase, 5.0, 0.1)) for phase in phases]
    assert rates == pytest.approx(expected, abs=0.06)
    assert rates[40] == pytest.approx(eye.log10_q(5.0), abs=0.01)
    assert rates[0] == pytest.approx(math.log10(64 / 127 / 2), abs=0.01)
    assert rates[-1] == pytest.approx(math.log10(64 / 127 / 2), abs=0.01)


def test_bathtub_walls_follow_late_rising_edges():
    # Rising crossings 30 ps late move the left wall in by 30 ps and leave the
    # right one, which the falling crossings of the next bit set.
    delay = {"odd_rising": 30.0, "even_rising": 30.0, "odd_falling": 0.0, "even_falling": 0.0}
    time, v, bits, judged, crossing = clean_nrz(delay)
    phases, rates = eye.bathtub_log10(time, v, bits, judged, crossing, 5.0, 0.05, step_ps=5.0)
    expected = np.array([math.log10(expected_bathtub(phase, 5.0, 0.05, 30.0)) for phase in phases])
    walls = expected > -18
    assert rates[walls] == pytest.approx(expected[walls], abs=0.1)
    assert rates[43] == pytest.approx(eye.log10_q(10.0), abs=0.01)

    def rate(phase):
        return math.log10(expected_bathtub(phase, 5.0, 0.05, 30.0))

    left, right = solve_wall(rate, 30.0, 200.0, -12.0), solve_wall(rate, 200.0, 400.0, -12.0)
    assert left == pytest.approx(30.0 + 5.0 * 6.840, abs=0.01)
    assert eye.bathtub_opening_ps(phases, rates) == pytest.approx(right - left, abs=0.5)
    assert eye.bathtub_opening_ps(phases, rates, -9.0) == pytest.approx(
        solve_wall(rate, 200.0, 400.0, -9.0) - solve_wall(rate, 30.0, 200.0, -9.0), abs=0.5)


def test_electrode_bathtub_uses_the_jitter_and_noise_of_the_ber_estimate():
    step = np.interp(np.arange(-100.0, 600.0), [-30, 30], [0, 1.0])
    path = {"step_v": step.tolist(), "step_start_ps": -100.0, "step_dt_ps": 1.0, "low_v": -0.5,
            "high_v": 0.5, "delay_ps": dict(DELAYS)}
    curve = ideal_curve(start_ps=13.0)
    phases, rates = eye.electrode_bathtub(curve, path, 20, 300.0, step_ps=8.0)
    assert rates.min() == pytest.approx(eye.electrode_ber_log10(curve, path, 20, 300.0), rel=1e-6)
    middle = (phases >= 100.0) & (phases <= 300.0)
    assert rates[middle] == pytest.approx(np.full(np.count_nonzero(middle), rates.min()), rel=1e-6)
    assert rates[0] == pytest.approx(math.log10(64 / 127 / 2), abs=0.01)
    assert rates[-1] == pytest.approx(math.log10(64 / 127 / 2), abs=0.01)

    same_phases, shaky = eye.electrode_bathtub(curve, path, 20, 300.0, jitter_ps=6.0, step_ps=8.0)
    assert np.array_equal(same_phases, phases)
    assert eye.bathtub_opening_ps(phases, shaky) < eye.bathtub_opening_ps(phases, rates) - 30.0


def test_opening_of_known_walls():
    phases = np.arange(0.0, 401.0)
    symmetric = -20.0 + 0.1 * np.abs(phases - 200.0)
    assert eye.bathtub_opening_ps(phases, symmetric) == pytest.approx(160.0)
    lopsided = np.where(phases < 150.0, -20.0 + 0.1 * (150.0 - phases), -20.0 + 0.2 * (phases - 150.0))
    assert eye.bathtub_opening_ps(phases, lopsided) == pytest.approx(120.0)
    assert eye.bathtub_opening_ps(phases, lopsided, -16.0) == pytest.approx(60.0)
    assert eye.bathtub_opening_ps(phases, lopsided, -25.0) == 0.0
    with pytest.raises(ValueError):
        eye.bathtub_opening_ps(phases, lopsided, -1.0)


def test_garbled_bathtub_input_fails():
    time, v, bits, judged, crossing = clean_nrz()
    with pytest.raises(ValueError):
        eye.bathtub_log10(np.array([]), np.array([]), bits, judged, crossing, 2.0, 0.1)
    with pytest.raises(ValueError):
        eye.bathtub_log10(time, v[:-1], bits, judged, crossing, 2.0, 0.1)
    garbled = np.where(time > crossing + 1000.0, np.nan, v)
    with pytest.raises(ValueError):
        eye.bathtub_log10(time, garbled, bits, judged, crossing, 2.0, 0.1)
    with pytest.raises(ValueError):
        eye.bathtub_log10(time, v, bits, judged, time[0] - 400.0, 2.0, 0.1, step_ps=50.0)
    with pytest.raises(ValueError):
        eye.bathtub_log10(time, v, bits, judged, crossing + 5000.0, 2.0, 0.1, step_ps=50.0)
    with pytest.raises(ValueError):
        eye.bathtub_log10(time, v, bits, slice(5, 5), crossing, 2.0, 0.1, step_ps=50.0)
    with pytest.raises(ValueError):
        eye.bathtub_log10(time, v, bits, judged, crossing, 0.0, 0.1, step_ps=50.0)
    with pytest.raises(ValueError):
        eye.bathtub_log10(time, v, bits, judged, crossing, 2.0, 0.1, step_ps=0.0)
    with pytest.raises(ValueError):
        eye.bathtub_opening_ps([0.0, 1.0, 2.0], [-1.0, -20.0])
    with pytest.raises(ValueError):
        eye.bathtub_opening_ps([0.0, 1.0, 2.0], [-1.0, np.nan, -1.0])
    with pytest.raises(ValueError):
        eye.bathtub_opening_ps([], [])


# garbled input

def test_garbled_input_fails():
    path = ramp_path(1.0, 0.0)
    bits = np.array([0, 1, 0])
    with pytest.raises(ValueError):
        eye.transition_times(bits, [0.0, 400.0, 800.0], DELAYS)
    with pytest.raises(ValueError):
        eye.transition_times(bits, [0.0, 400.0, 800.0, 1200.0], {"odd_rising": 1.0})
    with pytest.raises(ValueError):
        eye.superpose(path, bits, [0.0, 400.0], [100.0])
    with pytest.raises(ValueError):
        eye.inner_eye(np.arange(2000.0), np.zeros(2000), np.ones(5, dtype=int), slice(0, 5), 200.0)
    with pytest.raises(ValueError):
        eye.ber_log10(np.arange(2000.0), np.zeros(2000), bits, slice(0, 3), 200.0, 2.0, 0.0)
    with pytest.raises(ValueError):
        eye.segment_parameters({"rise_ps": [0.0] * 31, "fall_ps": [0.0] * 32, "ci_ps": 0.0}, 0.0)
    with pytest.raises(ValueError):
        eye.segment_parameters(ideal_curve(), 0.0, stuck=2)
    with pytest.raises(ValueError):
        eye.flop_disagreements(eye.segment_parameters(ideal_curve(), 0.0), [0, 1, 2] + [0] * 29)
    with pytest.raises(ValueError):
        eye.rise_time_ps({"step_v": [0.0, -1.0], "step_start_ps": 0.0, "step_dt_ps": 1.0})
    with pytest.raises(ValueError):
        eye.launch_errors_ps([{name: 0.0 for name in eye.CLASSES}])


# bench figures

def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def training(done=True, timeout=False, fail=(False, False, False), edges=(8, 8, 8), busy=False):
    return {"done": done, "timeout": timeout, "fail": list(fail), "edges": list(edges), "busy": busy}


def test_only_a_clean_training_counts():
    bench = load_bench()
    assert bench.trained_cleanly(training())
    assert not bench.trained_cleanly(training(timeout=True))
    assert not bench.trained_cleanly(training(done=False, timeout=True))
    assert not bench.trained_cleanly(training(fail=(False, True, False), edges=(8, None, 8)))


@pytest.mark.parametrize("result, flagged", [
    (training(fail=(False, True, False), edges=(8, None, 8)), 1),
    (training(fail=(True, False, False), edges=(None, 8, 8)), 0),
    (training(fail=(False, False, True), edges=(8, 8, None)), 0),
    (training(fail=(False, True, True), edges=(8, None, None)), 0),
    (training(fail=(False, False, False)), 0),
    (training(fail=(False, True, False), edges=(8, None, 8), timeout=True), 0),
    (training(fail=(False, True, False), edges=(8, None, 8), busy=True), 0),
    (training(fail=(False, True, False), edges=(9, None, 8)), 0),
    (training(fail=(False, True, False), edges=(8, None, None)), 0),
])
def test_stuck_flagged_only_for_exactly_the_stuck_segment(result, flagged):
    bench = load_bench()
    assert bench.stuck_flagged(result, training(), 1) == flagged


def test_wake_takes_the_slower_of_data_and_driver():
    bench = load_bench()
    curve = {"rise_ps": [100.0] * 32, "fall_ps": [480.0] * 32, "pair_rise_ps": [95.0] * 32,
             "pair_fall_ps": [495.0] * 32, "wake_ps": 1000.0}
    path = {"delay_ps": {"odd_rising": 300.0, "odd_falling": 300.0, "even_rising": 360.0,
                         "even_falling": 370.0}, "driver_wake_ps": 500.0}
    # 1000 ps to a settled edge, 400 ps to the pair's falling edge, 370 ps of path, half a UI
    assert bench.wake_ns(8.0, curve, path, 3) == pytest.approx(8.0 + 1.97)
    path["driver_wake_ps"] = 2500.0
    assert bench.wake_ns(8.0, curve, path, 3) == pytest.approx(8.0 + 2.5)


def run_bench(tmp_path, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(settings)
    return subprocess.run([sys.executable, str(BENCH)], env=environment, cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)


def test_bench_without_its_settings_fails(tmp_path):
    assert run_bench(tmp_path).returncode != 0
    missing = run_bench(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                        SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path),
                        SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    assert missing.returncode != 0
    assert "no file" in missing.stderr


def test_bench_with_a_garbled_netlist_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* empty corner\n.param MC_MM_SWITCH=0\n")
    netlist.write_text("* no cells here\n.subckt pi a b\nR1 a b\n.ends\n")
    result = run_bench(tmp_path, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8", SIGNOFF_SEED="")
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr
    assert " = " not in result.stdout


def test_bench_that_cannot_tell_a_sample_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    netlist.write_text("* no cells here\n")
    settings = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                    SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    for text, seed, message in (("* tt\n", "", "MC_MM_SWITCH"),
                                ("* tt sample 2\n.param MC_MM_SWITCH=1\n", "", "SIGNOFF_SEED")):
        header.write_text(text)
        result = run_bench(tmp_path, SIGNOFF_SEED=seed, **settings)
        assert result.returncode == 1
        assert message in result.stderr
        assert " = " not in result.stdout
        assert not (tmp_path / "run" / "blocks" / "interpolator_0.sp").exists()
