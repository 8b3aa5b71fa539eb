"""Self-checking bench of tx_logic in Icarus, with its loops closed on the bang-bang model."""

import json
import math
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
import numpy as np  # noqa: E402
from cocotb.triggers import FallingEdge, RisingEdge  # noqa: E402

from model import bangbang, piphase, prbs  # noqa: E402
from sim import blocks, logicsim  # noqa: E402

CODES = piphase.CODES
PERIOD_PS = piphase.PERIOD_PS
STEP_PS = piphase.STEP_PS
POST_MAX = logicsim.POST_MAX
LOGIC_US = logicsim.LOGIC_PERIOD_NS / 1000
SETTLE_CYCLES = 4
WATCHDOG_US = 40.0

# a majority the model gives with less doubt than this is taken as decided
DOUBT = 1e-6
MISSES_SHOWN = 12


# segments for the model

def curve_segment(edge, base_ps, offset_ps, jitter_ps=2.0, stuck=None, inl_ps=4.0, margin_ps=12.5):
    """A flop whose CKPI passes CKI plus offset margin_ps after code `edge`.

    The interpolator curve is 25 ps a code from base_ps with a sinusoidal
    error of inl_ps over each quadrant.
    """
    rise = [(base_ps + STEP_PS * c + inl_ps * math.sin(2 * math.pi * c / 8)) % PERIOD_PS
            for c in range(CODES)]
    ci_ps = (rise[edge] - offset_ps - margin_ps) % PERIOD_PS
    return bangbang.make_segment(rise, ci_ps, offset_ps, jitter_ps, stuck)


def block_segment(edge, ones, ci_ps=300.0):
    """A flop that reads 1 for exactly `ones` codes from `edge` on."""
    rise = [(ci_ps + (200.0 if (c - edge) % CODES < ones else 600.0)) % PERIOD_PS
            for c in range(CODES)]
    return bangbang.make_segment(rise, ci_ps)


def dither_segment(edge, base_ps, jitter_ps):
    """A flop whose CKPI meets CKI exactly at code `edge`, so it reads 1 half the time."""
    return curve_segment(edge, base_ps, 0.0, jitter_ps=jitter_ps, inl_ps=0.0, margin_ps=0.0)


def model_votes(segment, votes):
    """Majority per code as the model decides it, None where it is in doubt."""
    decided = []
    for code in range(CODES):
        p = bangbang.majority_probability(segment, code, votes)
        decided.append(1 if p > 1 - DOUBT else 0 if p < DOUBT else None)
    return decided


# training cases

def judge(result, segments, expected_fail, votes=16, centre=28, spacing=4, codes_before=None,
          finished=True):
    """Misses of one training run against the model and the target formula."""
    misses = []
    if finished and (not result["done"] or result["timeout"] or result["busy"]):
        misses.append(f"training ended with done {result['done']}, timeout {result['timeout']}, "
                      f"busy {result['busy']}")
    if result["fail"] != expected_fail:
        misses.append(f"fail flags {result['fail']}, expected {expected_fail}")

    for index, segment in enumerate(segments):
        k = index + 1
        majorities = result["majorities"][index]
        if majorities is None:
            continue
        model = model_votes(segment, votes)
        wrong = [c for c in range(CODES) if model[c] is not None and majorities[c] != model[c]]
        if wrong:
            misses.append(f"segment {k} majorities differ from the model at codes {wrong}")

        if expected_fail[index]:
            kept = codes_before[index] if codes_before else 0
            if result["codes"][index] != kept:
                misses.append(f"failed segment {k} has code {result['codes'][index]}, not its own {kept}")
            continue

        # the edge is any code where the model allows a rising pair
        allowed = [c for c in range(CODES) if model[c - 1] != 1 and model[c] != 0]
        edge = result["edges"][index]
        if edge not in allowed:
            misses.append(f"segment {k} edge {edge}, the model allows {allowed}")
            continue
        target = (edge + centre + spacing * (k - 2)) % CODES
        if result["codes"][index] != target:
            misses.append(f"segment {k} code {result['codes'][index]}, expected {target} from edge {edge}")
    return misses


