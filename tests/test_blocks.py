"""Block decks behind the model and the readers of their waveforms."""

import re
import time
from pathlib import Path

import numpy as np
import pytest

from model import eye, piphase
from sim import blocks

VDD = 1.8
BASE = blocks.CLOCK_START + blocks.EDGE / 2
PS = 1e-12


# synthetic waveforms

def square(rises, falls, ramp=20e-12, high=VDD, initial=0.0):
    """Corner points of a wave that rises and falls through half supply at the given instants."""
    edges = sorted([(t, high) for t in rises] + [(t, 0.0) for t in falls])
    points, level = [(0.0, initial)], initial
    for t, new in edges:
        points += [(t - ramp / 2, level), (t + ramp / 2, new)]
        level = new
    return points


def write_waves(path, columns, stop, step=None):
    """wrdata file of corner-point columns sampled on their union of corners, or on a fixed step."""
    if step is None:
        grid = sorted({0.0, stop} | {t for points in columns.values() for t, _ in points if 0 <= t <= stop})
        time = np.asarray(grid)
    else:
        time = np.arange(0.0, stop, step)
    data = [time]
    for points in columns.values():
        if callable(points):
            data.append(points(time))
        else:
            t, v = zip(*points)
            data.append(np.interp(time, t, v))
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        np.savetxt(handle, np.column_stack(data), fmt="%.9e")


# CKPIB falls PAIR_LEAD_PS before CKPI rises and rises PAIR_LAG_PS after CKPI
# falls, as the interpolator's output pair does, with ramps long enough to
# overlap. CKPI then crosses CKPIB half the lead before it crosses half supply
# on the way up, and half the lag after it on the way down.
PAIR_LEAD_PS = 20.0
PAIR_LAG_PS = 10.0
PAIR_RAMP = 60e-12


def pair_waves(rises, falls):
    """CKPI and CKPIB corner points for CKPI's half-supply crossings."""
    ckpi = square(rises, falls, ramp=PAIR_RAMP)
    ckpib = square([t + PAIR_LAG_PS * PS for t in falls], [t - PAIR_LEAD_PS * PS for t in rises],
                   ramp=PAIR_RAMP, initial=VDD)
    return ckpi, ckpib


def quadrant_waves(path, quadrant, phases, duty_ps=10.0, ci_ps=85.0, reads=None, wake_errors=(30.0, 8.0),
                   segments=blocks.SEGMENTS):
    """CKPI, CKPIB, CI, the flop and the quadrant pins of segments over one quadrant deck's code schedule.

    Edges within 0.9 of a period of a code change are 12 ps late, and the
    first code is off by wake_errors for the first edges after the enable.
    """
    codes = blocks.quadrant_codes(quadrant)
    stop = blocks.code_slot(codes[-1])[1] + 0.2e-9
    columns = {}
    for k in segments:
        shift = 5.0 * (k - 1)
        rises, falls, bang = [], [], [(0.0, 0.0)]
        for code in codes:
            start, end = blocks.code_slot(code)
            rise_ps = phases[code] + shift
            times = [BASE + (rise_ps + 800 * m) * PS for m in range(-2, 40)]
            times = [t for t in times if start <= t < end and t > blocks.EN_RISE + blocks.EDGE / 2]
            downs = [t + (400 + duty_ps) * PS for t in times]
            if code == codes[0]:
                errors = list(wake_errors) + [0.0] * (len(times) - len(wake_errors))
                times = [t + error * PS for t, error in zip(times, errors)]
                downs = [t + error * PS for t, error in zip(downs, errors)]
            else:
                times = [t + 12 * PS * (t < start + 0.9 * blocks.PERIOD) for t in times]
                downs = [t + 12 * PS * (t < start + 0.9 * blocks.PERIOD) for t in downs]
            rises += times
            falls += downs
            level = VDD * (reads[code] if reads else 0)
            bang += [(times[-1] + 100 * PS, bang[-1][1]), (times[-1] + 120 * PS, level)]
        columns[f"v(ci_{k})"] = square([BASE + (ci_ps + 800 * m) * PS for m in range(40)],
                                       [BASE + (ci_ps + 400 + 800 * m) * PS for m in range(40)])
        columns[f"v(ckpi_{k})"], columns[f"v(ckpib_{k})"] = pair_waves(rises, falls)
        columns[f"v(bb_{k})"] = bang
    for index, pin in enumerate(piphase.QUADRANT_PINS):
        level = VDD * (index == quadrant)
        columns[f"v({pin})"] = [(0.0, level), (stop, level)]
    write_waves(path, columns, stop)
    return stop


