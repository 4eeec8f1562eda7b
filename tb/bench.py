import json
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange

from model import params
from model.lane import NOISE_SEED, Controls, Lane, signed_code
from tb import scoreboard

HCLK_NS = 10
WCLK_FULL_PS = 640
WCLK_HALF_PS = 1280
COMPARATOR_DELAY_PS = 100
MEASURED_EDGES = 16         # wclk periods in a period measurement

# REGISTERS
CTRL, STATUS, OFFSET, TAP, CMPTRIM, WAKE, SETTLE, CLOCK, BIAS, STEP, CALCOUNT, ID = range(12)
ID_VALUE = 0x1A4E0001
CTRL_RESET = 0b100100       # ratio 2, PRBS on
BANK_WORDS = 32             # pair_ctrl: bus_addr[5] selects lane 1's bank
STATES = ("OFF", "WAIT_CLOCK", "BIAS_WAIT", "CMP_TRIM", "OFFSET", "TAP", "RUN", "IDLE", "RATE", "FAIL", "WAKE")
RATIO_INDEX = {1.0: 0, 1.5: 1, 2.0: 2, 3.0: 3}
PATTERN_INDEX = {7: 0, 15: 1, 31: 2}
CODE_KEYS = {OFFSET: ("1", "1.5", "2", "3"), TAP: (None, "1.5", "2", "3"), CMPTRIM: ("parked", "1.5", "2", "3")}

OUTPUTS = ("bus_rdata", "d", "half", "idle", "post", "calmask", "offset", "tap", "cmptrim", "cmpclk", "cmpswap")


def now_ps():
    return get_sim_time("ps")


def code_fields(register, word):
    """Signed codes of a code register, by ratio key."""
    return {key: signed_code((word >> (8 * i)) & 0x3F) for i, key in enumerate(CODE_KEYS[register]) if key}


class Status:
    def __init__(self, word):
        self.word = word
        self.state = STATES[word & 0xF] if word & 0xF < len(STATES) else f"state {word & 0xF}"
        self.fail_code = (word >> 4) & 0xF
        self.fail_ratio = (word >> 8) & 0x3
        self.clock_present = (word >> 10) & 1
        self.words_valid = (word >> 11) & 1

    def __repr__(self):
        return (f"{self.state} fail {self.fail_code} ratio {self.fail_ratio} clock {self.clock_present} "
                f"valid {self.words_valid}")


# HOST BUS

class HostBus:
    """Inputs change on the falling hclk edge, the access is the next rising edge, read data the cycle after.

    Addresses are taken within one bank.
    """

    def __init__(self, dut, bank=0):
        self.dut = dut
        self.base = BANK_WORDS * bank

    def idle(self):
        self.dut.bus_valid.value = 0
        self.dut.bus_write.value = 0
        self.dut.bus_addr.value = 0
        self.dut.bus_wdata.value = 0

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.hclk)
        dut.bus_valid.value = 1
        dut.bus_write.value = 1
        dut.bus_addr.value = self.base + address
        dut.bus_wdata.value = value
        await RisingEdge(dut.hclk)
        await FallingEdge(dut.hclk)
        dut.bus_valid.value = 0
        dut.bus_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.hclk)
        dut.bus_valid.value = 1
        dut.bus_write.value = 0
        dut.bus_addr.value = self.base + address
        await RisingEdge(dut.hclk)
        await FallingEdge(dut.hclk)
        dut.bus_valid.value = 0
        return int(dut.bus_rdata.value)

    async def status(self):
        return Status(await self.read(STATUS))

    async def reads(self, cycles, address=STATUS):
        """Read every cycle for cycles cycles. Returns (access time, status, half) of each read."""
        dut = self.dut
        await FallingEdge(dut.hclk)
        dut.bus_valid.value = 1
        dut.bus_write.value = 0
        dut.bus_addr.value = self.base + address
        seen = []
        try:
            for _ in range(cycles):
                await RisingEdge(dut.hclk)
                access = now_ps()
                await FallingEdge(dut.hclk)
                seen.append((access, Status(int(dut.bus_rdata.value)), int(dut.half.value)))
        finally:
            dut.bus_valid.value = 0
        return seen

    async def poll(self, predicate, limit_cycles, address=STATUS, seen=None):
        """Read every cycle until predicate(Status) holds. Returns the status, its access time and the one before.

        Every read goes into seen, when given, as (access time, status, half).
        """
        dut = self.dut
        await FallingEdge(dut.hclk)
        dut.bus_valid.value = 1
        dut.bus_write.value = 0
        dut.bus_addr.value = self.base + address
        previous = None
        try:
            for _ in range(limit_cycles):
                await RisingEdge(dut.hclk)
                access = now_ps()
                await FallingEdge(dut.hclk)
                status = Status(int(dut.bus_rdata.value))
                if seen is not None:
                    seen.append((access, status, int(dut.half.value)))
                if predicate(status):
                    return status, access, previous
                previous = access
        finally:
            dut.bus_valid.value = 0
        raise AssertionError(f"status still {status} after {limit_cycles} hclk cycles")


