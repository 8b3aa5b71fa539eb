"""Runs tx_logic in Icarus under cocotb, with the bang-bang flops taken from the model."""

import contextlib
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model import bangbang, piphase

ROOT = Path(__file__).resolve().parent.parent
RTL_FOLDER = ROOT / "rtl"
TOPLEVEL = "tx_logic"
JOB_VARIABLE = "LOGICSIM_JOB"

WORD_PERIOD_NS = 4
LOGIC_PERIOD_NS = 2 * WORD_PERIOD_NS
WORD_BITS = 20
PAM4_WORD_BITS = 40
SEGMENTS = 3
POST_MAX = 6

ADDRESS = {"CTRL": 0, "STATUS": 1, "CODE1": 2, "CODE2": 3, "CODE3": 4, "POST1": 5,
           "POST2": 6, "POST3": 7, "TRAIN": 8, "BB": 9, "ERRORS": 10}
TRAIN_START, PRBS_EN, IDLE, CHK_CLEAR, PAM4 = 1, 2, 4, 8, 16
STATUS_BUSY, STATUS_DONE, STATUS_TIMEOUT = 1, 2, 32
STATUS_FAIL_SHIFT = 2
TRAIN_DEFAULTS = {"centre": 28, "spacing": 4, "votes": 16}

SEGMENT_PORTS = [("piq", 4), ("pit", 7), ("post", 6), ("en", 1)]
OUTPUTS = [("clk_logic", 1), ("reg_rdata", 16), ("d", 10), ("d_b", 10), ("pam4", 1)] + [
    (f"{name}_{k}", width) for k in range(1, SEGMENTS + 1) for name, width in SEGMENT_PORTS]
INPUTS = ["reg_write", "reg_addr", "reg_wdata", "tx_word", "chk_word", "chk_valid", "bb"]

# limits in logic cycles, all past the 5000-cycle watchdog or the pin latency
TRAIN_CYCLES_MAX = 8000
PIN_CYCLES_MAX = 16
RECORD_WORDS_MAX = 100000


class SimulationError(RuntimeError):
    """The simulation ran but its job failed, for example on a garbled pin pattern."""


# caller side

@contextlib.contextmanager
def _outside_pytest():
    # cocotb's runner exits the process on a failed test when it sees pytest's
    # variable, so the variable is hidden and the result is judged here
    saved = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        yield
    finally:
        if saved is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved


def rtl_sources():
    sources = sorted(RTL_FOLDER.glob("*.sv"))
    if not sources:
        raise FileNotFoundError(f"no SystemVerilog sources in {RTL_FOLDER}")
    return sources


