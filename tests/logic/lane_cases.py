import math
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from kalvex.model import SLICERS, Receiver, load_params
from kalvex.prbs import prbs

CASES = Path(__file__).resolve().parents[1] / "cases" / "logic"
CKDIV_PS = 640
SEED = 7

# registers
COMMAND = 0x00
CTLE = 0x01
PRBS_CONTROL = 0x02
BIAS_WAIT = 0x03
CAL_WAIT = 0x04
CAL_WINDOW = 0x05
CAL_TIMEOUT = 0x06
LMS_STEP = 0x07
LMS_SETTLE = 0x08
ADAPT_TIMEOUT = 0x09
LEVEL_INIT = 0x0A
SCAN_BITS = 0x0B
TAP2_INIT = 0x0C
STATUS = 0x10
CAL_FLAGS = 0x11
TRIMS = 0x12
TAPS = 0x13
SCAN_RESULT = 0x14
PRBS_ERRORS = 0x15
PRBS_BITS = 0x16
SCAN_MISSES_POS = 0x17
SCAN_MISSES_NEG = 0x18
SCAN_MISSES_LAST = 0x19
PRBS_BITS_HIGH = 0x1A

START = 1 << 0
SCAN = 1 << 1
CLEAR = 1 << 2
INJECT = 1 << 3

# status bits above the state code
PRBS_LOCKED = 1 << 7
LOCK_LOST = 1 << 9
INPUT_DEAD = 1 << 10

# status codes
CAL_SEARCH = 3
READY = 6
CAL_TIMEOUT_CODE = 9
CAL_RANGE = 10
ADAPT_TIMEOUT_CODE = 11
FINAL = {READY, CAL_TIMEOUT_CODE, CAL_RANGE, ADAPT_TIMEOUT_CODE}

# short windows that keep a case to seconds
FAST = {
    BIAS_WAIT: 16,
    CAL_WAIT: 32,
    CAL_WINDOW: 64,
    CAL_TIMEOUT: 4096,
    LMS_STEP: 32,
    LMS_SETTLE: 1024,
    ADAPT_TIMEOUT: 65536,
    LEVEL_INIT: 16,
}
CHOSEN_CTLE = 3
CAL_WINDOW_RESET = 256
LMS_STEP_RESET = 64
LMS_SETTLE_RESET = 4096

CAL_WAIT_RESET = 1406250

# a case's loop_tau is a corner's measured settling divided by this, and so is the wait
LOOP_SCALE = 100


async def scan_tallies(lane):
    """Misses of the first missed step and the two steps past it, positive sign then negative."""
    first_pos = await lane.read(SCAN_MISSES_POS)
    first_neg = await lane.read(SCAN_MISSES_NEG)
    last = await lane.read(SCAN_MISSES_LAST)
    positive = [field(first_pos, 0, 16), field(first_pos, 1, 16), field(last, 0, 16)]
    negative = [field(first_neg, 0, 16), field(first_neg, 1, 16), field(last, 1, 16)]
    return positive, negative


def field(value, index, width=6):
    return (value >> (index * width)) & ((1 << width) - 1)


def signed_code(value):
    return -(value & 31) if value & 32 else value & 31


def signed_tap2(magnitude, negative):
    return -magnitude if negative else magnitude


def tap_fields(value):
    """Tap 1, signed tap 2 and the data level from the TAPS register."""
    return field(value, 0), signed_tap2(field(value, 1), (value >> 18) & 1), field(value, 2)


def decode(packed):
    trims = [signed_code(field(packed >> 15, index)) for index in range(4)]
    threshold = field(packed >> 39, 0)
    return {
        "ctle": packed & 7,
        "tap1": field(packed >> 3, 0),
        "tap2": signed_tap2(field(packed >> 3, 1), (packed >> 47) & 1),
        "trim": dict(zip(SLICERS, trims)),
        "threshold": -threshold if (packed >> 45) & 1 else threshold,
        "cal": bool((packed >> 46) & 1),
    }