def sweep_us(votes):
    return 3 * (CODES * (SETTLE_CYCLES + votes) + 1) * LOGIC_US


def case_normal(folder):
    segments = [curve_segment(5, 40.0, -35.0), curve_segment(12, 230.0, 20.0),
                curve_segment(27, 610.0, 0.0)]
    result = logicsim.train(segments, folder)
    misses = judge(result, segments, [False] * 3)
    if result["edges"] != [5, 12, 27]:
        misses.append(f"edges {result['edges']}, the segments were built for 5, 12, 27")
    if result["train_us"] is None:
        misses.append("no training time")
    else:
        elapsed = result["train_us"] - result["start_us"]
        if not sweep_us(16) <= elapsed <= sweep_us(16) + 4 * LOGIC_US:
            misses.append(f"training took {elapsed:.3f} us from the start write, "
                          f"expected {sweep_us(16):.3f} us and a few cycles")
    return misses


def case_fields(folder):
    segments = [curve_segment(9, 700.0, 10.0), curve_segment(17, 100.0, -20.0),
                curve_segment(2, 350.0, 5.0)]
    result = logicsim.train(segments, folder, votes=9, centre=20, spacing=6)
    misses = judge(result, segments, [False] * 3, votes=9, centre=20, spacing=6)
    if result["codes"] != [23, 5, 28]:
        misses.append(f"codes {result['codes']}, expected 23, 5, 28")
    return misses


def case_wrap(folder):
    segments = [curve_segment(0, 500.0, 0.0), curve_segment(20, 75.0, -10.0),
                curve_segment(31, 260.0, 30.0)]
    result = logicsim.train(segments, folder)
    misses = judge(result, segments, [False] * 3)
    if result["edges"] != [0, 20, 31] or result["codes"] != [24, 16, 31]:
        misses.append(f"edges {result['edges']} and codes {result['codes']}, "
                      f"expected 0, 20, 31 and 24, 16, 31")
    return misses


def case_dither(folder):
    misses = []
    for seed in (1, 2):
        segments = [dither_segment(0, 120.0, 15.0), dither_segment(13, 420.0, 15.0),
                    dither_segment(22, 10.0, 15.0)]
        result = logicsim.train(segments, Path(folder) / f"seed{seed}", seed=seed)
        misses += [f"seed {seed}: {miss}" for miss in judge(result, segments, [False] * 3)]
        for index, segment in enumerate(segments):
            if sum(value is None for value in model_votes(segment, 16)) < 2:
                misses.append(f"seed {seed}: segment {index + 1} does not dither in the model")
    return misses


def case_spurious(folder):
    segments = [curve_segment(4, 200.0, 0.0), curve_segment(10, 640.0, -25.0),
                curve_segment(25, 330.0, 15.0)]
    # code 27, one past the falling pair, reads 1 again
    rise = list(segments[1]["rise_ps"])
    rise[27] = (rise[27] - PERIOD_PS / 2) % PERIOD_PS
    segments[1] = bangbang.make_segment(rise, segments[1]["ci_ps"], segments[1]["offset_ps"],
                                        segments[1]["jitter_ps"])
    codes_before = [7, 19, 11]
    result = logicsim.train(segments, folder, codes_before=codes_before)
    return judge(result, segments, [False, True, False], codes_before=codes_before)


def case_distance(folder):
    misses = []
    for name, ones, expected_fail in (("a", (12, 20, 11), [False, False, True]),
                                      ("b", (21, 16, 13), [True, False, False])):
        segments = [block_segment(edge, count) for edge, count in zip((3, 14, 29), ones)]
        codes_before = [1, 2, 3]
        result = logicsim.train(segments, Path(folder) / name, codes_before=codes_before)
        misses += [f"pairs {ones}: {miss}"
                   for miss in judge(result, segments, expected_fail, codes_before=codes_before)]
    return misses