def interpolator_waves(folder, phases, **options):
    """Records of the four quadrant decks, named as simulate names them."""
    paths = blocks.interpolator_records(folder)
    for quadrant, path in enumerate(paths):
        quadrant_waves(path, quadrant, phases, **options)
    return paths


PHASES = [(100.0 + 25.0 * code + (3.0 if code % 8 == 4 else 0.0)) % 800 for code in range(32)]


# decks

def decks(tmp_path, segments=blocks.SEGMENTS):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    interpolators = [blocks.interpolator_deck(tmp_path, header, netlist, VDD, quadrant, segments).read_text()
                     for quadrant in range(blocks.QUADRANTS)]
    others = [function(tmp_path, header, netlist, VDD, segments).read_text()
              for function in (blocks.bang_bang_deck, blocks.path_deck)]
    return interpolators, others, header, netlist


def pwl_level(deck, name, time):
    match = re.search(rf"^V{name} \S+ 0 PWL\(([^)]*)\)", deck, re.M)
    assert match, f"no PWL source V{name}"
    values = [float(x) for x in match.group(1).split()]
    return float(np.interp(time, values[0::2], values[1::2]))


def test_decks_include_the_corner_and_every_block(tmp_path):
    interpolators, (bang_bang, path), header, netlist = decks(tmp_path)
    for deck in interpolators + [bang_bang, path]:
        lines = deck.splitlines()
        assert lines[0].startswith("* ")
        assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
        assert ".tran 10p" in deck and ".end" in lines[-1]
        for k in blocks.SEGMENTS:
            # SE and SO reach the retiming flops through selects held on serialiser A
            assert re.search(rf"^Xselse_{k} se 0 0 se_{k} vddc 0 sel2$", deck, re.M)
            assert re.search(rf"^Xselso_{k} so 0 0 so_{k} vddc 0 sel2$", deck, re.M)
            assert re.search(rf"^Xretime_{k} se_{k} so_{k} ckpi_{k} ckpib_{k} ", deck, re.M)
            assert len(re.findall(rf"^X\w+_{k} \S+ \S+ ckpi_{k} ckpib_{k} \S+ vddc 0 mux2$", deck, re.M)) == 4
            assert re.search(rf"^Xbbpd_{k} \S+ \S+ ckpi_{k} bb_{k} vddc 0 bbpd$", deck, re.M)
    for interpolator in interpolators:
        for k in blocks.SEGMENTS:
            assert re.search(rf"^Xpi_{k} ci_{k} cq_{k} cib_{k} cqb_{k} .* en ib_{k} ckpi_{k} ckpib_{k} vddc 0 pi$",
                             interpolator, re.M)
        assert len(re.findall(r"^X\w+ .* ckin$", interpolator, re.M)) == 1
        assert len(re.findall(r"^X\w+ .* bias$", interpolator, re.M)) == 1
        assert re.search(r"^Rcki cki_src cki 50$", interpolator, re.M)
    for k in blocks.SEGMENTS:
        assert re.search(rf"^Xbbpd_{k} ci_{k} cib_{k} ckpi_{k}", bang_bang, re.M)
        assert re.search(rf"^Xsst_{k} main_{k} mainb_{k} post_{k} postb_{k} low low low low low low en ", path, re.M)
        assert re.search(rf"^Xch_{k} padp_{k} padn_{k} elp_{k} eln_{k} channel$", path, re.M)
    assert "channel.sp" in path
    assert re.search(r"^Rcki cki_src cki 50$", bang_bang, re.M)
    assert not any(re.search(r"^XDib_", deck, re.M) for deck in interpolators)