class Source:
    """Transmitted bits, seeded random data or a pattern with chosen bits flipped."""

    def __init__(self, seed):
        self.rng = np.random.default_rng(seed)
        self.pattern = None
        self.position = 0
        self.sent = 0
        self.flips = set()

    def use(self, pattern):
        self.pattern = np.asarray(pattern, dtype=np.int8)
        self.position = 0

    def take(self, count):
        if self.pattern is None:
            bits = self.rng.integers(0, 2, count, dtype=np.int8)
        else:
            indices = (self.position + np.arange(count)) % self.pattern.size
            bits = self.pattern[indices].copy()
            self.position = (self.position + count) % self.pattern.size
        for index in [flip - self.sent for flip in self.flips if 0 <= flip - self.sent < count]:
            bits[index] ^= 1
        self.sent += count
        return bits


class Lane:
    """The logic with its slicers closed around the model, word by word."""

    def __init__(self, dut, case, seed=SEED):
        self.dut = dut
        self.params = load_params(case if isinstance(case, Path) else CASES / f"{case}.json")
        self.receiver = Receiver(self.params, seed=seed)
        self.source = Source(seed + 1)
        self.words = 0
        self.listeners = []

    async def power_up(self):
        dut = self.dut
        dut.rstb.value = 0
        dut.tx_word.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        dut.bus_we.value = 0
        Clock(dut.ckdiv, CKDIV_PS, unit="ps").start()
        await ClockCycles(dut.ckdiv, 10)

        # rstb released with ckdiv running
        dut.rstb.value = 1
        cocotb.start_soon(self.drive())
        await ClockCycles(dut.ckword, 4)

    async def drive(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ckword)
            codes = decode(int(dut.codes.value))
            bits = self.source.take(16)
            data, error = self.receiver.run(bits, codes)
            weights = 1 << np.arange(16)
            dut.tx_word.value = int(data @ weights) | int(error @ weights) << 16
            self.words += 1
            for listener in self.listeners:
                listener(codes, data, error)

    # register bus, as the product drives it on the word clock
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ckword)
        dut.bus_addr.value = address
        dut.bus_wdata.value = value
        dut.bus_we.value = 1
        await FallingEdge(dut.ckword)
        dut.bus_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ckword)
        dut.bus_addr.value = address
        await RisingEdge(dut.ckword)
        await FallingEdge(dut.ckword)
        return int(dut.bus_rdata.value)

    async def configure(self, settings):
        for address, value in settings.items():
            await self.write(address, value)
            assert await self.read(address) == value, f"register {address:#x} did not take {value}"

    async def status(self):
        return await self.read(STATUS) & 15

    async def wait_for(self, condition, limit_words, poll_words=32):
        first = self.words
        while self.words - first < limit_words:
            await ClockCycles(self.dut.ckword, poll_words)
            value = await condition()
            if value is not None:
                return value
        raise AssertionError(f"nothing after {limit_words} words")

    async def wait_for_lock(self, limit_words=512):
        async def locked():
            return True if await self.read(STATUS) & PRBS_LOCKED else None

        await self.wait_for(locked, limit_words, poll_words=8)

    async def start_loopback(self):
        """PRBS7 looped back into a cleared checker, 100 words on."""
        await self.write(PRBS_CONTROL, 2)
        await self.write(COMMAND, CLEAR)
        await ClockCycles(self.dut.ckword, 100)

    async def bring_up(self, changes=None, limit_words=200000, ctle=CHOSEN_CTLE):
        settings = dict(FAST)
        settings.update(changes or {})
        await self.write(CTLE, ctle)
        await self.configure(settings)
        await self.write(COMMAND, START)

        async def finished():
            code = await self.status()
            return code if code in FINAL else None

        return await self.wait_for(finished, limit_words)

    async def trims(self):
        value = await self.read(TRIMS)
        return dict(zip(SLICERS, (signed_code(field(value, index)) for index in range(4))))

    async def taps(self):
        return tap_fields(await self.read(TAPS))


def settled_offset(params):
    return params["front_offset"] + params["cal_step"]


