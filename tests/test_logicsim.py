from pathlib import Path

import pytest

from model import bangbang, piphase, prbs
from sim import logicsim

CASES = Path(__file__).resolve().parent / "cases"
IDEAL_RISE = [25.0 * code + 12.5 for code in range(32)]


def segment(edge, **extra):
    """A segment whose flop turns to 1 at `edge` on an ideal 25 ps/code curve."""
    return bangbang.make_segment(IDEAL_RISE, 25.0 * edge, **extra)


def sent_bits(words):
    return [(word >> i) & 1 for word in words for i in range(10)]


def test_checker_counts_each_injected_error_once(tmp_path):
    bits = list(prbs.prbs7(400))
    assert logicsim.check_bits(bits, tmp_path / "clean")["errors"] == 0

    bits[150] ^= 1
    one = logicsim.check_bits(bits, tmp_path / "one")
    assert one["errors"] == 1 and one["words"] == 20 and one["dropped_bits"] == 0

    bits[333] ^= 1
    assert logicsim.check_bits(bits + [1, 0, 1], tmp_path / "two") == {
        "errors": 2, "words": 20, "bits_checked": 400, "dropped_bits": 3,
        "note": "the last 3 bits do not fill a word and were not checked"}


def test_training_finds_the_edges_and_targets(tmp_path):
    result = logicsim.train([segment(5), segment(12), segment(27)], tmp_path)
    assert result["done"] and not result["timeout"] and result["fail"] == [False] * 3
    assert result["edges"] == [5, 12, 27]
    assert result["codes"] == [(5 + 28 - 4) % 32, (12 + 28) % 32, (27 + 28 + 4) % 32]
    assert result["majorities"][0] == [0] * 5 + [1] * 16 + [0] * 11
    # three sweeps of 32 x (4 + 16) cycles of 8 ns, a search cycle each
    assert 15.384 < result["train_us"] - result["start_us"] < 15.45
    # segment 2 starts at code 0, steps to 31 every 20 cycles and takes its target
    times = [entry[0] for entry in result["trace"] if entry[1] == 2]
    codes = [entry[2] for entry in result["trace"] if entry[1] == 2]
    assert codes == list(range(32)) + [8]
    assert [round(b - a, 4) for a, b in zip(times[1:31], times[2:32])] == [0.16] * 30


def test_stuck_segment_fails_and_keeps_its_code(tmp_path):
    segments = [segment(5), segment(12, stuck=1), segment(20)]
    result = logicsim.train(segments, tmp_path, codes_before=[3, 9, 17])
    assert result["done"] and not result["timeout"]
    assert result["fail"] == [False, True, False]
    assert result["codes"] == [29, 9, (20 + 28 + 4) % 32]
    assert result["edges"] == [5, None, 20]


def test_lane_record_sends_prbs7_in_order(tmp_path):
    record = logicsim.lane_record([segment(5), segment(12), segment(27)], tmp_path, words=40)
    assert record["bang_low"]["codes"] == [2, 9, 24]
    assert record["bang_high"]["codes"] == [8, 15, 30]

    main, post = record["main"], record["post"]
    assert sent_bits(main["words"]) == list(prbs.prbs7(400))
    assert main["words_b"] == [0] * 40 and post["words_b"] == [0] * 40
    first = post["first_word"]
    assert first >= 40
    assert sent_bits(post["words"]) == list(prbs.prbs7(10 * (first + 40)))[10 * first:]

    for name, codes, count in (("bang_low", [2, 9, 24], 0), ("main", [29, 8, 27], 0),
                               ("post", [29, 8, 27], 6)):
        pins = record[name]["pins"]
        for k, code in enumerate(codes, start=1):
            levels = {pin: pins[f"{pin}_{k}"] for pin in piphase.CONTROL_PINS}
            assert bangbang.read_code(levels) == code
            assert [pins[f"post{i}_{k}"] for i in range(6)] == [1] * count + [0] * (6 - count)
            assert pins[f"en_{k}"] == 1


def test_wake_latency(tmp_path):
    result = logicsim.wake([segment(5), segment(12), segment(27)], tmp_path)
    assert result["latency_ns"] == [8.0, 8.0, 8.0]
    assert result["sleep_ns"] == [8.0, 8.0, 8.0]
    assert result["codes_held"] and result["codes"] == [29, 8, 27]


def test_reset_leaves_no_unknown_output(tmp_path):
    result = logicsim.reset_unknown(tmp_path)
    assert result == {"unknown": 0, "bits": 92, "unknown_bits": []}


def test_reset_probe_sees_an_undriven_output(tmp_path):
    sources = logicsim.rtl_sources() + [CASES / "tx_logic_undriven.sv"]
    result = logicsim.reset_unknown(tmp_path, toplevel="tx_logic_undriven", sources=sources)
    assert result["unknown"] == 3 and result["unknown_bits"] == ["d[9]", "en_3", "pam4"]


