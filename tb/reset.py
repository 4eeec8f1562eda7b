import os

import cocotb
from cocotb.triggers import Timer

from tb.bench import Harness, load_lane, write_result
from tb.cases import case_file


def check(harness, when, checks):
    unknown = harness.unknown_outputs()
    checks.append({"when": when, "unknown_outputs": unknown, "parked": unknown == 0 and harness.parked()})


@cocotb.test(timeout_time=500, timeout_unit="us")
async def reset_with_word_clock_stopped(dut):
    level = int(os.environ["WCLK_STOPPED_LEVEL"])
    harness = Harness(dut, load_lane(case_file("lane_typical.json")))
    checks = []

    # from power-up, wclk never toggled
    await harness.start(word_clock_level=level)
    await Timer(200, "ns")
    check(harness, "reset from power-up", checks)
    dut.hrst_n.value = 1
    await Timer(1, "us")
    check(harness, "1 us after release", checks)

    # in calibration, then wclk stopped and reset asserted
    harness.start_word_clock()
    await Timer(1, "us")
    await harness.control(start=True)
    await harness.wait_state("OFFSET")
    harness.stop_word_clock(level)
    dut.hrst_n.value = 0
    await Timer(100, "ns")
    check(harness, "reset in OFFSET", checks)
    dut.hrst_n.value = 1
    await Timer(1, "us")
    check(harness, "1 us after release", checks)

    unknown = sum(c["unknown_outputs"] for c in checks)
    write_result({"case": f"reset_wclk_stopped_{'high' if level else 'low'}", "unknown_outputs": unknown,
                  "checks": checks})
    assert unknown == 0, f"{unknown} output bits X or Z: {checks}"
    assert all(c["parked"] for c in checks), f"lane not parked: {checks}"