def case_stuck(folder):
    misses = []
    for name, stuck_index, level in (("one", 1, 1), ("zero", 2, 0)):
        segments = [curve_segment(6, 150.0, 0.0), curve_segment(14, 520.0, 0.0),
                    curve_segment(23, 90.0, 0.0)]
        segments[stuck_index] = {**segments[stuck_index], "stuck": level}
        expected_fail = [index == stuck_index for index in range(3)]
        codes_before = [21, 22, 23]
        result = logicsim.train(segments, Path(folder) / name, codes_before=codes_before)
        misses += [f"stuck at {level}: {miss}"
                   for miss in judge(result, segments, expected_fail, codes_before=codes_before)]
    return misses


def case_watchdog(folder):
    segments = [curve_segment(5, 40.0, 0.0), curve_segment(12, 230.0, 0.0),
                curve_segment(27, 610.0, 0.0)]
    codes_before = [7, 19, 11]
    result = logicsim.train(segments, folder, votes=63, codes_before=codes_before)
    misses = []
    if not result["timeout"] or result["done"] or result["busy"] or result["train_us"] is not None:
        misses.append(f"timeout {result['timeout']}, done {result['done']}, busy {result['busy']}, "
                      f"train_us {result['train_us']}")
    elapsed = result["end_us"] - result["start_us"] if result["end_us"] is not None else None
    if elapsed is None or not WATCHDOG_US <= elapsed <= WATCHDOG_US + 3 * LOGIC_US:
        misses.append(f"training stopped {elapsed} us after the start write, expected {WATCHDOG_US}")
    # two sweeps of 67 cycles a code fit in 40 us, the third is cut short
    misses += judge(result, segments, [False] * 3, votes=63,
                    codes_before=codes_before, finished=False)
    if result["codes"][2] != codes_before[2] or result["edges"][2] is not None:
        misses.append(f"segment 3 has code {result['codes'][2]} and edge {result['edges'][2]}, "
                      f"expected its own code {codes_before[2]} and no edge")
    return misses


TRAINING_CASES = [
    ("training with edges at 5, 12 and 27", "normal", case_normal),
    ("training with centre 20, spacing 6 and 9 votes", "fields", case_fields),
    ("edges and targets across 31 to 0", "wrap", case_wrap),
    ("flops that dither at codes 0, 13 and 22", "dither", case_dither),
    ("spurious pair past the falling edge", "spurious", case_spurious),
    ("falling pair 11, 12, 13, 16, 20 and 21 codes after the edge", "distance", case_distance),
    ("stuck flop", "stuck", case_stuck),
    ("watchdog at 63 votes", "watchdog", case_watchdog),
]


# direct cases, run inside one simulation

def thermometer(count, width):
    return [1] * count + [0] * (width - count)


def pin_text(levels):
    """Interpolator pins as bit strings, bit 0 first."""
    piq = "".join(str(levels[f"piq{i}"]) for i in range(4))
    pit = "".join(str(levels[f"pit{i}"]) for i in range(7))
    return f"piq {piq} pit {pit}"


async def pins_after_write(harness):
    """Pin levels of every segment once a register write has reached the pin flops."""
    await harness.cycles(1)
    await FallingEdge(harness.dut.clk_logic)
    return [harness.levels(k) for k in range(1, 4)]


async def case_registers(harness):
    dut = harness.dut
    misses = []
    reset_values = {8: 28 | 4 << 5 | 16 << 9}
    for address in range(16):
        value = await harness.read(address)
        if value != reset_values.get(address, 0):
            misses.append(f"address {address} reads {value:#06x} after reset, "
                          f"expected {reset_values.get(address, 0):#06x}")

    writes = [("CODE1", 0x1F3, 0x13), ("CODE2", 0xFFFF, 31), ("CODE3", 5, 5),
              ("POST1", 3, 3), ("POST2", 7, 6), ("POST3", 0x8000, 6),
              ("TRAIN", 0xFFFF, 0x7FFF), ("CTRL", logicsim.IDLE | logicsim.CHK_CLEAR, 4),
              ("STATUS", 0xFFFF, 0), ("BB", 0xFFFF, 0), ("ERRORS", 0xFFFF, 0)]
    for name, value, expected in writes:
        await harness.write(name, value)
        got = await harness.read(name)
        if got != expected:
            misses.append(f"{name} written {value:#06x} reads {got:#06x}, expected {expected:#06x}")
    for address in range(11, 16):
        await harness.write(address, 0xFFFF)

    final = {logicsim.ADDRESS[name]: expected for name, _, expected in writes}
    for address in range(16):
        got = await harness.read(address)
        if got != final.get(address, 0):
            misses.append(f"address {address} reads {got:#06x} after every write, "
                          f"expected {final.get(address, 0):#06x}")

    # BB follows bb through two flops
    for level in (0b101, 0b010):
        await FallingEdge(dut.clk_logic)
        before = await harness.read("BB")
        dut.bb.value = level
        first = await harness.read("BB")
        second = await harness.read("BB")
        if first != before or second != level:
            misses.append(f"BB after bb {level:03b} reads {first:03b} after one edge and "
                          f"{second:03b} after two, expected {before:03b} then {level:03b}")
    return misses