def simulate(folder, job, toplevel=TOPLEVEL, sources=None, module="sim.logicsim",
             python_path=()):
    """Build the RTL in folder, run one cocotb module on it with the job, return its result.

    The job goes to the simulation as a JSON file and the module writes its
    result beside it, so runs in separate folders can go side by side.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in (sources or rtl_sources())]

    # the runner hands the simulator this process's sys.path as PYTHONPATH
    for entry in [str(ROOT)] + [str(Path(path).resolve()) for path in python_path]:
        if entry not in sys.path:
            sys.path.append(entry)

    job_path = folder / "job.json"
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)
    job_path.write_text(json.dumps({**job, "result": str(result_path)}))

    build_log = folder / "build.log"
    sim_log = folder / "sim.log"
    with _outside_pytest():
        try:
            runner = get_runner("icarus")
            runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=folder / "build",
                         always=True, log_file=build_log)
        except (RuntimeError, SystemExit) as error:
            raise RuntimeError(f"Icarus could not build {toplevel}, see {build_log}") from error
        try:
            runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=folder / "build",
                        test_dir=folder, results_xml=str(folder / "results.xml"),
                        extra_env={JOB_VARIABLE: str(job_path)}, log_file=sim_log)
        except (RuntimeError, SystemExit) as error:
            raise RuntimeError(f"Icarus or cocotb did not run, see {sim_log}") from error

    if not result_path.exists():
        tail = sim_log.read_text(errors="replace")[-2000:] if sim_log.exists() else ""
        raise RuntimeError(f"the simulation left no result, see {sim_log}\n{tail}")
    result = json.loads(result_path.read_text())
    if "error" in result:
        raise SimulationError(result["error"])
    return result


def _segments_job(segments):
    if len(segments) != SEGMENTS:
        raise ValueError(f"expected {SEGMENTS} segments, got {len(segments)}")
    return [bangbang.check_segment(dict(segment)) for segment in segments]


def _fields(votes, centre=28, spacing=4):
    fields = {"votes": int(votes), "centre": int(centre), "spacing": int(spacing)}
    for name, width in (("votes", 6), ("centre", 5), ("spacing", 4)):
        if not 0 <= fields[name] < 1 << width:
            raise ValueError(f"{name} must fit {width} bits, not {fields[name]}")
    return fields


def train(segments, folder, seed=1, votes=16, centre=28, spacing=4, codes_before=None,
          sources=None):
    """Reset, train the three segments against the model and return what training did.

    The result holds done, timeout, fail (three bools), train_us (reset
    release to train_done, None unless done), start_us and end_us (the
    train_start write and the end of busy, from reset release), edges (None
    for a failed or unswept segment), codes (CODE1..3 read back), majorities
    (the sequencer's 32 votes per segment, None if never swept) and trace
    (time in us from reset release, segment and pin code, first for every
    segment just after reset and then at every change of a segment's code).
    codes_before are written by hand before training, and sources can
    replace the RTL.
    """
    job = {"kind": "train", "segments": _segments_job(segments), "seed": int(seed),
           **_fields(votes, centre, spacing), "codes_before": codes_before}
    return simulate(folder, job, sources=sources)


def lane_record(segments, folder, seed=1, words=254, bang_codes=3, votes=16):
    """Train, then record the pins and gearbox words that the transistor lane is driven from.

    The result holds train (as from train), bang_low and bang_high (codes
    e_k -/+ bang_codes with their pins), and main and post (trained codes with
    POST 0 and POST 6, each with its pins and `words` 10-bit d values in the
    order sent, and words_b of serialiser B beside them, zero in NRZ mode).
    The PRBS7 sequence starts at the first word of main, and post starts at
    word first_word of that same sequence. Pins are named as piq0_1, pit3_2,
    post5_3 and en_1, each 0 or 1.
    """
    if not 0 < int(words) <= RECORD_WORDS_MAX:
        raise ValueError(f"words must be from 1 to {RECORD_WORDS_MAX}")
    job = {"kind": "lane_record", "segments": _segments_job(segments), "seed": int(seed),
           **_fields(votes), "words": int(words), "bang_codes": int(bang_codes)}
    return simulate(folder, job)


def pam4_record(segments, folder, seed=1, words=254, votes=16):
    """Train, then record the pins and the words of both serialisers in PAM4 mode under PRBS7.

    The result holds train (as from train) and pam4: the trained codes with
    POST 0, the pins as lane_record names them plus pam4, and `words` 10-bit
    words of serialiser A (words) and of B (words_b) in the order sent, from
    word first_word of the PRBS7 sequence. Symbol n carries sequence bits 2n
    (MSB) and 2n + 1 (LSB); its bit in A is the MSB and in B the MSB xor LSB.
    """
    if not 0 < int(words) <= RECORD_WORDS_MAX:
        raise ValueError(f"words must be from 1 to {RECORD_WORDS_MAX}")
    job = {"kind": "pam4_record", "segments": _segments_job(segments), "seed": int(seed),
           **_fields(votes), "words": int(words)}
    return simulate(folder, job)


def check_bits(bits, folder):
    """ERRORS of the RTL checker for a list of 0/1 bits, sent as 20-bit words with bit 0 first.

    A tail shorter than a word is dropped, and dropped_bits says how many.
    """
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    return _check_words(bits, folder, WORD_BITS)


def check_bits_pam4(bits, folder):
    """ERRORS of the RTL checker in PAM4 mode for decoded bits, sent as 40-bit words with bit 0 first.

    The bits are in sequence order, the MSB of each symbol before its LSB. A
    tail shorter than a word is dropped, and dropped_bits says how many.
    """
    bits = list(bits)
    for index, bit in enumerate(bits):
        if isinstance(bit, str) or bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    bits = [int(bit) for bit in bits]
    if len(bits) < PAM4_WORD_BITS:
        raise ValueError(f"{len(bits)} bits do not fill one {PAM4_WORD_BITS}-bit word")
    return _check_words(bits, folder, PAM4_WORD_BITS, pam4=True)


def _check_words(bits, folder, width, pam4=False):
    """The checker's ERRORS for 0/1 bits packed into words of width bits, bit 0 first, and the tail dropped."""
    count = len(bits) // width
    words = [sum(bit << i for i, bit in enumerate(bits[n * width:(n + 1) * width])) for n in range(count)]
    job = {"kind": "check_bits", "words": words}
    if pam4:
        job["pam4"] = True
    result = simulate(folder, job)
    result["dropped_bits"] = len(bits) - count * width
    if result["dropped_bits"]:
        result["note"] = f"the last {result['dropped_bits']} bits do not fill a word and were not checked"
    return result


def wake(segments, folder, seed=1, votes=16):
    """Train, set idle, clear it, and return the latency from each write to en_k (ns).

    The result holds latency_ns (idle cleared to en_k high, from the clock
    edge that takes the write), sleep_ns (idle set to en_k low), codes_held
    (the trained codes stayed on the pins through idle) and train.
    """
    job = {"kind": "wake", "segments": _segments_job(segments), "seed": int(seed),
           **_fields(votes)}
    return simulate(folder, job)


def reset_unknown(folder, toplevel=TOPLEVEL, sources=None):
    """Output bits that are X or Z a few clocks after reset, with every input driven.

    reg_rdata is read at all 16 addresses, and a bit counts once if it is
    unknown at any of them.
    """
    return simulate(folder, {"kind": "reset_unknown"}, toplevel=toplevel, sources=sources)


# simulation side

def now_ns():
    return float(get_sim_time(unit="ns"))


def value_bits(value, width):
    """Characters of a logic value, index i for bit i."""
    text = str(value)
    if len(text) != width:
        raise ValueError(f"expected {width} bits, got {text!r}")
    return text[::-1]


class Harness:
    """Clocks, reset, register port and bang-bang flops around tx_logic."""

    def __init__(self, dut, job):
        self.dut = dut
        self.segments = job.get("segments") or []
        self.rng = np.random.default_rng(int(job.get("seed", 1)))
        self.bb = [0] * SEGMENTS
        self.release_ns = 0.0
        self.error = None
        self.trace = []
        self.pin_codes = [None] * SEGMENTS
        self.majorities = [None] * SEGMENTS
        self.edges = [None] * SEGMENTS
        self.words = []
        self.words_b = []
        self.word_times = []
        self.record_from_ns = None
        self.recorder = None

    async def start(self):
        self.dut.rst_n.value = 0
        Clock(self.dut.ckw, WORD_PERIOD_NS, unit="ns").start()
        await self.reset()

    async def reset(self):
        """Reset with every input at 0, and the recorder emptied and stopped."""
        dut = self.dut
        self.words.clear()
        self.words_b.clear()
        self.word_times.clear()
        self.record_from_ns = None
        self.bb = [0] * SEGMENTS
        await FallingEdge(dut.ckw)
        for name in INPUTS:
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        for _ in range(5):
            await FallingEdge(dut.ckw)
        dut.rst_n.value = 1
        self.release_ns = now_ns()
        # two edges release the reset chain and the third starts the logic clock
        for _ in range(3):
            await RisingEdge(dut.ckw)

    def check(self):
        if self.error is not None:
            raise self.error

    async def cycles(self, count=1):
        for _ in range(count):
            await RisingEdge(self.dut.clk_logic)
        self.check()

    async def write(self, name, value):
        """Write a register and return the time of the edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        self.check()
        dut.reg_addr.value = ADDRESS[name] if isinstance(name, str) else name
        dut.reg_wdata.value = int(value)
        dut.reg_write.value = 1
        await RisingEdge(dut.clk_logic)
        edge_ns = now_ns()
        await FallingEdge(dut.clk_logic)
        dut.reg_write.value = 0
        return edge_ns

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        self.check()
        dut.reg_addr.value = ADDRESS[name] if isinstance(name, str) else name
        await Timer(1, unit="ns")
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            raise SimulationError(f"reg_rdata at {name} reads {value}")
        return value.to_unsigned()

    # pins

    def levels(self, k):
        """Pin levels of segment k (1 to 3), keyed as the interpolator and slices read them."""
        levels = {}
        for name, width in SEGMENT_PORTS:
            bits = value_bits(getattr(self.dut, f"{name}_{k}").value, width)
            for i, char in enumerate(bits):
                key = name if width == 1 else f"{name}{i}"
                levels[key] = int(char) if char in "01" else char
        return levels

    def pin_record(self):
        return {f"{key}_{k}": level for k in range(1, SEGMENTS + 1)
                for key, level in self.levels(k).items()}

    def pin_state(self):
        """Codes and post counts read back from the pins, refusing a garbled pattern."""
        codes, posts = [], []
        for k in range(1, SEGMENTS + 1):
            levels = self.levels(k)
            codes.append(bangbang.read_code(levels))
            slices = [levels[f"post{i}"] for i in range(POST_MAX)]
            count = sum(slices)
            if slices != [1] * count + [0] * (POST_MAX - count):
                raise bangbang.PinError(f"post_{k} is not a thermometer: {slices}")
            posts.append(count)
        return codes, posts

    # bang-bang flops

    async def drive_flops(self):
        dut = self.dut
        try:
            while True:
                await FallingEdge(dut.clk_logic)
                for index in range(SEGMENTS):
                    levels = self.levels(index + 1)
                    code = bangbang.read_code(levels)
                    if code != self.pin_codes[index]:
                        self.pin_codes[index] = code
                        self.trace.append([round((now_ns() - self.release_ns) / 1000, 4), index + 1, code])
                    # a gated CKPI leaves the flop holding its last read
                    if self.segments and levels["en"] == 1:
                        self.bb[index] = bangbang.sample(self.segments[index], code, self.rng)
                dut.bb.value = sum(bit << index for index, bit in enumerate(self.bb))
                self.watch_sequencer()
        except Exception as error:
            self.error = error

    def watch_sequencer(self):
        sequencer = self.dut.sequencer
        if int(sequencer.sweeping.value):
            index = int(sequencer.segment.value)
            majority = value_bits(sequencer.majority.value, 32)
            self.majorities[index] = [int(char) for char in majority]
            self.edges[index] = int(sequencer.edge_code.value)

    # recorder of the gearbox output

    def record_words(self):
        """Record d and d_b after every word-clock edge later than record_from_ns."""
        if self.recorder is None:
            self.recorder = cocotb.start_soon(self._record_words())

    async def _record_words(self):
        dut = self.dut
        while len(self.words) < RECORD_WORDS_MAX:
            await RisingEdge(dut.ckw)
            await ReadOnly()
            if self.record_from_ns is not None and now_ns() > self.record_from_ns:
                value, value_b = dut.d.value, dut.d_b.value
                for name, level in (("d", value), ("d_b", value_b)):
                    if not level.is_resolvable:
                        self.error = SimulationError(f"{name} reads {level}")
                        return
                self.words.append(value.to_unsigned())
                self.words_b.append(value_b.to_unsigned())
                self.word_times.append(now_ns())

    async def wait_words(self, count):
        for _ in range((count - len(self.words)) // 2 + PIN_CYCLES_MAX):
            if len(self.words) >= count:
                return
            await self.cycles()
        raise SimulationError(f"the recorder stopped at {len(self.words)} words")

    async def settle_pins(self, codes=None, posts=None):
        """Wait for the pins to show the codes and post counts given, within a limit."""
        for _ in range(PIN_CYCLES_MAX):
            await self.cycles()
            pin_codes, pin_posts = self.pin_state()
            if (codes is None or pin_codes == list(codes)) and (posts is None or pin_posts == list(posts)):
                return
        raise SimulationError(f"pins show codes {pin_codes} and post {pin_posts}, "
                              f"not {codes} and {posts}")

    # training

    async def train(self, job):
        dut = self.dut
        if job.get("codes_before"):
            for k, code in enumerate(job["codes_before"], start=1):
                await self.write(f"CODE{k}", code)
        fields = {key: int(job.get(key, value)) for key, value in TRAIN_DEFAULTS.items()}
        if fields != TRAIN_DEFAULTS:
            await self.write("TRAIN", fields["centre"] | fields["spacing"] << 5 | fields["votes"] << 9)

        start_ns = await self.write("CTRL", TRAIN_START)
        dut.reg_addr.value = ADDRESS["STATUS"]
        status, end_ns, done_ns = 0, None, None
        for _ in range(TRAIN_CYCLES_MAX):
            await RisingEdge(dut.clk_logic)
            await ReadOnly()
            value = dut.reg_rdata.value
            if not value.is_resolvable:
                raise SimulationError(f"STATUS reads {value}")
            status = value.to_unsigned()
            if status & STATUS_DONE and done_ns is None:
                done_ns = now_ns()
            if not status & STATUS_BUSY:
                end_ns = now_ns()
                break
        await self.cycles()

        status = await self.read("STATUS")
        codes = [await self.read(f"CODE{k}") for k in range(1, SEGMENTS + 1)]
        done = bool(status & STATUS_DONE)
        fail = [bool(status >> (STATUS_FAIL_SHIFT + index) & 1) for index in range(SEGMENTS)]

        # a segment still being swept when the watchdog fired has no result
        swept = [done or index < int(dut.sequencer.segment.value) for index in range(SEGMENTS)]
        majorities = [votes if swept[index] else None for index, votes in enumerate(self.majorities)]
        edges = [edge if swept[index] and not fail[index] else None
                 for index, edge in enumerate(self.edges)]

        def since(time_ns):
            return None if time_ns is None else round((time_ns - self.release_ns) / 1000, 4)

        return {
            "done": done,
            "busy": bool(status & STATUS_BUSY),
            "timeout": bool(status & STATUS_TIMEOUT),
            "fail": fail,
            "train_us": since(done_ns) if done else None,
            "start_us": since(start_ns),
            "end_us": since(end_ns),
            "edges": edges,
            "codes": codes,
            "majorities": majorities,
            "trace": self.trace,
            "seed": int(job.get("seed", 1)),
            **fields,
        }


def _require_trained(result):
    if not result["done"] or result["timeout"] or any(result["fail"]):
        raise SimulationError(f"training did not pass: done {result['done']}, "
                              f"timeout {result['timeout']}, fail {result['fail']}")


async def _job_train(harness, job):
    cocotb.start_soon(harness.drive_flops())
    await harness.cycles()
    return await harness.train(job)


async def _trained(harness, job):
    """Start the flop models, train, and stop unless training passed."""
    cocotb.start_soon(harness.drive_flops())
    await harness.cycles()
    trained = await harness.train(job)
    _require_trained(trained)
    return trained


async def _set_codes_post_off(harness, codes):
    for k, code in enumerate(codes, start=1):
        await harness.write(f"CODE{k}", code)
        await harness.write(f"POST{k}", 0)
    await harness.settle_pins(codes=codes, posts=[0] * SEGMENTS)


async def _job_lane_record(harness, job):
    trained = await _trained(harness, job)
    edges, codes = trained["edges"], trained["codes"]
    result = {"train": trained}

    # pins either side of the edge
    for name, sign in (("bang_low", -1), ("bang_high", 1)):
        bang = [(edge + sign * job["bang_codes"]) % piphase.CODES for edge in edges]
        for k, code in enumerate(bang, start=1):
            await harness.write(f"CODE{k}", code)
        await harness.settle_pins(codes=bang)
        result[name] = {"codes": bang, "pins": harness.pin_record()}

    # trained codes with PRBS7, post tap off then largest
    await _set_codes_post_off(harness, codes)
    harness.record_words()
    await harness.write("CTRL", PRBS_EN)
    # the first PRBS word is loaded on the next logic edge and its low half
    # leaves on the word-clock edge after that
    await RisingEdge(harness.dut.clk_logic)
    harness.record_from_ns = now_ns()
    words = job["words"]
    pins = harness.pin_record()
    await harness.wait_words(words)
    if harness.pin_record() != pins:
        raise SimulationError("pins moved while the post-off words were recorded")
    result["main"] = {"codes": codes, "post": [0] * SEGMENTS, "pins": pins,
                      "first_word": 0, "words": harness.words[:words],
                      "words_b": harness.words_b[:words]}

    for k in range(1, SEGMENTS + 1):
        await harness.write(f"POST{k}", POST_MAX)
    await harness.settle_pins(codes=codes, posts=[POST_MAX] * SEGMENTS)
    first = len(harness.words)
    pins = harness.pin_record()
    await harness.wait_words(first + words)
    if harness.pin_record() != pins:
        raise SimulationError("pins moved while the largest-post words were recorded")
    result["post"] = {"codes": codes, "post": [POST_MAX] * SEGMENTS, "pins": pins,
                      "first_word": first, "words": harness.words[first:first + words],
                      "words_b": harness.words_b[first:first + words]}
    return result


async def _job_pam4_record(harness, job):
    dut = harness.dut
    trained = await _trained(harness, job)
    codes = trained["codes"]

    await _set_codes_post_off(harness, codes)
    harness.record_words()
    await harness.write("CTRL", PRBS_EN | PAM4)
    # the mode pin and the first PAM4 word both follow on the next logic edge
    await RisingEdge(dut.clk_logic)
    harness.record_from_ns = now_ns()
    await ReadOnly()
    if str(dut.pam4.value) != "1":
        raise SimulationError(f"the pam4 pin reads {dut.pam4.value} after the mode write")
    pins = {**harness.pin_record(), "pam4": 1}

    words = job["words"]
    await harness.wait_words(words)
    if {**harness.pin_record(), "pam4": int(str(dut.pam4.value) == "1")} != pins:
        raise SimulationError("pins moved while the PAM4 words were recorded")
    return {"train": trained,
            "pam4": {"codes": codes, "post": [0] * SEGMENTS, "pins": pins, "first_word": 0,
                     "words": harness.words[:words], "words_b": harness.words_b[:words]}}


async def _job_wake(harness, job):
    dut = harness.dut
    trained = await _trained(harness, job)
    codes = trained["codes"]
    await harness.settle_pins(codes=codes)

    async def enables_after(write_ns, level):
        times = [None] * SEGMENTS
        for _ in range(4 * PIN_CYCLES_MAX):
            await RisingEdge(dut.ckw)
            await ReadOnly()
            for index in range(SEGMENTS):
                if times[index] is None and str(getattr(dut, f"en_{index + 1}").value) == str(level):
                    times[index] = round(now_ns() - write_ns, 3)
            if None not in times:
                return times
        raise SimulationError(f"en pins did not go to {level}: {times}")

    sleep_ns = await enables_after(await harness.write("CTRL", IDLE), 0)
    await harness.cycles(PIN_CYCLES_MAX)
    held = harness.pin_state()[0] == codes
    latency_ns = await enables_after(await harness.write("CTRL", 0), 1)
    await harness.cycles(2)
    held = held and harness.pin_state()[0] == codes
    return {"latency_ns": latency_ns, "sleep_ns": sleep_ns, "codes_held": held,
            "codes": codes, "train": trained}


async def _job_check_bits(harness, job):
    dut = harness.dut
    width = PAM4_WORD_BITS if job.get("pam4") else WORD_BITS
    if job.get("pam4"):
        await harness.write("CTRL", PAM4)
        if await harness.read("CTRL") != PAM4:
            raise SimulationError("CTRL does not read back the pam4 bit")
    for word in job["words"]:
        await FallingEdge(dut.clk_logic)
        dut.chk_word.value = word
        dut.chk_valid.value = 1
    await FallingEdge(dut.clk_logic)
    dut.chk_valid.value = 0
    await harness.cycles(2)
    return {"errors": await harness.read("ERRORS"), "words": len(job["words"]),
            "bits_checked": width * len(job["words"])}


async def _job_reset_unknown(harness, job):
    dut = harness.dut
    for _ in range(8):
        await RisingEdge(dut.ckw)
    await FallingEdge(dut.ckw)

    unknown = set()
    for name, width in OUTPUTS:
        if name == "reg_rdata":
            continue
        for i, char in enumerate(value_bits(getattr(dut, name).value, width)):
            if char not in "01":
                unknown.add(f"{name}[{i}]" if width > 1 else name)
    for address in range(16):
        dut.reg_addr.value = address
        await Timer(1, unit="ns")
        for i, char in enumerate(value_bits(dut.reg_rdata.value, 16)):
            if char not in "01":
                unknown.add(f"reg_rdata[{i}]")
    return {"unknown": len(unknown), "bits": sum(width for _, width in OUTPUTS),
            "unknown_bits": sorted(unknown)}


JOBS = {
    "train": _job_train,
    "lane_record": _job_lane_record,
    "pam4_record": _job_pam4_record,
    "check_bits": _job_check_bits,
    "wake": _job_wake,
    "reset_unknown": _job_reset_unknown,
}


# a limit in simulated time, past the longest job, so a stopped clock cannot hang the run
@cocotb.test(timeout_time=5000, timeout_unit="us")
async def run_job(dut):
    job = json.loads(Path(os.environ[JOB_VARIABLE]).read_text())
    harness = Harness(dut, job)
    try:
        await harness.start()
        result = await JOBS[job["kind"]](harness, job)
        harness.check()
    except Exception as error:
        Path(job["result"]).write_text(json.dumps({"error": f"{type(error).__name__}: {error}"}))
        raise
    Path(job["result"]).write_text(json.dumps(result))
