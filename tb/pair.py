import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from tb.bench import CTRL_RESET, HCLK_NS, STATUS, WCLK_FULL_PS, Harness, Status, WordClock, now_ps

LANES = 2
LANE_OUTPUTS = ("d", "idle", "post", "calmask", "offset", "tap", "cmptrim", "cmpclk", "cmpswap")
SHARED_OUTPUTS = ("bus_rdata", "half")
CALIBRATING = ("WAIT_CLOCK", "BIAS_WAIT", "CMP_TRIM", "OFFSET", "TAP")


class PairHarness:
    """pair_ctrl around two lane models on one word clock. Lane n has ports with suffix n and
    register bank n; the shared registers (half, counts, ID) sit in bank 0."""

    def __init__(self, dut, lanes):
        if len(lanes) != LANES:
            raise ValueError(f"a pair takes {LANES} lane models, not {len(lanes)}")
        self.dut = dut
        self.clock = WordClock(dut, dut.pair.wclk)
        self.lanes = [Harness(dut, lane, suffix=str(n), bank=n, clock=self.clock) for n, lane in enumerate(lanes)]
        self.bus = self.lanes[0].bus

    @property
    def word_period(self):
        return self.clock.period

    async def start(self, word_clock_level=None):
        dut = self.dut
        self.bus.idle()
        for harness in self.lanes:
            harness.port("cmpout").value = 0
        dut.hrst_n.value = 0
        dut.wclk_half_ps.value = WCLK_FULL_PS // 2
        if word_clock_level is None:
            self.clock.start(WCLK_FULL_PS)
        else:
            self.clock.stop(word_clock_level)
        for harness in self.lanes:
            harness.start_lane()
        cocotb.start_soon(self.clock.watch_half())

    def resume(self):
        for harness in self.lanes:
            harness.resume()
        cocotb.start_soon(self.clock.watch_half())

    async def reset(self):
        await self.lanes[0].reset()
        for harness in self.lanes[1:]:
            harness.control_word = CTRL_RESET

    async def rate(self, half):
        """CTRL.half lives in bank 0."""
        await self.lanes[0].control(half=half)

    async def writes(self, accesses):
        """Writes (lane, address, value) in consecutive hclk cycles, each in its lane's bank."""
        dut = self.dut
        await FallingEdge(dut.hclk)
        for lane, address, value in accesses:
            dut.bus_valid.value = 1
            dut.bus_write.value = 1
            dut.bus_addr.value = self.lanes[lane].bus.base + address
            dut.bus_wdata.value = value
            await RisingEdge(dut.hclk)
            await FallingEdge(dut.hclk)
        dut.bus_valid.value = 0
        dut.bus_write.value = 0

    async def statuses(self):
        return [await harness.bus.status() for harness in self.lanes]

    async def bring_up(self, ratio=2.0, lanes=(0, 1), limit_us=1000):
        """Starts the lanes one write after the other and waits until each shows valid words in RUN
        or FAIL, polling every 20 hclk cycles."""
        for n in lanes:
            await self.lanes[n].control(start=True, ratio=ratio)
        for _ in range(limit_us * 1000 // (20 * HCLK_NS)):
            statuses = [await self.lanes[n].bus.status() for n in lanes]
            if all(s.state == "FAIL" or (s.state == "RUN" and s.words_valid) for s in statuses):
                return statuses
            await ClockCycles(self.dut.hclk, 20)
        raise AssertionError(f"bring-up still in {[s.state for s in statuses]} after {limit_us} us")

    async def poll(self, predicate, limit_cycles, lanes=(0, 1), seen=None, also=(), every=1):
        """Reads the lanes' STATUS in turn, one read every few cycles, until predicate holds for each.

        Returns for each lane its first status that holds, that read's access time and the access
        time of the lane's last read before it. The lanes in also are read in turn with them until
        then. Every read goes into seen, when given, as (lane, access time, status, half).
        """
        waiting = list(lanes)
        found = {}
        before = {n: None for n in lanes}
        reads = self.read_statuses(lambda: waiting + list(also), limit_cycles // every, seen, every)
        async for lane, access, status in reads:
            if lane not in waiting:
                continue
            if predicate(status):
                found[lane] = (status, access, before[lane])
                waiting.remove(lane)
                if not waiting:
                    return [found[n] for n in lanes]
            else:
                before[lane] = access
        raise AssertionError(f"lanes {waiting} still without the awaited status after {limit_cycles} hclk cycles")

    async def reads(self, cycles, lanes=(0, 1), seen=None):
        """Reads the lanes' STATUS in turn for a number of cycles."""
        async for _ in self.read_statuses(lambda: list(lanes), cycles, seen):
            pass

    async def read_statuses(self, lanes, count, seen, every=1):
        dut = self.dut
        await FallingEdge(dut.hclk)
        dut.bus_write.value = 0
        try:
            for index in range(count):
                if every > 1:
                    dut.bus_valid.value = 0
                    await ClockCycles(dut.hclk, every - 1, rising=False)
                order = lanes()
                lane = order[index % len(order)]
                dut.bus_valid.value = 1
                dut.bus_addr.value = self.lanes[lane].bus.base + STATUS
                await RisingEdge(dut.hclk)
                access = now_ps()
                await FallingEdge(dut.hclk)
                status = Status(int(dut.bus_rdata.value))
                if seen is not None:
                    seen.append((lane, access, status, int(dut.half.value)))
                yield lane, access, status
        finally:
            dut.bus_valid.value = 0

    def unknown_outputs(self):
        """Output bits of pair_ctrl that are X or Z."""
        names = list(SHARED_OUTPUTS) + [f"{name}{n}" for n in range(LANES) for name in LANE_OUTPUTS]
        return sum(ch not in "01" for name in names for ch in str(getattr(self.dut, name).value))

    def parked(self):
        return all(harness.parked() for harness in self.lanes)