def test_nominal_decks_simulate_one_instance_on_the_whole_clock_input(tmp_path):
    interpolators, (bang_bang, path), _, _ = decks(tmp_path, blocks.NOMINAL_SEGMENTS)
    branches = " ".join(f"ci_{k} cq_{k} cib_{k} cqb_{k}" for k in blocks.SEGMENTS)
    for deck in interpolators + [bang_bang, path]:
        for k in (2, 3):
            assert set(re.findall(rf"^(X\w+)_{k} ", deck, re.M)) <= {"XDib"}
            assert f"_{k})" not in deck.split(".save")[1]
        assert len(re.findall(r"^Xretime_1 ", deck, re.M)) == 1
        assert len(re.findall(r"^Xsel\w+_1 ", deck, re.M)) == 2
        assert len(re.findall(r"^X\w+_1 \S+ \S+ ckpi_1 ckpib_1 \S+ vddc 0 mux2$", deck, re.M)) == 4
        assert len(re.findall(r"^Xbbpd_1 ", deck, re.M)) == 1
    for deck in interpolators + [bang_bang]:
        assert re.search(rf"^Xckin cki ckq ckib ckqb 0 ckd cks cksb {branches} vddc 0 ckin$", deck, re.M)
        assert re.search(r"^Cwcksb cksb 0 30f$", deck, re.M)
        for k in blocks.SEGMENTS:
            for phase in ("ci", "cq", "cib", "cqb"):
                assert re.search(rf"^Cw{phase}_{k} {phase}_{k} 0 30f$", deck, re.M)
    for deck in interpolators:
        assert len(re.findall(r"^Xpi_", deck, re.M)) == 1 and re.search(r"^Xpi_1 ci_1 ", deck, re.M)
        assert re.search(r"^Xbias iref ib_1 ib_2 ib_3 vddc 0 bias$", deck, re.M)
        for k in blocks.SEGMENTS:
            assert re.search(rf"^Cwib_{k} ib_{k} 0 20f$", deck, re.M)
        assert re.findall(r"^XDib_(\d) ib_\1 ib_\1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ", deck, re.M) == ["2", "3"]
    assert len(re.findall(r"^Xsst_", path, re.M)) == 1 and len(re.findall(r"^Xch_", path, re.M)) == 1


# nominal run or mismatch sample

def header_file(tmp_path, first_lines):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(first_lines) + "\n.param MC_PR_SWITCH=0\n.param mismatch_factor=1\n"
                      ".option seed=1 \n.temp 27\n.param vdd=1.8\n")
    return header


def test_nominal_header_and_empty_seed_are_a_nominal_run(tmp_path):
    header = header_file(tmp_path, ["* tt", ".param MC_MM_SWITCH=0"])
    assert blocks.mismatch_sample(header, "") is False
    assert blocks.simulated_segments(header, {"SIGNOFF_SEED": ""}) == blocks.NOMINAL_SEGMENTS == (1,)


@pytest.mark.parametrize("seed", ["1", "4"])
def test_sample_header_and_its_seed_are_a_mismatch_sample(tmp_path, seed):
    header = header_file(tmp_path, [f"* ss sample {seed}", ".param MC_MM_SWITCH=1"])
    assert blocks.mismatch_sample(header, seed) is True
    assert blocks.simulated_segments(header, {"SIGNOFF_SEED": seed}) == blocks.SEGMENTS == (1, 2, 3)


