import re
import sys
from pathlib import Path

import pytest

from model import piphase, prbs

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402


def pins_for(codes):
    pins = {}
    for seg, code in enumerate(codes, start=1):
        pins.update({f"{name}_{seg}": level for name, level in piphase.code_levels(code).items()})
    return pins


def test_sent_bits_take_d0_first():
    assert lane.sent_bits([0b0000000001, 0b1000000000]) == [1] + [0] * 9 + [0] * 9 + [1]


def test_sent_bits_of_prbs_words():
    bits = [int(bit) for bit in prbs.prbs7(40)]
    words = [sum(bit << i for i, bit in enumerate(bits[n:n + 10])) for n in range(0, 40, 10)]
    assert lane.sent_bits(words) == bits


@pytest.mark.parametrize("codes", [[0, 4, 8], [31, 3, 7], [17, 21, 25]])
def test_codes_read_back_from_pins(codes):
    assert lane.recorded_codes(pins_for(codes)) == codes


@pytest.mark.parametrize("pin, level", [("piq2_1", 1), ("pit2_3", 1), ("piq1_2", 0)])
def test_garbled_pins_are_refused(pin, level):
    pins = pins_for([9, 13, 1])
    pins[pin] = level
    with pytest.raises(ValueError):
        lane.recorded_codes(pins)


def test_word_sources_change_each_bit_between_edges():
    words = [0b1, 0b10, 0b11]
    lines = lane.word_sources(words, first_edge=10e-9, vdd=1.8)
    bit0 = next(line for line in lines if line.startswith("Vdsrc0 "))
    numbers = [float(x) for x in re.findall(r"[-\d.e+]+", bit0.split("PWL(")[1])]
    times, levels = numbers[0::2], numbers[1::2]
    assert levels[0] == 1.8
    # bit 0 goes low for word 1, half a word period after the first edge
    assert times[levels.index(0.0)] == pytest.approx(10e-9 + 0.5 * lane.WORD_PERIOD + 100e-12)


def test_checker_agrees_with_the_sampler_on_a_flip(tmp_path):
    sent = [int(bit) for bit in prbs.prbs7(200)]
    bits = sent[20:180]
    bits[50] ^= 1
    decided = {"index": list(range(20, 180)), "bits": bits}
    assert lane.rtl_check_mismatches(decided, sent, tmp_path) == 0


def test_checker_needs_contiguous_bits(tmp_path):
    sent = [int(bit) for bit in prbs.prbs7(200)]
    decided = {"index": list(range(20, 60)) + list(range(61, 101)), "bits": sent[20:60] + sent[61:101]}
    with pytest.raises(ValueError):
        lane.rtl_check_mismatches(decided, sent, tmp_path)


def test_flip_in_the_checker_lock_bits_shows_as_a_mismatch(tmp_path):
    # the checker locks on a wrong state and then disagrees with the sampler
    sent = [int(bit) for bit in prbs.prbs7(200)]
    bits = sent[20:180]
    bits[2] ^= 1
    decided = {"index": list(range(20, 180)), "bits": bits}
    assert lane.rtl_check_mismatches(decided, sent, tmp_path) > 10