# WORD CLOCK

class WordClock:
    """The lane's word clock, which follows half from the next rising wclk edge on.

    design_wclk is the controller's own wclk port, on which the period is measured.
    """

    def __init__(self, dut, design_wclk):
        self.dut = dut
        self.design_wclk = design_wclk
        self.running = False
        self.period = WCLK_FULL_PS
        self.harnesses = []                   # lanes whose models hear of each half change

    def start(self, period_ps=None):
        self.period = period_ps or self.period
        self.dut.wclk_half_ps.value = self.period // 2
        self.dut.wclk_run.value = 1
        self.running = True

    def stop(self, level):
        self.dut.wclk_stop_level.value = level
        self.dut.wclk_run.value = 0
        self.running = False

    async def measured_period(self, edges=MEASURED_EDGES):
        """Mean period in ps over a number of rising edges at the controller's wclk port."""
        await RisingEdge(self.design_wclk)
        first = now_ps()
        for _ in range(edges):
            await RisingEdge(self.design_wclk)
        return (now_ps() - first) / edges

    async def watch_half(self):
        dut = self.dut
        while True:
            await ValueChange(dut.half)
            if not dut.half.value.is_resolvable:
                continue
            half = int(dut.half.value)
            for harness in self.harnesses:
                harness.lane.half_changed(now_ps())
            period = WCLK_HALF_PS if half else WCLK_FULL_PS
            if self.running:
                await RisingEdge(dut.wclk)
            self.period = period
            dut.wclk_half_ps.value = period // 2


# HARNESS