async def case_pins(harness):
    misses = []
    codes = [0, 0, 0]
    for k in range(1, 4):
        for code in range(CODES):
            await harness.write(f"CODE{k}", code)
            codes[k - 1] = code
            levels = await pins_after_write(harness)
            for j in range(1, 4):
                expected = piphase.code_levels(codes[j - 1])
                got = {pin: levels[j - 1][pin] for pin in piphase.CONTROL_PINS}
                if got != expected:
                    misses.append(f"CODE{k} {code}: segment {j} pins {pin_text(got)}, "
                                  f"expected {pin_text(expected)}")
                elif bangbang.read_code(got) != codes[j - 1]:
                    misses.append(f"CODE{k} {code}: segment {j} pins read back as another code")

    posts = [0, 0, 0]
    for k in range(1, 4):
        for value in range(8):
            await harness.write(f"POST{k}", value)
            posts[k - 1] = min(value, POST_MAX)
            levels = await pins_after_write(harness)
            for j in range(1, 4):
                got = [levels[j - 1][f"post{i}"] for i in range(POST_MAX)]
                if got != thermometer(posts[j - 1], POST_MAX):
                    misses.append(f"POST{k} {value}: segment {j} post pins {got}, "
                                  f"expected {thermometer(posts[j - 1], POST_MAX)}")
            readback = await harness.read(f"POST{k}")
            if readback != posts[k - 1]:
                misses.append(f"POST{k} written {value} reads {readback}, expected {posts[k - 1]}")

    for ctrl, level in ((logicsim.IDLE, 0), (0, 1)):
        await harness.write("CTRL", ctrl)
        levels = await pins_after_write(harness)
        got = [levels[j]["en"] for j in range(3)]
        if got != [level] * 3:
            misses.append(f"CTRL {ctrl}: en pins {got}, expected {[level] * 3}")
    return misses


async def case_gearbox(harness):
    rng = np.random.default_rng(5)
    words = [int(word) for word in rng.integers(0, 1 << 20, 24)]
    sample_ns = await send_words(harness, words)

    misses = []
    sent = dict(zip(harness.word_times, harness.words))
    period = logicsim.WORD_PERIOD_NS
    for index, (word, taken) in enumerate(zip(words, sample_ns)):
        low, high = sent.get(taken + period), sent.get(taken + 2 * period)
        if (low, high) != (word & 0x3FF, word >> 10):
            misses.append(f"word {index} {word:05x} left as {low} then {high}, "
                          f"expected {word & 0x3FF} then {word >> 10}")

    # the serial order, d[0] first, against bit 0 of each word first
    start = harness.word_times.index(sample_ns[0] + period)
    serial = [(d >> i) & 1 for d in harness.words[start:start + 2 * len(words)] for i in range(10)]
    expected = [(word >> i) & 1 for word in words for i in range(20)]
    if serial != expected:
        first = next(i for i, (a, b) in enumerate(zip(serial, expected)) if a != b) \
            if len(serial) == len(expected) else min(len(serial), len(expected))
        misses.append(f"serial bits differ from the words from bit {first} on")
    return misses


async def feed_checker(harness, words, valid=True):
    dut = harness.dut
    for word in words:
        await FallingEdge(dut.clk_logic)
        dut.chk_word.value = word
        dut.chk_valid.value = int(valid)
    await FallingEdge(dut.clk_logic)
    dut.chk_valid.value = 0
    await harness.cycles(2)
    return await harness.read("ERRORS")