def test_binary_decoder_is_refused_by_the_model(tmp_path):
    sources = [path for path in logicsim.rtl_sources() if path.name != "pi_decode.sv"]
    sources.append(CASES / "pi_decode_binary.sv")
    with pytest.raises(logicsim.SimulationError, match="not one-hot and thermometer"):
        logicsim.train([segment(5), segment(12), segment(27)], tmp_path, sources=sources)


def test_wrong_segment_count_raises(tmp_path):
    with pytest.raises(ValueError):
        logicsim.train([segment(5), segment(12)], tmp_path)


@pytest.mark.parametrize("field", [{"votes": 64}, {"centre": 32}, {"spacing": -1}])
def test_training_field_too_wide_raises(tmp_path, field):
    with pytest.raises(ValueError):
        logicsim.train([segment(5), segment(12), segment(27)], tmp_path, **field)


# PAM4 mode

BITS_OF_LEVEL = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}


def pam4_bits(levels):
    return [bit for level in levels for bit in BITS_OF_LEVEL[level]]


def pam4_levels(bits):
    level_of = {bits: level for level, bits in BITS_OF_LEVEL.items()}
    return [level_of[(int(bits[i]), int(bits[i + 1]))] for i in range(0, len(bits), 2)]


def test_pam4_record_sends_gray_coded_prbs7(tmp_path):
    record = logicsim.pam4_record([segment(5), segment(12), segment(27)], tmp_path, words=40)
    assert record["train"]["codes"] == [29, 8, 27]
    pam4 = record["pam4"]
    assert pam4["codes"] == [29, 8, 27] and pam4["post"] == [0, 0, 0] and pam4["first_word"] == 0
    assert len(pam4["words"]) == len(pam4["words_b"]) == 40

    # light 2 A + B, sliced back to (MSB, LSB)
    light = [2 * a + b for a, b in zip(sent_bits(pam4["words"]), sent_bits(pam4["words_b"]))]
    assert pam4_bits(light) == list(prbs.prbs7(800))
    assert set(light) == {0, 1, 2, 3}

    pins = pam4["pins"]
    assert pins["pam4"] == 1
    for k, code in enumerate([29, 8, 27], start=1):
        levels = {pin: pins[f"{pin}_{k}"] for pin in piphase.CONTROL_PINS}
        assert bangbang.read_code(levels) == code
        assert [pins[f"post{i}_{k}"] for i in range(6)] == [0] * 6
        assert pins[f"en_{k}"] == 1


def test_pam4_checker_counts_gray_coded_symbol_errors(tmp_path):
    bits = list(prbs.prbs7(800))
    clean = logicsim.check_bits_pam4(bits, tmp_path / "clean")
    assert clean == {"errors": 0, "words": 20, "bits_checked": 800, "dropped_bits": 0}

    # symbol 130 sits in the upper half of word 6, symbol 205 in the lower half of word 10
    levels = pam4_levels(bits)
    moved = list(levels)
    moved[130] = levels[130] + 1 if levels[130] < 3 else 2
    assert logicsim.check_bits_pam4(pam4_bits(moved), tmp_path / "adjacent")["errors"] == 1
    moved[205] = levels[205] + 2 if levels[205] < 2 else levels[205] - 2
    two = logicsim.check_bits_pam4(pam4_bits(moved) + [1, 0, 1], tmp_path / "two_levels")
    assert two == {"errors": 3, "words": 20, "bits_checked": 800, "dropped_bits": 3,
                   "note": "the last 3 bits do not fill a word and were not checked"}


def test_nrz_checker_is_unchanged_by_the_wider_port(tmp_path):
    # 40 bits of PRBS7 checked as two NRZ words, with an error in bit 30
    bits = list(prbs.prbs7(40))
    bits[30] ^= 1
    result = logicsim.check_bits(bits, tmp_path)
    assert result["errors"] == 1 and result["bits_checked"] == 40


@pytest.mark.parametrize("garbled", [2, -1, 0.5, "1", None])
def test_pam4_checker_refuses_a_garbled_bit(tmp_path, garbled):
    bits = list(prbs.prbs7(80))
    bits[17] = garbled
    with pytest.raises(ValueError, match="bit 17"):
        logicsim.check_bits_pam4(bits, tmp_path)


@pytest.mark.parametrize("count", [0, 39])
def test_pam4_checker_refuses_less_than_a_word(tmp_path, count):
    with pytest.raises(ValueError, match="do not fill"):
        logicsim.check_bits_pam4(list(prbs.prbs7(count)), tmp_path)


@pytest.mark.parametrize("words", [0, -3, logicsim.RECORD_WORDS_MAX + 1])
def test_pam4_record_refuses_a_word_count_out_of_range(tmp_path, words):
    with pytest.raises(ValueError, match="words"):
        logicsim.pam4_record([segment(5), segment(12), segment(27)], tmp_path, words=words)


def test_pam4_record_refuses_two_segments(tmp_path):
    with pytest.raises(ValueError, match="3 segments"):
        logicsim.pam4_record([segment(5), segment(12)], tmp_path)


def test_pam4_record_refuses_votes_too_wide(tmp_path):
    with pytest.raises(ValueError, match="votes"):
        logicsim.pam4_record([segment(5), segment(12), segment(27)], tmp_path, votes=64)