@pytest.mark.parametrize("lines", [
    ["* tt"],
    ["* tt", ".param MC_MM_SWITCH="],
    ["* tt", ".param MC_MM_SWITCH=2"],
    ["* tt", ".param MC_MM_SWITCH=on"],
    ["* tt", ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"],
    ["* tt", "* .param MC_MM_SWITCH=0"],
])
def test_garbled_header_fails(tmp_path, lines):
    header = header_file(tmp_path, lines)
    for seed in ("", "1"):
        with pytest.raises(ValueError, match="MC_MM_SWITCH"):
            blocks.mismatch_sample(header, seed)


def test_missing_header_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read the header"):
        blocks.mismatch_sample(tmp_path / "header.spice", "")


@pytest.mark.parametrize("switch, seed", [("0", "2"), ("1", ""), ("1", "0"), ("1", "x"), ("0", None), ("1", None)])
def test_header_and_seed_that_disagree_fail(tmp_path, switch, seed):
    header = header_file(tmp_path, ["* tt", f".param MC_MM_SWITCH={switch}"])
    with pytest.raises(ValueError, match="SIGNOFF_SEED"):
        blocks.mismatch_sample(header, seed)
    with pytest.raises(ValueError, match="SIGNOFF_SEED"):
        blocks.simulated_segments(header, {} if seed is None else {"SIGNOFF_SEED": seed})


def test_one_instance_stands_for_every_segment():
    spread = blocks.every_segment([{"offset": 1.5}], (1,))
    assert spread == [{"offset": 1.5}] * 3
    spread[1]["offset"] = 9.0
    assert spread[0]["offset"] == spread[2]["offset"] == 1.5
    assert blocks.every_segment([1.0, 2.0, 3.0], (1, 2, 3)) == [1.0, 2.0, 3.0]
    with pytest.raises(ValueError):
        blocks.every_segment([1.0, 2.0], (1, 2, 3))
    with pytest.raises(ValueError):
        blocks.every_segment([1.0, 2.0], (1, 2))


def test_quadrant_decks_hold_every_code_once(tmp_path):
    interpolators, _, _, _ = decks(tmp_path)
    held = []
    for quadrant, deck in enumerate(interpolators):
        codes = blocks.quadrant_codes(quadrant)
        held += codes
        assert re.search(rf"^wrdata interpolator_{quadrant}.txt .*v\(piq3\)$", deck, re.M)
        assert re.search(rf"^\.tran 10p {blocks.code_slot(codes[-1])[1]:.6e}$", deck, re.M)
        for code in codes:
            start, end = blocks.code_slot(code)
            if code == codes[0]:
                assert (start, end) == (0.0, blocks.FIRST_SLOT)
            else:
                assert end - start == pytest.approx(3 * blocks.PERIOD)
            levels = piphase.code_levels(code)
            for pin in piphase.CONTROL_PINS:
                assert pwl_level(deck, pin, (start + end) / 2) == pytest.approx(VDD * levels[pin])
        assert pwl_level(deck, "en", blocks.EN_RISE - 1e-12) == 0
        assert pwl_level(deck, "en", blocks.EN_RISE + blocks.EDGE) == VDD
    assert held == list(range(32))


def test_path_deck_retimes_the_pattern_in_pairs(tmp_path):
    _, (_, path), _, _ = decks(tmp_path)
    for pair in range(len(blocks.PATTERN) // 2):
        sample = blocks.pair_edge(pair)
        assert pwl_level(path, "se", sample) == VDD * blocks.PATTERN[2 * pair]
        assert pwl_level(path, "so", sample) == VDD * blocks.PATTERN[2 * pair + 1]
    bits = blocks.PATTERN
    found = {eye.bit_class(bits, j) for j in range(blocks.MEASURED_FROM + 1, len(bits)) if bits[j] != bits[j - 1]}
    assert found == set(eye.CLASSES)


# interpolator reader

def test_interpolator_curves_of_known_phases(tmp_path):
    reads = [int(8 <= code < 24) for code in range(32)]
    paths = interpolator_waves(tmp_path, PHASES, duty_ps=10.0, ci_ps=85.0, reads=reads)
    curves = blocks.read_interpolator(paths, VDD)
    for k, curve in enumerate(curves):
        shift = 5.0 * k
        assert curve["rise_ps"] == pytest.approx([(p + shift) % 800 for p in PHASES], abs=0.05)
        assert curve["fall_ps"] == pytest.approx([(p + shift + 410.0) % 800 for p in PHASES], abs=0.05)
        assert curve["pair_rise_ps"] == pytest.approx([(p + shift - PAIR_LEAD_PS / 2) % 800 for p in PHASES],
                                                      abs=0.05)
        assert curve["pair_fall_ps"] == pytest.approx([(p + shift + 410.0 + PAIR_LAG_PS / 2) % 800
                                                       for p in PHASES], abs=0.05)
        assert curve["ci_ps"] == pytest.approx(85.0, abs=0.05)
        assert curve["ci_rise_ps"] == pytest.approx(12.0, abs=0.2)
        assert curve["ci_fall_ps"] == pytest.approx(12.0, abs=0.2)
        assert curve["bang"] == reads

    # code 0 is settled from the third edge after the enable
    en_mid = blocks.EN_RISE + blocks.EDGE / 2
    first = BASE + 100.0 * PS
    while first <= en_mid:
        first += blocks.PERIOD
    assert curves[0]["wake_ps"] == pytest.approx((first + 2 * blocks.PERIOD - en_mid) / PS, abs=0.05)


def test_one_instance_curves_serve_every_segment(tmp_path):
    paths = blocks.interpolator_records(tmp_path)
    for quadrant, path in enumerate(paths):
        quadrant_waves(path, quadrant, PHASES, ci_ps=85.0, segments=blocks.NOMINAL_SEGMENTS)
    curves = blocks.read_interpolator(paths, VDD, blocks.NOMINAL_SEGMENTS)
    assert len(curves) == 3
    for curve in curves:
        assert curve == curves[0]
        assert curve["rise_ps"] == pytest.approx(PHASES, abs=0.05)
        assert curve["ci_ps"] == pytest.approx(85.0, abs=0.05)

    # a sample needs three instances in every record
    with pytest.raises(ValueError, match="missing columns v\\(ci_2\\)"):
        blocks.read_interpolator(paths, VDD)


def quarter(curve, quadrant, ci_phases_ps, ci_widths_ps, wake_ps):
    codes = slice(8 * quadrant, 8 * quadrant + 8)
    return {"rise_ps": curve["rise_ps"][codes], "fall_ps": curve["fall_ps"][codes], "bang": curve["bang"][codes],
            "pair_rise_ps": curve["pair_rise_ps"][codes], "pair_fall_ps": curve["pair_fall_ps"][codes],
            "ci_phases_ps": ci_phases_ps, "ci_rises_ps": ci_widths_ps, "ci_falls_ps": [w + 1.0 for w in ci_widths_ps],
            "wake_ps": wake_ps}


def test_four_quadrants_join_into_the_whole_curve():
    whole = {"rise_ps": PHASES, "fall_ps": [(p + 410.0) % 800 for p in PHASES],
             "pair_rise_ps": [(p - 10.0) % 800 for p in PHASES], "pair_fall_ps": [(p + 405.0) % 800 for p in PHASES],
             "bang": [int(13 <= code < 29) for code in range(32)]}

    # The CKI phases straddle 0 ps, and the pooled median of the transition
    # times (30 ps) differs from the median of each quadrant's median (20 ps).
    ci_phases = [[799.0, 799.0], [799.5, 799.5], [0.5, 0.5], [1.0, 1.0]]
    ci_widths = [[10.0, 10.0, 10.0], [10.0, 10.0, 30.0], [30.0, 30.0, 30.0], [30.0, 30.0, 30.0]]
    wakes = [1359.0, 1500.0, 1600.0, 1700.0]
    segments = [[quarter(whole, quadrant, ci_phases[quadrant], ci_widths[quadrant], wakes[quadrant])
                 for _ in blocks.SEGMENTS] for quadrant in range(4)]
    curves = blocks.join_quadrants(segments)

    assert len(curves) == len(blocks.SEGMENTS)
    for curve in curves:
        assert curve["rise_ps"] == whole["rise_ps"]
        assert curve["fall_ps"] == whole["fall_ps"]
        assert curve["pair_rise_ps"] == whole["pair_rise_ps"]
        assert curve["pair_fall_ps"] == whole["pair_fall_ps"]
        assert curve["bang"] == whole["bang"]
        assert piphase.wrap_ps(curve["ci_ps"]) == pytest.approx(0.0, abs=1e-9)
        assert curve["ci_rise_ps"] == 30.0
        assert curve["ci_fall_ps"] == 31.0
        assert curve["wake_ps"] == 1359.0


def test_quadrants_that_do_not_add_up_fail():
    whole = {"rise_ps": PHASES, "fall_ps": PHASES, "pair_rise_ps": PHASES, "pair_fall_ps": PHASES, "bang": [0] * 32}

    def joined(shorten=None):
        segments = [[quarter(whole, quadrant, [85.0], [12.0], 1000.0) for _ in blocks.SEGMENTS]
                    for quadrant in range(4)]
        if shorten:
            segments[2][1][shorten] = segments[2][1][shorten][:7]
        return segments

    with pytest.raises(ValueError, match="4 quadrants"):
        blocks.join_quadrants(joined()[:3])
    for name in ("bang", "pair_fall_ps"):
        with pytest.raises(ValueError, match="segment 2: quadrant 2 lacks codes"):
            blocks.join_quadrants(joined(name))


def test_interpolator_record_that_stops_early_fails(tmp_path):
    paths = interpolator_waves(tmp_path, PHASES)
    lines = paths[2].read_text().splitlines()
    times = np.array([float(line.split()[0]) for line in lines[1:]])
    keep = int(np.searchsorted(times, times[-1] - 2e-9))
    paths[2].write_text("\n".join(lines[:keep + 1]) + "\n")
    with pytest.raises(ValueError, match="interpolator_2.txt: record ends"):
        blocks.read_interpolator(paths, VDD)


def test_missing_quadrant_fails(tmp_path):
    paths = interpolator_waves(tmp_path, PHASES)
    with pytest.raises(ValueError, match="4 quadrants"):
        blocks.read_interpolator(paths[:3], VDD)
    paths[3].unlink()
    with pytest.raises(ValueError, match="interpolator_3.txt"):
        blocks.read_interpolator(paths, VDD)


def test_garbled_quadrant_fails(tmp_path):
    paths = interpolator_waves(tmp_path, PHASES)
    lines = paths[1].read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    paths[1].write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="interpolator_1.txt"):
        blocks.read_interpolator(paths, VDD)


def test_quadrants_out_of_order_fail(tmp_path):
    paths = interpolator_waves(tmp_path, PHASES)
    with pytest.raises(ValueError, match="piq1 does not hold quadrant 1"):
        blocks.read_interpolator([paths[0], paths[2], paths[1], paths[3]], VDD)


def test_quadrant_record_without_its_pins_fails(tmp_path):
    paths = interpolator_waves(tmp_path, PHASES)
    lines = paths[0].read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if not name.startswith("v(piq")]
    paths[0].write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    with pytest.raises(ValueError, match="missing columns v\\(piq0\\)"):
        blocks.read_interpolator(paths, VDD)


