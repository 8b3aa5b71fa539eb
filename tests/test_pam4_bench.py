import sys
from pathlib import Path

import pytest

from model import optical, prbs

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402


def words_of(bits):
    return [sum(bit << i for i, bit in enumerate(bits[n:n + 10])) for n in range(0, len(bits), 10)]


def test_symbol_bits_undo_the_gray_coding():
    # A = 1, 1, 0, 0 and B = 1, 0, 1, 0 are levels 3, 2, 1, 0, which carry
    # (MSB, LSB) = 10, 11, 01, 00
    stream_a = [1, 1, 0, 0] + [0] * 6
    stream_b = [1, 0, 1, 0] + [0] * 6
    bits = lane.symbol_bits(words_of(stream_a), words_of(stream_b))
    assert bits[:8] == [1, 0, 1, 1, 0, 1, 0, 0]
    assert len(bits) == 20


def test_symbol_bits_give_back_prbs_sent_as_two_streams():
    sent = [int(bit) for bit in prbs.prbs7(80)]
    msb, lsb = sent[0::2], sent[1::2]
    stream_b = [m ^ l for m, l in zip(msb, lsb)]
    assert lane.symbol_bits(words_of(msb), words_of(stream_b)) == sent
    levels = optical.gray_levels(msb, lsb)
    assert list(levels[:4]) == [2 * a + b for a, b in zip(msb[:4], stream_b[:4])]


def test_symbol_bits_need_as_many_words_of_b_as_of_a():
    with pytest.raises(ValueError):
        lane.symbol_bits([1, 2, 3], [1, 2])