def pack(bits):
    return [sum(bit << i for i, bit in enumerate(bits[n:n + 20])) for n in range(0, len(bits), 20)]


async def case_prbs(harness):
    dut = harness.dut
    misses = []
    words = 64
    harness.record_words()
    await harness.write("CTRL", logicsim.PRBS_EN)
    await RisingEdge(dut.clk_logic)
    harness.record_from_ns = logicsim.now_ns()
    await harness.wait_words(2 * words)
    sent = [(d >> i) & 1 for d in harness.words[:2 * words] for i in range(10)]
    model = [int(bit) for bit in prbs.prbs7(20 * words)]
    if sent != model:
        first = next(i for i, (a, b) in enumerate(zip(sent, model)) if a != b)
        misses.append(f"generator differs from the PRBS7 model from bit {first} on")

    injections = [("no error", [], 0), ("one error", [333], 1), ("two errors", [333, 901], 2),
                  ("three in one word", [400, 405, 419], 3), ("one in the first word", [10], 1)]
    for name, flips, expected in injections:
        bits = list(sent)
        for index in flips:
            bits[index] ^= 1
        await harness.write("CTRL", logicsim.PRBS_EN | logicsim.CHK_CLEAR)
        cleared = await harness.read("ERRORS")
        errors = await feed_checker(harness, pack(bits))
        if cleared != 0 or errors != expected:
            misses.append(f"{name}: ERRORS {errors} (after clear {cleared}), expected {expected}")

    # words without chk_valid are not checked
    errors = await feed_checker(harness, [0xFFFFF] * 4, valid=False)
    if errors != 1:
        misses.append(f"words without chk_valid changed ERRORS to {errors}")

    # one clean word to lock, then 20 errors a word saturate after 3277 words
    await harness.write("CTRL", logicsim.PRBS_EN | logicsim.CHK_CLEAR)
    long_words = pack([int(bit) for bit in prbs.prbs7(20 * 3400)])
    stream = long_words[:1] + [word ^ 0xFFFFF for word in long_words[1:]]
    errors = await feed_checker(harness, stream)
    if errors != 0xFFFF:
        misses.append(f"ERRORS reads {errors:#06x} after 67980 errors, expected 0xffff")
    return misses


# PAM4 mode

# Light in segment swings for the data bits (MSB, LSB) of a symbol, with
# segments 1 and 2 on serialiser A and segment 3 on B.
LEVEL_OF_BITS = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
BITS_OF_LEVEL = {level: bits for bits, level in LEVEL_OF_BITS.items()}
PAM4_MODE = logicsim.PRBS_EN | logicsim.PAM4


def pack_symbols(symbols):
    """tx_word for 20 symbols of (MSB, LSB), symbol 0 first."""
    return sum(msb << 2 * i | lsb << 2 * i + 1 for i, (msb, lsb) in enumerate(symbols))


def light_levels(words, words_b):
    """2 A + B for each symbol, from words of serialisers A and B, d[0] first."""
    return [2 * (a >> i & 1) + (b >> i & 1) for a, b in zip(words, words_b) for i in range(10)]


def sliced_bits(levels):
    bits = []
    for level in levels:
        bits.extend(BITS_OF_LEVEL[level])
    return bits


def pack40(bits):
    return [sum(bit << i for i, bit in enumerate(bits[n:n + 40])) for n in range(0, len(bits), 40)]


def first_difference(got, expected):
    pairs = list(zip(got, expected))
    return next((i for i, (a, b) in enumerate(pairs) if a != b), len(pairs))


async def mode_pin_after_write(harness):
    await harness.cycles(1)
    await FallingEdge(harness.dut.clk_logic)
    return str(harness.dut.pam4.value)


async def send_words(harness, words):
    """Drive tx_word with each word for one logic cycle and return the edges that take them."""
    dut = harness.dut
    harness.record_words()
    await FallingEdge(dut.clk_logic)
    harness.record_from_ns = logicsim.now_ns()
    taken = []
    for word in words:
        await FallingEdge(dut.clk_logic)
        dut.tx_word.value = word
        await RisingEdge(dut.clk_logic)
        taken.append(logicsim.now_ns())
    await harness.cycles(4)
    return taken