def test_quadrant_record_without_ckpib_fails(tmp_path):
    paths = interpolator_waves(tmp_path, PHASES)
    lines = paths[1].read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(ckpib_2)"]
    paths[1].write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    with pytest.raises(ValueError, match="interpolator_1.txt: missing columns v\\(ckpib_2\\)"):
        blocks.read_interpolator(paths, VDD)


def test_quadrant_that_has_not_settled_after_the_enable_fails(tmp_path):
    paths = interpolator_waves(tmp_path, PHASES)
    quadrant_waves(paths[3], 3, PHASES, wake_errors=[40.0, 32.0, 24.0, 16.0, 8.0])
    with pytest.raises(ValueError, match="interpolator_3.txt: segment 1 interpolator has not settled"):
        blocks.read_interpolator(paths, VDD)


# bang-bang reader

@pytest.mark.parametrize("offset", [-30.5, 10.5])
def test_offset_from_reads_of_a_sliding_clock(offset):
    phases = -100.0 + 4.0 * np.arange(40)
    reads = (phases > offset).astype(int)
    low = phases[reads == 0][-1]
    assert blocks.offset_from_reads(phases, reads) == pytest.approx(low + 2.0)
    assert abs(blocks.offset_from_reads(phases, reads) - offset) <= 2.0


