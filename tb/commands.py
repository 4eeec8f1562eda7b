import os

import cocotb

from tb import procedures
from tb.bench import Harness, load_lane, parameter_files, write_result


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
