import numpy as np
import pytest

from model.prbs import PERIOD, prbs7


def runs(bits):
    """Run lengths of a periodic sequence, counted around the wrap."""
    bits = list(bits)
    start = next(i for i in range(len(bits)) if bits[i] != bits[i - 1])
    bits = bits[start:] + bits[:start]
    lengths = {0: [], 1: []}
    length = 1
    for previous, bit in zip(bits, bits[1:] + bits[:1]):
        if bit == previous:
            length += 1
        else:
            lengths[previous].append(length)
            length = 1
    return lengths


def test_first_bits_from_default_seed():
    expected = "0000001000001100001010001111"
    assert "".join(map(str, prbs7(len(expected)))) == expected


def test_recurrence_of_polynomial():
    bits = prbs7(300, seed=0x15).astype(int)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_period_is_127():
    bits = prbs7(3 * PERIOD)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    for shift in range(1, PERIOD):
        assert not np.array_equal(bits[:PERIOD], bits[shift:shift + PERIOD])
    assert np.count_nonzero(bits[:PERIOD]) == 64


def test_run_lengths():
    lengths = runs(prbs7(PERIOD))
    assert sorted(lengths[1]) == [1] * 16 + [2] * 8 + [3] * 4 + [4] * 2 + [5] + [7]
    assert sorted(lengths[0]) == [1] * 16 + [2] * 8 + [3] * 4 + [4] * 2 + [5] + [6]


def test_every_seed_walks_the_same_cycle():
    reference = "".join(map(str, prbs7(2 * PERIOD)))
    for seed in (1, 0x40, 0x55, 0x7F):
        window = "".join(map(str, prbs7(20, seed=seed)))
        assert window in reference


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_zero_count():
    assert prbs7(0).size == 0
    with pytest.raises(ValueError):
        prbs7(-1)