def halves_after(harness, taken_ns):
    """The two gearbox words of A and of B that follow a word taken at taken_ns."""
    period = logicsim.WORD_PERIOD_NS
    sent = dict(zip(harness.word_times, zip(harness.words, harness.words_b)))
    low, high = sent.get(taken_ns + period), sent.get(taken_ns + 2 * period)
    if low is None or high is None:
        return None
    return [low[0], high[0]], [low[1], high[1]]


async def case_pam4_gray(harness):
    misses = []
    await harness.write("CTRL", logicsim.PAM4 | logicsim.IDLE)
    ctrl = await harness.read("CTRL")
    if ctrl != logicsim.PAM4 | logicsim.IDLE:
        misses.append(f"CTRL written {logicsim.PAM4 | logicsim.IDLE:#06x} reads {ctrl:#06x}")
    await harness.write("CTRL", logicsim.PAM4)
    pin = await mode_pin_after_write(harness)
    if pin != "1":
        misses.append(f"pam4 pin reads {pin} in PAM4 mode")

    rng = np.random.default_rng(7)
    patterns = [[bits] * 20 for bits in LEVEL_OF_BITS]
    patterns.append([list(LEVEL_OF_BITS)[i % 4] for i in range(20)])
    patterns += [[(int(msb), int(lsb)) for msb, lsb in rng.integers(0, 2, (20, 2))] for _ in range(8)]
    taken = await send_words(harness, [pack_symbols(symbols) for symbols in patterns])

    seen = set()
    for index, (symbols, taken_ns) in enumerate(zip(patterns, taken)):
        halves = halves_after(harness, taken_ns)
        if halves is None:
            misses.append(f"PAM4 word {index} was not found at the gearboxes")
            continue
        levels = light_levels(*halves)
        expected = [LEVEL_OF_BITS[bits] for bits in symbols]
        seen.update(levels)
        if levels != expected:
            i = first_difference(levels, expected)
            misses.append(f"PAM4 word {index}: symbol {i} (MSB, LSB) = {symbols[i]} gives light "
                          f"{levels[i]}, expected {expected[i]}")
    if seen != {0, 1, 2, 3}:
        misses.append(f"the light took the levels {sorted(seen)} only")

    # NRZ again, with the upper half of tx_word ignored and B parked at zero
    await harness.write("CTRL", 0)
    pin = await mode_pin_after_write(harness)
    if pin != "0":
        misses.append(f"pam4 pin reads {pin} in NRZ mode")
    words = [int(word) for word in rng.integers(0, 1 << 40, 8, dtype=np.int64)]
    taken = await send_words(harness, words)
    for index, (word, taken_ns) in enumerate(zip(words, taken)):
        halves = halves_after(harness, taken_ns)
        expected = ([word & 0x3FF, word >> 10 & 0x3FF], [0, 0])
        if halves != expected:
            misses.append(f"NRZ word {index} {word:010x} left A and B as {halves}, expected {expected}")
    return misses


async def record_prbs(harness, ctrl, logic_words):
    """Write CTRL and record both gearboxes over `logic_words` logic words, from the first one sent."""
    harness.record_words()
    await harness.write("CTRL", ctrl)
    await RisingEdge(harness.dut.clk_logic)
    harness.record_from_ns = logicsim.now_ns()
    await harness.wait_words(2 * logic_words)
    return harness.words[:2 * logic_words], harness.words_b[:2 * logic_words]