def check_trims(dut, params, trims):
    """Each trim within one step of the one that puts the slicer at 50% ones."""
    for slicer in SLICERS:
        exact = (settled_offset(params) - params["offset"][slicer]) / params["trim_lsb"][slicer]
        dut._log.info(f"trim {slicer}: {trims[slicer]}, exact {exact:.2f}")
        assert abs(trims[slicer] - exact) <= 1.0, f"trim {slicer} is {trims[slicer]}, exact {exact:.2f}"


async def check_adapted(dut, lane):
    """Tap 1, tap 2 and the level each within two codes of h1, h2 and h0 of the chosen CTLE code."""
    tap1, tap2, level = await lane.taps()
    h = lane.params["cursors"][CHOSEN_CTLE]
    pre = lane.params["pre"]
    expected = (h[pre + 1] / lane.params["tap_lsb"][0], h[pre + 2] / lane.params["tap_lsb"][1],
                h[pre] / lane.params["threshold_lsb"])
    dut._log.info(f"tap1 {tap1}, tap2 {tap2}, level {level}; expected {expected}")
    for found, exact in zip((tap1, tap2, level), expected):
        assert abs(found - exact) <= 2
    return tap1, tap2, level


async def check_pattern(dut, lane, order, flips, pattern_bits):
    await lane.write(PRBS_CONTROL, 1 if order == 31 else 0)
    lane.source.use(pattern_bits)
    await ClockCycles(dut.ckword, 16)
    await lane.write(COMMAND, CLEAR)

    await lane.wait_for_lock()
    assert await lane.read(PRBS_ERRORS) == 0

    # flips well inside the counted stretch, spaced past every tap
    first = lane.source.sent + 200
    lane.source.flips = {first + 997 * index for index in range(flips)}
    await ClockCycles(dut.ckword, (997 * flips + 400) // 16)
    errors = await lane.read(PRBS_ERRORS)
    bits = await lane.read(PRBS_BITS)
    locked_now = await lane.read(STATUS) & PRBS_LOCKED
    dut._log.info(f"PRBS{order}: {errors} errors in {bits} bits, {flips} flipped")
    assert locked_now, "checker lost lock"
    assert errors == flips
    assert bits >= 997 * flips


@cocotb.test()
async def prbs7_errors(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    assert await lane.bring_up() == READY
    await check_pattern(dut, lane, 7, 9, prbs(7, 127))


@cocotb.test()
async def prbs31_errors(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    assert await lane.bring_up() == READY
    await check_pattern(dut, lane, 31, 13, prbs(31, 40000))


@cocotb.test()
async def prbs_loopback_inject(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    for control in (0, 1):
        await lane.write(PRBS_CONTROL, 2 | control)
        await lane.write(COMMAND, CLEAR)
        await ClockCycles(dut.ckword, 16)
        for _ in range(5):
            await lane.write(COMMAND, INJECT)
            await ClockCycles(dut.ckword, 40)
        assert await lane.read(PRBS_ERRORS) == 5
        assert await lane.read(PRBS_BITS) > 200 * 16


@cocotb.test()
async def prbs_stuck_line(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    lane.source.use([0])
    for control in (0, 1):
        await lane.write(PRBS_CONTROL, control)
        await lane.write(COMMAND, CLEAR)
        await ClockCycles(dut.ckword, 200)
        assert not await lane.read(STATUS) & PRBS_LOCKED, "checker locked on a stuck line"
        assert await lane.read(PRBS_BITS) == 0


@cocotb.test()
async def offsets_both_signs(dut):
    lane = Lane(dut, "offsets_both_signs")
    await lane.power_up()
    assert await lane.bring_up() == READY
    trims = await lane.trims()
    check_trims(dut, lane.params, trims)
    assert trims["de"] < 0 and trims["ee"] > 0 and trims["do"] > 0 and trims["eo"] < 0
    assert await lane.read(CAL_FLAGS) == 0


@cocotb.test()
async def offset_out_of_range(dut):
    lane = Lane(dut, "offset_out_of_range")
    await lane.power_up()
    assert await lane.bring_up() == CAL_RANGE
    assert await lane.read(CAL_FLAGS) == 0b1000
    trims = await lane.trims()
    assert trims["eo"] == -31
    assert not decode(int(dut.codes.value))["cal"], "cal still set after the fault"


@cocotb.test()
async def cal_leak(dut):
    lane = Lane(dut, "cal_leak")
    await lane.power_up()
    assert await lane.bring_up({CAL_WINDOW: CAL_WINDOW_RESET}) == READY
    check_trims(dut, lane.params, await lane.trims())


@cocotb.test()
async def cal_step(dut):
    lane = Lane(dut, "cal_step")
    await lane.power_up()
    assert await lane.read(CAL_WAIT) == CAL_WAIT_RESET

    wait = math.ceil(CAL_WAIT_RESET / LOOP_SCALE)
    assert await lane.bring_up({CAL_WAIT: wait}) == READY
    check_trims(dut, lane.params, await lane.trims())


@cocotb.test()
async def taps_converge(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()

    # the adaptation's own reset values, with the waits short
    assert await lane.bring_up({LMS_STEP: LMS_STEP_RESET, LMS_SETTLE: LMS_SETTLE_RESET}) == READY
    tap1, tap2, level = await check_adapted(dut, lane)
    codes = decode(int(dut.codes.value))
    assert (codes["tap1"], codes["tap2"], codes["threshold"]) == (tap1, tap2, level)


@cocotb.test()
async def large_main_cursor(dut):
    lane = Lane(dut, "large_main_cursor")
    await lane.power_up()
    assert await lane.bring_up() == READY
    tap1, tap2, level = await lane.taps()
    h = lane.params["cursors"][CHOSEN_CTLE]
    pre = lane.params["pre"]
    dut._log.info(f"tap1 {tap1}, tap2 {tap2}, level {level}")

    # the level stops at full scale and says so, while the taps still find their cursors
    assert level == 63
    assert await lane.read(STATUS) & 0x100
    assert abs(tap1 - h[pre + 1] / lane.params["tap_lsb"][0]) <= 2
    assert abs(tap2 - h[pre + 2] / lane.params["tap_lsb"][1]) <= 2


@cocotb.test()
async def wrong_sign_cursor(dut):
    lane = Lane(dut, "wrong_sign_cursor")
    await lane.power_up()
    assert await lane.bring_up() == READY
    tap1, tap2, _ = await lane.taps()
    h = lane.params["cursors"][CHOSEN_CTLE]
    dut._log.info(f"tap1 {tap1}, tap2 {tap2}")
    assert tap1 == 0
    assert abs(tap2 - h[lane.params["pre"] + 2] / lane.params["tap_lsb"][1]) <= 2


@cocotb.test()
async def negative_second_cursor(dut):
    lane = Lane(dut, "negative_second_cursor")
    await lane.power_up()
    assert await lane.bring_up() == READY
    tap1, tap2, _ = await check_adapted(dut, lane)
    assert tap2 < 0
    codes = decode(int(dut.codes.value))
    assert (codes["tap1"], codes["tap2"]) == (tap1, tap2)


@cocotb.test()
async def tap2_start_value(dut):
    lane = Lane(dut, "negative_second_cursor")
    await lane.power_up()
    assert await lane.read(TAP2_INIT) == 0

    # sign in bit 6, magnitude in bits 5:0, higher bits dropped
    await lane.write(TAP2_INIT, 0x3C5)
    assert await lane.read(TAP2_INIT) == 0x45

    # a start at the far side of zero still reaches the negative cursor
    assert await lane.bring_up({TAP2_INIT: 20}) == READY
    _, tap2, _ = await check_adapted(dut, lane)
    assert tap2 < 0


@cocotb.test()
async def scan_stop_rule(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    assert await lane.bring_up() == READY
    taps_before = await lane.read(TAPS)
    await lane.write(SCAN_BITS, 4096)

    steps = []
    misses = {}
    scanning = False

    def record(codes, data, error):
        threshold = codes["threshold"]
        if not scanning or codes["cal"]:
            return
        if not steps or steps[-1] != threshold:
            steps.append(threshold)
        misses[threshold] = misses.get(threshold, 0) + int(np.count_nonzero(data != error))

    lane.listeners.append(record)
    await lane.write(COMMAND, SCAN)
    scanning = True

    async def scan_done():
        return True if await lane.read(STATUS) & 0x40 else None

    await lane.wait_for(scan_done, 40000, poll_words=16)
    scanning = False
    result = await lane.read(SCAN_RESULT)
    clean_pos, clean_neg, stop_pos, stop_neg = (field(result, index) for index in range(4))
    dut._log.info(f"clean +{clean_pos} -{clean_neg}, stopped at +{stop_pos} -{stop_neg}")
    dut._log.info(f"misses by code: {misses}")

    # outward from the centre in each sign, two codes past the first miss
    level = field(taps_before, 2)
    while steps and steps[0] == level:
        steps.pop(0)
    while steps and steps[-1] == level:
        steps.pop()
    scanned = steps
    assert scanned == list(range(1, stop_pos + 1)) + [-code for code in range(1, stop_neg + 1)], scanned
    assert stop_pos == clean_pos + 3 and stop_neg == clean_neg + 3
    for sign, clean in ((1, clean_pos), (-1, clean_neg)):
        assert clean > 0
        assert misses[sign * (clean + 1)] > 0
        assert all(misses[sign * code] == 0 for code in range(1, clean + 1))
    assert await lane.read(TAPS) == taps_before, "taps moved during the scan"

    # the tallies skip the words in flight after each threshold change
    tallies = await scan_tallies(lane)
    dut._log.info(f"tallies +{tallies[0]} -{tallies[1]}")
    for sign, clean, counts in ((1, clean_pos, tallies[0]), (-1, clean_neg, tallies[1])):
        assert counts[0] > 0
        for past, count in enumerate(counts):
            seen = misses[sign * (clean + 1 + past)]
            assert seen - 128 <= count <= seen, (sign, past, count, seen)


@cocotb.test()
async def adapt_timeout(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    assert await lane.bring_up({ADAPT_TIMEOUT: 300}) == ADAPT_TIMEOUT_CODE


@cocotb.test()
async def cal_timeout(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    assert await lane.bring_up({CAL_TIMEOUT: 200}) == CAL_TIMEOUT_CODE
    assert not decode(int(dut.codes.value))["cal"], "cal still set after the time-out"


def next_prbs31_word(history):
    """The generator's next word from its last 31 bits, oldest first."""
    bits = list(history)
    for _ in range(16):
        bits.append(bits[-31] ^ bits[-28])
    return bits[-16:]


def word_bits(value):
    return [(value >> index) & 1 for index in range(16)]


@cocotb.test()
async def prbs_order_switch(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    await lane.write(PRBS_CONTROL, 3)
    await lane.write(COMMAND, CLEAR)

    # Switch to PRBS7 at the word whose last seven bits are zero, which leaves
    # a generator without a reseed at zero.
    history = []
    switched = False
    for _ in range(20000):
        await FallingEdge(dut.ckword)
        history = (history + word_bits(int(dut.pattern.value)))[-31:]
        if len(history) == 31 and not any(next_prbs31_word(history)[9:]):
            # written here rather than by lane.write, which would wait a word first
            dut.bus_addr.value = PRBS_CONTROL
            dut.bus_wdata.value = 2
            dut.bus_we.value = 1
            await FallingEdge(dut.ckword)
            dut.bus_we.value = 0
            switched = True
            break
    assert switched, "no PRBS31 word ended in seven zeros"

    await lane.write(COMMAND, CLEAR)

    await lane.wait_for_lock()
    await ClockCycles(dut.ckword, 200)
    assert await lane.read(PRBS_ERRORS) == 0
    assert await lane.read(PRBS_BITS) > 150 * 16


@cocotb.test()
async def prbs_counts_latched(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    await lane.start_loopback()

    # both counts come from the copy taken while the errors were read
    errors = await lane.read(PRBS_ERRORS)
    bits = await lane.read(PRBS_BITS)
    await ClockCycles(dut.ckword, 100)
    assert await lane.read(PRBS_BITS) == bits, "bit count read live"
    assert await lane.read(PRBS_BITS_HIGH) == 0
    assert errors == 0 and bits > 80 * 16


@cocotb.test()
async def prbs_bits_saturate(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    await lane.start_loopback()

    # a bit count 50 words short of saturation stops the errors with it
    counter = dut.dut.prbs.bits
    dut._log.info(f"bit count of {len(counter)} bits")
    counter.value = (1 << len(counter)) - 50 * 16
    await ClockCycles(dut.ckword, 100)
    for _ in range(3):
        await lane.write(COMMAND, INJECT)
        await ClockCycles(dut.ckword, 20)
    assert await lane.read(PRBS_ERRORS) == 0, "errors counted past the saturated bit count"
    assert await lane.read(PRBS_BITS) == (1 << 32) - 1
    assert await lane.read(PRBS_BITS_HIGH) == (1 << 16) - 1


@cocotb.test()
async def prbs_bit_slip(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    assert await lane.bring_up() == READY
    await lane.write(PRBS_CONTROL, 0)
    lane.source.use(prbs(7, 127))
    await ClockCycles(dut.ckword, 16)
    await lane.write(COMMAND, CLEAR)

    await lane.wait_for_lock()
    assert not await lane.read(STATUS) & LOCK_LOST

    # one bit lost from the source
    lane.source.position = (lane.source.position + 1) % 127
    await ClockCycles(dut.ckword, 200)
    status = await lane.read(STATUS)
    errors = await lane.read(PRBS_ERRORS)
    dut._log.info(f"after the slip: status {status:#x}, {errors} errors")
    assert status & LOCK_LOST, "relock left no trace"
    assert status & PRBS_LOCKED, "checker did not relock"
    assert errors > 0

    await lane.write(COMMAND, CLEAR)
    await ClockCycles(dut.ckword, 4)
    assert not await lane.read(STATUS) & LOCK_LOST


@cocotb.test()
async def lms_step_zero(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    assert await lane.bring_up({LMS_STEP: 0}) == READY
    assert int(dut.dut.lms.limit.value) == 1, "step of zero not raised to 1"
    await check_adapted(dut, lane)


@cocotb.test()
async def lms_settle_zero(dut):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    assert await lane.bring_up({LMS_SETTLE: 0}) == READY
    assert int(dut.dut.lms.window.value) == 4 * FAST[LMS_STEP], "settle window of zero not raised to four steps"
    await check_adapted(dut, lane)


@cocotb.test()
async def cal_window_write(dut):
    lane = Lane(dut, "offsets_both_signs")
    await lane.power_up()
    settings = dict(FAST)
    settings[CAL_WINDOW] = 256
    await lane.write(CTLE, CHOSEN_CTLE)
    await lane.configure(settings)
    await lane.write(COMMAND, START)

    async def searching():
        return True if await lane.status() == CAL_SEARCH else None

    # a shorter window written inside the trial of the fourth bit, about 2.4
    # trials of 264 words into the search
    await lane.wait_for(searching, 2000, poll_words=4)
    await ClockCycles(dut.ckword, 630)
    await lane.write(CAL_WINDOW, 16)

    async def finished():
        code = await lane.status()
        return code if code in FINAL else None

    assert await lane.wait_for(finished, 200000) == READY
    check_trims(dut, lane.params, await lane.trims())


async def dead_input(dut, level):
    lane = Lane(dut, "slow_corner")
    await lane.power_up()
    lane.source.use([level])
    code = await lane.bring_up({ADAPT_TIMEOUT: 20000})
    status = await lane.read(STATUS)
    dut._log.info(f"line stuck at {level}: status {status:#x}, codes {await lane.taps()}")
    assert code == ADAPT_TIMEOUT_CODE, f"status {code} on a line stuck at {level}"
    assert status & INPUT_DEAD, "dead input not flagged"


@cocotb.test()
async def input_stuck_low(dut):
    await dead_input(dut, 0)


@cocotb.test()
async def input_stuck_high(dut):
    await dead_input(dut, 1)