class Harness:
    """One lane's controls, comparator and far end around its model.

    suffix names the lane's ports (d0, idle0 ... on pair_ctrl) and bank its registers.
    """

    def __init__(self, dut, lane, suffix="", bank=0, clock=None):
        self.dut = dut
        self.suffix = suffix
        self.bus = HostBus(dut, bank)
        self.lane = lane
        self.control_word = CTRL_RESET
        self.clock = clock or WordClock(dut, dut.lane.wclk)
        self.clock.harnesses.append(self)
        self.strobes = []                     # (controls, cmpout) of every strobe
        self.words = []                       # (capture time, word sent, word received)
        self.collector = None
        self.idle_rose = []
        self.idle_fell = []
        self.ports = {}

    def port(self, name):
        if name not in self.ports:
            self.ports[name] = getattr(self.dut, name + self.suffix)
        return self.ports[name]

    @property
    def word_period(self):
        return self.clock.period

    @property
    def word_clock_running(self):
        return self.clock.running

    async def start(self, word_clock_level=None):
        dut = self.dut
        self.bus.idle()
        self.port("cmpout").value = 0
        dut.hrst_n.value = 0
        dut.wclk_half_ps.value = WCLK_FULL_PS // 2
        if word_clock_level is None:
            self.start_word_clock(WCLK_FULL_PS)
        else:
            self.stop_word_clock(word_clock_level)
        self.start_lane()
        cocotb.start_soon(self.clock.watch_half())

    def start_lane(self):
        cocotb.start_soon(self.comparator())
        cocotb.start_soon(self.watch_idle())

    def resume(self):
        """Starts the lane's watchers again in a later test, which begins without the tasks of the one before."""
        self.collector = None
        self.start_lane()

    # WORD CLOCK

    def start_word_clock(self, period_ps=None):
        self.clock.start(period_ps)

    def stop_word_clock(self, level):
        self.clock.stop(level)

    # LANE MODEL

    def controls(self, index):
        d = self.port("d")
        word = int(d.value) if d.value.is_resolvable else 0
        # The strobe has no fixed phase to the data, so successive strobes take the main and post
        # bits from positions that walk through the word.
        k = 1 + index % 15
        value = {name: int(self.port(name).value) for name in ("idle", "post", "calmask", "offset", "tap",
                                                                "cmptrim", "cmpswap")}
        return Controls(idle=value["idle"], post=value["post"], calmask=value["calmask"],
                        offset=signed_code(value["offset"]), tap=signed_code(value["tap"]),
                        cmptrim=signed_code(value["cmptrim"]), swap=value["cmpswap"],
                        main_bit=(word >> k) & 1, post_bit=(word >> (k - 1)) & 1)

    async def comparator(self):
        cmpclk, cmpout = self.port("cmpclk"), self.port("cmpout")
        while True:
            await RisingEdge(cmpclk)
            await ReadOnly()
            controls = self.controls(len(self.strobes))
            decision = self.lane.decision(controls)
            self.strobes.append((controls, decision))
            await Timer(COMPARATOR_DELAY_PS, "ps")
            cmpout.value = decision

    async def watch_idle(self):
        port = self.port("idle")
        while True:
            await ValueChange(port)
            if not port.value.is_resolvable:
                continue
            idle = int(port.value)
            self.lane.idle_changed(now_ps(), idle)
            (self.idle_rose if idle else self.idle_fell).append(now_ps())

    def collect_words(self, on):
        # Words are sampled only on request, because a Python wake-up on every wclk edge costs
        # more than the logic simulation.
        if on and self.collector is None:
            self.words.clear()
            self.collector = cocotb.start_soon(self.far_end())
        elif not on and self.collector is not None:
            self.collector.cancel()
            self.collector = None

    async def far_end(self):
        """The lane captures d on the rising wclk edge, so d is sampled half a cycle earlier."""
        wclk, d, idle = self.dut.wclk, self.port("d"), self.port("idle")
        while True:
            await FallingEdge(wclk)
            word = int(d.value)
            capture = now_ps() + self.word_period // 2
            received = self.lane.far_end_word(capture, word, int(idle.value))
            self.words.append((capture, word, received))

    # SEQUENCES

    async def reset(self, cycles=10):
        self.dut.hrst_n.value = 0
        await ClockCycles(self.dut.hclk, cycles)
        await FallingEdge(self.dut.hclk)
        self.dut.hrst_n.value = 1
        self.control_word = CTRL_RESET
        await ClockCycles(self.dut.hclk, 4)

    async def control(self, start=False, ratio=None, half=None, idle=None, prbs=None, pattern=None):
        word = self.control_word
        index = None if ratio is None else RATIO_INDEX[float(ratio)]
        pattern = None if pattern is None else PATTERN_INDEX[pattern]
        for value, shift, width in ((index, 1, 2), (half, 3, 1), (idle, 4, 1), (prbs, 5, 1), (pattern, 6, 2)):
            if value is not None:
                word = (word & ~(((1 << width) - 1) << shift)) | (int(value) << shift)
        self.control_word = word
        await self.bus.write(CTRL, word | int(start))

    async def bring_up(self, ratio=2.0, limit_us=1000):
        """Start and wait for valid words in RUN, or for FAIL, polling every 20 hclk cycles."""
        await self.control(start=True, ratio=ratio)
        for _ in range(limit_us * 1000 // (20 * HCLK_NS)):
            status = await self.bus.status()
            if status.state == "FAIL" or (status.state == "RUN" and status.words_valid):
                return status
            await ClockCycles(self.dut.hclk, 20)
        raise AssertionError(f"bring-up still in {status.state} after {limit_us} us")

    async def wait_state(self, state, limit_cycles=100_000, step=4):
        for _ in range(limit_cycles // step):
            status = await self.bus.status()
            if status.state == state:
                return status
            await ClockCycles(self.dut.hclk, step)
        raise AssertionError(f"state {state} not reached, still {status.state}")

    async def codes(self):
        return {"offset": code_fields(OFFSET, await self.bus.read(OFFSET)),
                "tap": code_fields(TAP, await self.bus.read(TAP)),
                "cmptrim": code_fields(CMPTRIM, await self.bus.read(CMPTRIM))}

    def unknown_outputs(self):
        """Output bits that are X or Z."""
        count = 0
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            count += sum(ch not in "01" for ch in text)
        return count

    def parked(self):
        return int(self.port("idle").value) == 1 and int(self.port("cmpclk").value) == 0

    def decisions(self, first=0):
        return scoreboard.group_decisions(self.strobes[first:])

    def sent_words(self, since_ps, words):
        """The first words of d captured at or after since_ps, as lane_ctrl sent them."""
        chosen = [word for capture, word, _ in self.words if capture >= since_ps][:words]
        if len(chosen) < words:
            raise AssertionError(f"only {len(chosen)} words were sent after {since_ps} ps")
        return chosen

    def received_bits(self, since_ps, words):
        chosen = [received for capture, _, received in self.words if capture >= since_ps][:words]
        if len(chosen) < words:
            raise AssertionError(f"only {len(chosen)} words reached the far end after {since_ps} ps")
        return scoreboard.word_bits(chosen)


# RESULTS

def parameter_files():
    files = [Path(p) for p in os.environ.get("LANE_PARAMS", "").split(os.pathsep) if p]
    if not files:
        raise ValueError("LANE_PARAMS names no parameter file")
    return files


def load_lane(path, noise_seed=NOISE_SEED):
    return Lane(params.load(path), noise_seed)


def write_result(record):
    path = Path(os.environ["LANE_RESULTS"])
    records = json.loads(path.read_text()) if path.exists() else []
    records.append(record)
    path.write_text(json.dumps(records, indent=1) + "\n")