async def case_pam4_mode_change(harness):
    dut = harness.dut
    misses = []
    portion_cycles = 24

    # NRZ, then PAM4, then NRZ, with the generator running throughout
    harness.record_words()
    await harness.write("CTRL", logicsim.PRBS_EN)
    await RisingEdge(dut.clk_logic)
    harness.record_from_ns = logicsim.now_ns()
    await harness.cycles(portion_cycles)
    to_pam4 = await harness.write("CTRL", PAM4_MODE)
    pin_in_pam4 = await mode_pin_after_write(harness)
    await harness.cycles(portion_cycles)
    to_nrz = await harness.write("CTRL", logicsim.PRBS_EN)
    pin_in_nrz = await mode_pin_after_write(harness)
    await harness.cycles(portion_cycles)
    if (pin_in_pam4, pin_in_nrz) != ("1", "0"):
        misses.append(f"pam4 pin read {pin_in_pam4} after the PAM4 write and {pin_in_nrz} after NRZ")

    # A logic word loaded at edge E leaves at E + 4 ns and E + 8 ns, in the mode
    # set before E.
    period = logicsim.WORD_PERIOD_NS
    count = len(harness.words) // 2
    portions = [[], [], []]
    bits = []
    for j in range(count):
        times = harness.word_times[2 * j:2 * j + 2]
        if times[1] - times[0] != period:
            misses.append(f"gearbox words {2 * j} and {2 * j + 1} are not one word period apart")
            return misses
        loaded = times[0] - period
        portion = 0 if loaded <= to_pam4 else 1 if loaded <= to_nrz else 2
        words = harness.words[2 * j:2 * j + 2]
        words_b = harness.words_b[2 * j:2 * j + 2]
        if portion == 1:
            word_bits = sliced_bits(light_levels(words, words_b))
        else:
            word_bits = [(word >> i) & 1 for word in words for i in range(10)]
            if words_b != [0, 0]:
                misses.append(f"B sent {words_b} in NRZ mode at logic word {j}")
        portions[portion].append(word_bits)
        bits += word_bits
    if min(len(portion) for portion in portions) < portion_cycles - 4:
        misses.append(f"portions of {[len(portion) for portion in portions]} logic words")
        return misses
    model = [int(bit) for bit in prbs.prbs7(len(bits))]
    if bits != model:
        misses.append(f"the sent sequence differs from the PRBS7 model from bit "
                      f"{first_difference(bits, model)} on")

    def packed(words_bits):
        return [sum(bit << i for i, bit in enumerate(word)) for word in words_bits]

    # Feed each portion after its mode change, two words late so that only a
    # fresh lock can follow it, and end each with one flipped bit.
    nrz_first, pam4_words, nrz_last = (packed(portion) for portion in portions)
    steps = [("NRZ from a clear", logicsim.PRBS_EN | logicsim.CHK_CLEAR, nrz_first, None, 0),
             ("PAM4 after the change", PAM4_MODE, pam4_words[2:-1], None, 0),
             ("PAM4 with a flipped bit", None, pam4_words[-1:], 30, 1),
             ("NRZ after the change back", logicsim.PRBS_EN, nrz_last[2:-1], None, 1),
             ("NRZ with a flipped bit", None, nrz_last[-1:], 12, 2)]
    for name, ctrl, words, flip, expected in steps:
        if ctrl is not None:
            await harness.write("CTRL", ctrl)
        if flip is not None:
            words = [words[0] ^ 1 << flip]
        errors = await feed_checker(harness, words)
        if errors != expected:
            misses.append(f"{name}: ERRORS {errors}, expected {expected}")
    return misses