@pytest.mark.parametrize("reads", [
    [1] * 20 + [0] * 20,
    [0] * 10 + [1] * 5 + [0] * 5 + [1] * 20,
    [0] * 40,
    [0] * 2 + [1] * 38,
    [0] * 38 + [1] * 2,
    [0] * 20 + [2] * 20,
])
def test_offset_from_bad_reads_fails(reads):
    with pytest.raises(ValueError):
        blocks.offset_from_reads(-100.0 + 4.0 * np.arange(40), reads)


def test_offset_from_unordered_phases_fails():
    phases = -100.0 + 4.0 * np.arange(40)
    phases[5] = phases[4]
    with pytest.raises(ValueError):
        blocks.offset_from_reads(phases, [0] * 20 + [1] * 20)


def sliding_waves(path, offsets, segments=blocks.SEGMENTS):
    ci_ps = 85.0
    cycles = range(1, 45)
    columns = {}
    for k, offset in zip(segments, offsets):
        rises = [BASE + (ci_ps - 100.0 + 4.0 * m + 800 * m) * PS for m in cycles]
        bang = [(0.0, 0.0)]
        for m, t in zip(cycles, rises):
            level = VDD * (-100.0 + 4.0 * m > offset)
            bang += [(t + 100 * PS, bang[-1][1]), (t + 120 * PS, level)]
        columns[f"v(ci_{k})"] = square([BASE + (ci_ps + 800 * m) * PS for m in range(50)],
                                       [BASE + (ci_ps + 400 + 800 * m) * PS for m in range(50)])
        columns[f"v(ckpi_{k})"] = square(rises, [t + 400 * PS for t in rises])
        columns[f"v(bb_{k})"] = bang
    write_waves(path, columns, BASE + 46 * blocks.PERIOD)


def test_bang_bang_offsets_of_a_sliding_clock(tmp_path):
    sliding_waves(tmp_path / "bang_bang.txt", (-30.5, -20.5, -41.5))
    found = blocks.read_bang_bang(tmp_path / "bang_bang.txt", VDD)
    assert found == pytest.approx([-30.0, -22.0, -42.0], abs=0.05)


def test_one_bang_bang_offset_serves_every_segment(tmp_path):
    sliding_waves(tmp_path / "bang_bang.txt", (-20.5,), blocks.NOMINAL_SEGMENTS)
    found = blocks.read_bang_bang(tmp_path / "bang_bang.txt", VDD, blocks.NOMINAL_SEGMENTS)
    assert found == pytest.approx([-22.0] * 3, abs=0.05)
    with pytest.raises(ValueError, match="missing columns"):
        blocks.read_bang_bang(tmp_path / "bang_bang.txt", VDD)


# output path reader

