import os

import cocotb

from model.lane import NOISE_SEED
from tb import procedures
from tb.bench import Harness, load_lane, parameter_files, write_result
from tb.pair import LANES, PairHarness


@cocotb.test(timeout_time=200, timeout_unit="ms")
async def calibrate(dut):
    files = parameter_files()
    harness = Harness(dut, load_lane(files[0]))
    await harness.start()

    for index, path in enumerate(files):
        harness.lane = load_lane(path)
        await harness.reset()
        first = len(harness.strobes)
        status = await harness.bring_up()
        decisions = harness.decisions(first)
        record = procedures.calibration_record(path, harness.lane, status, await harness.codes(), decisions)
        if index == 0 and os.environ.get("LANE_TRACE"):
            record["trace"] = procedures.trace_record(decisions)
        write_result(record)


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def modes(dut):
    path = parameter_files()[0]
    harness = Harness(dut, load_lane(path))
    await harness.start()
    await harness.reset()
    status = await harness.bring_up()
    assert status.state == "RUN", f"{path}: calibration ended in {status}, no mode cases run"
    write_result(await procedures.modes(harness))


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def calibrate_pair(dut):
    """Both lanes of pair_ctrl calibrate at once, lane n on the n-th parameter file. Lane 1's
    comparator noise has its own seed."""
    files = parameter_files()
    if len(files) != LANES:
        raise ValueError(f"LANE_PARAMS names {len(files)} parameter files, a pair takes {LANES}")
    pair = PairHarness(dut, [load_lane(path, NOISE_SEED + n) for n, path in enumerate(files)])
    await pair.start()
    await pair.reset()
    statuses = await pair.bring_up()
    for n, (path, harness, status) in enumerate(zip(files, pair.lanes, statuses)):
        decisions = harness.decisions()
        record = procedures.calibration_record(path, harness.lane, status, await harness.codes(), decisions)
        record["lane"] = n
        if os.environ.get("LANE_TRACE"):
            record["trace"] = procedures.trace_record(decisions)
        write_result(record)