async def case_pam4_errors(harness):
    misses = []
    logic_words = 32
    words, words_b = await record_prbs(harness, PAM4_MODE, logic_words)
    levels = light_levels(words, words_b)
    bits = sliced_bits(levels)
    model = [int(bit) for bit in prbs.prbs7(40 * logic_words)]
    if bits != model:
        misses.append(f"PAM4 PRBS7 differs from the model from bit {first_difference(bits, model)} on")
        return misses

    # Every move lands past the checker's first word, which seeds it. The moves
    # take turns between the two halves of a 40-bit word, so both counts are
    # used.
    injections = [("no move", [], 0),
                  ("level 0 to 1", [(0, 1)], 1), ("level 1 to 2", [(1, 1)], 1),
                  ("level 2 to 3", [(2, 1)], 1), ("level 3 to 2", [(3, -1)], 1),
                  ("level 2 to 1", [(2, -1)], 1), ("level 1 to 0", [(1, -1)], 1),
                  ("level 0 to 2", [(0, 2)], 2), ("level 3 to 1", [(3, -2)], 2),
                  ("level 2 to 0", [(2, -2)], 2), ("level 1 to 3", [(1, 2)], 2),
                  ("two symbols of one word, two levels each", [(0, 2), (3, -2)], 4)]
    def symbols_for(moves, number):
        for word in range(2 + number, logic_words):
            used = []
            for turn, (start, _) in enumerate(moves):
                half = 20 * word + 10 * ((number + turn) % 2)
                used += [i for i in range(half, half + 10) if levels[i] == start and i not in used][:1]
            if len(used) == len(moves):
                return used
        raise ValueError(f"no word of the record holds the levels {moves}")

    for number, (name, moves, expected) in enumerate(injections):
        moved = list(levels)
        used = symbols_for(moves, number)
        for index, (start, step) in zip(used, moves):
            moved[index] = start + step
        await harness.write("CTRL", PAM4_MODE | logicsim.CHK_CLEAR)
        cleared = await harness.read("ERRORS")
        errors = await feed_checker(harness, pack40(sliced_bits(moved)))
        if cleared != 0 or errors != expected:
            misses.append(f"{name} at symbols {used}: ERRORS {errors} (after clear {cleared}), "
                          f"expected {expected}")
    return misses


DIRECT_CASES = [
    ("registers, reset values and BB", case_registers),
    ("every code and POST value against the pins", case_pins),
    ("gearbox order", case_gearbox),
    ("PRBS7 generator to checker with injected errors", case_prbs),
    ("PAM4 symbols to light levels through both gearboxes", case_pam4_gray),
    ("PRBS7 from NRZ to PAM4 and back, checker relocking", case_pam4_mode_change),
    ("PAM4 symbol errors counted as Gray-coded bit errors", case_pam4_errors),
]


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def direct_cases(dut):
    job = json.loads(Path(os.environ[logicsim.JOB_VARIABLE]).read_text())
    harness = logicsim.Harness(dut, job)
    await harness.start()
    outcomes = {}
    for name, case in DIRECT_CASES:
        try:
            await harness.reset()
            outcomes[name] = {"misses": await case(harness)}
        except Exception as error:
            outcomes[name] = {"error": f"{type(error).__name__}: {error}"}
    Path(job["result"]).write_text(json.dumps({"cases": outcomes}))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    outcomes = []
    undecided = 0

    for name, slug, case in TRAINING_CASES:
        try:
            outcomes.append((name, case(folder / slug)))
        except Exception as error:
            undecided += 1
            outcomes.append((name, [f"could not be decided: {type(error).__name__}: {error}"]))

    try:
        direct = logicsim.simulate(folder / "direct", {"kind": "direct"}, module="logic",
                                   python_path=[BENCHES])["cases"]
    except Exception as error:
        direct = {name: {"error": f"{type(error).__name__}: {error}"} for name, _ in DIRECT_CASES}
    for name, _ in DIRECT_CASES:
        outcome = direct.get(name, {"error": "no outcome"})
        if "error" in outcome:
            undecided += 1
            outcomes.append((name, [f"could not be decided: {outcome['error']}"]))
        else:
            outcomes.append((name, outcome["misses"]))

    try:
        reset = logicsim.reset_unknown(folder / "reset")
    except Exception as error:
        reset = None
        undecided += 1
        outcomes.append(("outputs after reset", [f"could not be decided: {type(error).__name__}: {error}"]))

    for name, misses in outcomes:
        print(f"case {name}: {'miss' if misses else 'pass'}")
        for miss in misses[:MISSES_SHOWN]:
            print(f"  miss: {miss}")
        if len(misses) > MISSES_SHOWN:
            print(f"  and {len(misses) - MISSES_SHOWN} more misses")
    if reset is not None and reset["unknown"]:
        print(f"unknown after reset: {', '.join(reset['unknown_bits'])}")
    print(f"cases = {len(outcomes)}")
    print(f"failures = {sum(1 for _, misses in outcomes if misses)}")
    if reset is not None:
        print(f"reset_unknown = {reset['unknown']}")
    print(f"cpu_s = {blocks.cpu_s():.4g}")
    return 1 if undecided else 0


if __name__ == "__main__":
    sys.exit(main())