def test_launch_edges_follow_the_retiming():
    rises = np.array([1000.0, 1800.0, 2600.0, 3400.0])
    falls = rises + 410.0
    assert blocks.launch_edges(rises, falls, 5).tolist() == [1410.0, 1800.0, 2210.0, 2600.0, 3010.0]
    with pytest.raises(ValueError):
        blocks.launch_edges(rises, falls, 8)


DELAYS = {"odd_rising": 300.0, "odd_falling": 310.0, "even_rising": 320.0, "even_falling": 330.0}


def path_waves(path, awake_after_ps=500.0, segments=blocks.SEGMENTS):
    """CKPI, CKPIB and electrodes of segments, each step an 80 ps ramp at its class delay.

    Segment k's delays are DELAYS plus 5 (k - 1) ps after the crossings of
    CKPI and CKPIB. Each driver is parked (0 V) until awake_after_ps after
    the enable.
    """
    bits = np.asarray(blocks.PATTERN)
    rises = np.array([blocks.pair_edge(i) + 80 * PS for i in range(-1, len(bits) // 2 + 3)])
    falls = rises + 410 * PS
    pair_rises = rises - PAIR_LEAD_PS / 2 * PS
    pair_falls = falls + PAIR_LAG_PS / 2 * PS
    launches = blocks.launch_edges(pair_rises[pair_rises > blocks.pair_edge(0) - blocks.UI], pair_falls, len(bits))
    on = blocks.PATH_EN_RISE + blocks.EDGE / 2 + awake_after_ps * PS
    columns = {}
    for k in segments:
        crossings = [(j, launches[j] + (DELAYS[eye.bit_class(bits, j)] + 5.0 * (k - 1)) * PS)
                     for j in range(1, len(bits)) if bits[j] != bits[j - 1]]

        def differential(t, crossings=crossings):
            v = np.full(t.shape, -0.9)
            for j, at in crossings:
                v += (1.8 if bits[j] else -1.8) * np.clip((t - at + 40 * PS) / (80 * PS), 0, 1)
            return np.where(t > on, v, 0.0)

        columns[f"v(ckpi_{k})"], columns[f"v(ckpib_{k})"] = pair_waves(rises, falls)
        columns[f"v(elp_{k})"] = lambda t, f=differential: f(t) / 2
        columns[f"v(eln_{k})"] = lambda t, f=differential: -f(t) / 2
    stop = blocks.pair_edge(len(bits) // 2) + (blocks.STEP_SPAN_UI + 2) * blocks.UI
    write_waves(path, columns, stop, step=1 * PS)
    centres = launches + (np.mean(list(DELAYS.values())) * PS + blocks.UI / 2)
    return centres, on


def test_path_delays_steps_and_wake_of_known_waves(tmp_path):
    centres, on = path_waves(tmp_path / "path.txt")
    results = blocks.read_path(tmp_path / "path.txt", VDD)
    for k, result in enumerate(results):
        assert result["delay_ps"] == pytest.approx({name: value + 5.0 * k for name, value in DELAYS.items()},
                                                   abs=0.3)
        assert result["low_v"] == pytest.approx(-0.9, abs=1e-3)
        assert result["high_v"] == pytest.approx(0.9, abs=1e-3)
        assert eye.step_value(result, [-100.0, -20.0, 0.0, 20.0, 300.0]) == pytest.approx(
            [0.0, 0.45, 0.9, 1.35, 1.8], abs=0.01)
        assert result["fit_error_v"] < 0.01
        first = centres[(centres > on)][0]
        expected = (first + 5.0 * k * PS - blocks.PATH_EN_RISE - blocks.EDGE / 2) / PS
        assert result["driver_wake_ps"] == pytest.approx(expected, abs=1.0)


def test_pair_crossings_lie_between_the_two_half_supply_crossings():
    time = np.arange(0.0, 2e-9, 1 * PS)
    rises, falls = [400 * PS], [1184 * PS]
    ckpi, ckpib = (np.interp(time, *zip(*points)) for points in pair_waves(rises, falls))
    up = blocks.pair_crossings(time, ckpi, ckpib)
    down = blocks.pair_crossings(time, ckpi, ckpib, rising=False)
    assert up / PS == pytest.approx([400.0 - PAIR_LEAD_PS / 2], abs=0.01)
    assert down / PS == pytest.approx([1184.0 + PAIR_LAG_PS / 2], abs=0.01)


def test_path_record_without_ckpib_fails(tmp_path):
    path_waves(tmp_path / "path.txt")
    lines = (tmp_path / "path.txt").read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if name != "v(ckpib_3)"]
    (tmp_path / "path.txt").write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    with pytest.raises(ValueError, match="missing columns v\\(ckpib_3\\)"):
        blocks.read_path(tmp_path / "path.txt", VDD)


def test_one_output_path_serves_every_segment(tmp_path):
    path_waves(tmp_path / "path.txt", segments=blocks.NOMINAL_SEGMENTS)
    results = blocks.read_path(tmp_path / "path.txt", VDD, blocks.NOMINAL_SEGMENTS)
    assert len(results) == 3
    for result in results:
        assert result == results[0]
        assert result["delay_ps"] == pytest.approx(DELAYS, abs=0.3)
    with pytest.raises(ValueError, match="missing columns"):
        blocks.read_path(tmp_path / "path.txt", VDD)


def test_path_with_a_driver_that_never_wakes_fails(tmp_path):
    path_waves(tmp_path / "path.txt", awake_after_ps=30000.0)
    with pytest.raises(ValueError):
        blocks.read_path(tmp_path / "path.txt", VDD)


# missing or garbled input

def test_missing_column_fails(tmp_path):
    write_waves(tmp_path / "bang_bang.txt", {"v(ci_1)": [(0.0, 0.0), (1e-9, VDD)]}, 2e-9)
    with pytest.raises(ValueError, match="missing columns"):
        blocks.read_bang_bang(tmp_path / "bang_bang.txt", VDD)


def test_garbled_or_absent_file_fails(tmp_path):
    (tmp_path / "path.txt").write_text("time v(ckpi_1)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(ValueError):
        blocks.read_path(tmp_path / "path.txt", VDD)
    with pytest.raises(ValueError):
        blocks.read_interpolator(blocks.interpolator_records(tmp_path), VDD)


def test_clock_that_does_not_swing_fails(tmp_path):
    columns = {f"v({node}_{k})": [(0.0, 0.1), (1e-9, 0.2)] for k in blocks.SEGMENTS
               for node in ("ci", "ckpi", "bb")}
    write_waves(tmp_path / "bang_bang.txt", columns, 2e-9)
    with pytest.raises(ValueError, match="does not swing"):
        blocks.read_bang_bang(tmp_path / "bang_bang.txt", VDD)


def test_supply_setting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert blocks.vdd_from_environment() == pytest.approx(1.71)
    for value in ("", "fast", "18"):
        monkeypatch.setenv("SIGNOFF_VDD", value)
        with pytest.raises(ValueError):
            blocks.vdd_from_environment()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(ValueError):
        blocks.vdd_from_environment()


# running ngspice

def test_run_decks_reports_cpu_and_failures(tmp_path):
    good = tmp_path / "good" / "good.sp"
    bad = tmp_path / "bad" / "bad.sp"
    for deck in (good, bad):
        deck.parent.mkdir()
    run = ".tran 1n 10n\n.control\nrun\n.endc\n.end\n"
    good.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n" + run)
    bad.write_text("* unknown cell\nV1 a 0 1\nX1 a 0 nosuchcell\n" + run)
    cpu = blocks.run_decks([good])
    assert set(cpu) == {"good"} and cpu["good"] >= 0
    with pytest.raises(RuntimeError, match="bad.sp"):
        blocks.run_decks([good, bad])


def test_run_decks_gives_every_deck_its_settings(tmp_path, monkeypatch):
    # Copies of one deck run together from one folder must print the same
    # value, at the ten digits of numdgt. The writer stalls between emptying a
    # file and filling it, as it can on a loaded machine, so an ngspice that
    # starts meanwhile would read an empty .spiceinit.
    decks = []
    for index in range(2):
        deck = tmp_path / f"divider_{index}.sp"
        deck.write_text("* divider\nV1 a 0 1\nR1 a b 3k\nR2 b 0 7k\n"
                        ".control\nop\nprint v(b)\n.endc\n.end\n")
        decks.append(deck)

    write_text = Path.write_text

    def stalling(path, data, *args, **kwargs):
        with open(path, "w"):
            pass
        time.sleep(0.5)
        return write_text(path, data, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", stalling)
    blocks.run_decks(decks, jobs=len(decks))
    printed = [re.search(r"v\(b\) = (\S+)", deck.with_suffix(".log").read_text()).group(1) for deck in decks]
    assert printed == [f"{0.7:.10e}"] * len(decks)


def test_run_decks_fails_without_the_settings(tmp_path, monkeypatch):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(blocks, "SPICEINIT", ["set num_threads=1"])
    with pytest.raises(RuntimeError, match="settings"):
        blocks.run_decks([deck])
