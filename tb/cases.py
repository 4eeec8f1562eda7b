import functools
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, Timer

from model.lane import Controls, signed_code
from model.params import POST_ENABLES, RATIOS
from tb import procedures, scoreboard
from tb.bench import (BIAS, CALCOUNT, CLOCK, CMPTRIM, CTRL, HCLK_NS, ID, ID_VALUE, OFFSET, SETTLE, STATUS, STEP,
                      TAP, WAKE, Harness, load_lane, now_ps, write_result)

CASE_NAMES = []
CASE_LIMIT_US = 3000
CODE_TOLERANCE = 3          # codes against the noise-free reference, for 1 mV rms of comparator noise
OFFSET_RESIDUAL_MV = 2.0
RATIO_ERROR_LIMIT = 0.05
FAR_END_WORDS = 64
SYNCHRONISER_CYCLES = 8     # allowance on a time-out for the synchronisers and the status read


def case_file(name):
    return Path(os.environ["LANE_CASES"]) / name


def case(function):
    """A logic case: its record (name, note, figures) is written whether it passes or not."""
    CASE_NAMES.append(function.__name__)

    @functools.wraps(function)
    async def run(dut):
        record = {"case": function.__name__}
        try:
            await function(dut, record)
        except Exception as error:
            message = str(error).splitlines()[0][:200] if str(error) else ""
            record["note"] = message if isinstance(error, AssertionError) else f"{type(error).__name__} {message}"
            raise
        finally:
            write_result(record)

    return cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")(run)


async def ready(dut, parameter_file="lane_typical.json", word_clock_level=None):
    harness = Harness(dut, load_lane(case_file(parameter_file)))
    await harness.start(word_clock_level)
    await harness.reset()
    return harness


def output(harness, name):
    value = int(getattr(harness.dut, name).value)
    return signed_code(value) if name in ("offset", "tap", "cmptrim") else value


def assert_parked(harness, when):
    assert harness.parked(), (f"lane not parked {when}: idle {harness.dut.idle.value}, "
                              f"cmpclk {harness.dut.cmpclk.value}")


def assert_run_outputs(harness, codes, ratio):
    key = f"{ratio:g}"
    expected = {"idle": 0, "post": POST_ENABLES[ratio], "calmask": 0, "offset": codes["offset"][key],
                "tap": codes["tap"].get(key, 0), "cmptrim": codes["cmptrim"]["parked"], "cmpclk": 0}
    actual = {name: output(harness, name) for name in expected}
    assert actual == expected, f"RUN outputs at ratio {key}: {actual}, expected {expected}"


async def far_end_errors(harness, words=FAR_END_WORDS):
    harness.collect_words(True)
    await Timer((words + 4) * harness.word_period, "ps")
    harness.collect_words(False)
    bits = harness.received_bits(0, words)
    return scoreboard.prbs7_errors(bits), len(bits)


def check_calibration(harness, codes, record):
    """Codes against the logic's own searches (exact) and the noise-free model (within a tolerance)."""
    searches = scoreboard.group_searches(harness.decisions())
    failed = [s for s in searches if not s.found]
    assert not failed, f"{len(failed)} searches without a flip, first {failed[0].kind} at ratio {failed[0].ratio}"
    assert len(searches) == 32, f"{len(searches)} searches, expected 32"
    rebuilt = scoreboard.codes_from_searches(searches)
    for kind, values in rebuilt.items():
        assert codes[kind] == values, f"{kind} codes {codes[kind]} differ from the searches' {values}"

    reference = scoreboard.reference_codes(harness.lane)
    for kind, values in reference.items():
        for key, code in values.items():
            assert abs(codes[kind][key] - code) <= CODE_TOLERANCE, (
                f"{kind} code {codes[kind][key]} at {key} against {code} from the model")

    lane = harness.lane
    residuals = {f"{r:g}": lane.pad_mv(Controls(1, POST_ENABLES[r], 0, codes["offset"][f"{r:g}"], 0, 0, 0))
                 for r in RATIOS}
    errors = {key: lane.ratio_error(float(key), code) for key, code in codes["tap"].items()}
    record["offset_residual_mv"] = {k: round(v, 3) for k, v in residuals.items()}
    record["ratio_error"] = {k: round(v, 4) for k, v in errors.items()}
    worst_offset = max(residuals.values(), key=abs)
    worst_ratio = max(errors.values(), key=abs)
    record["note"] = f"offset left {worst_offset:+.2f} mV, ratio error {100 * worst_ratio:+.2f} % (model)"
    assert abs(worst_offset) <= OFFSET_RESIDUAL_MV, f"parked offset left after trim {worst_offset:.2f} mV"
    assert abs(worst_ratio) <= RATIO_ERROR_LIMIT, f"ratio error after trim {100 * worst_ratio:.2f} %"
    return searches


async def expect_clock_failure(harness, since_ps, record, after="the clock stopped"):
    """FAIL with code 1 and the lane parked within the CLOCK time-out after since_ps."""
    timeout = await harness.bus.read(CLOCK)
    limit = timeout + SYNCHRONISER_CYCLES
    status, access, _ = await harness.bus.poll(lambda s: s.state == "FAIL", limit + 100)
    latency = (access - since_ps) / (1000 * HCLK_NS)
    record["note"] = f"FAIL code {status.fail_code} {latency:.0f} hclk cycles after {after} (limit {limit})"
    assert status.fail_code == 1, f"fail code {status.fail_code}, expected 1 (no word clock)"
    assert latency <= limit, f"FAIL after {latency:.0f} hclk cycles, CLOCK time-out {timeout}"
    assert_parked(harness, "in FAIL")
    late = [t for t in harness.idle_rose if t > since_ps + 1000 * HCLK_NS * limit]
    assert not late, "idle rose after the time-out"
    await ClockCycles(harness.dut.hclk, 200)
    assert_parked(harness, "200 cycles into FAIL")


async def restart(harness, record):
    harness.start_word_clock()
    await Timer(1, "us")
    status = await harness.bring_up()
    assert status.state == "RUN", f"restart ended in {status}"
    record["note"] += ", restart to RUN"
    errors, bits = await far_end_errors(harness)
    assert errors == 0, f"{errors} bit errors in {bits} after the restart"


# BRING-UP AND CALIBRATION

@case
async def bring_up_to_run(dut, record):
    harness = await ready(dut)
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    assert status.fail_code == 0 and status.words_valid, f"status {status}"
    control = await harness.bus.read(CTRL)
    assert control == 0b100100, f"CTRL reads {control:#x} after start, start must clear itself"
    assert await harness.bus.read(CALCOUNT) == 1, "CALCOUNT is not 1 after one bring-up"

    codes = await harness.codes()
    record["codes"] = codes
    check_calibration(harness, codes, record)
    assert_run_outputs(harness, codes, 2.0)
    errors, bits = await far_end_errors(harness)
    record["note"] += f", {errors} PRBS7 errors in {bits} bits at the far end"
    assert errors == 0, f"{errors} PRBS7 errors in {bits} bits at the far end"


@case
async def comparator_offset_5mv_ratio_15(dut, record):
    harness = await ready(dut, "lane_comparator_plus5.json")
    status = await harness.bring_up(ratio=1.5)
    assert status.state == "RUN", f"bring-up ended in {status}"
    codes = await harness.codes()
    record["codes"] = codes
    check_calibration(harness, codes, record)
    assert_run_outputs(harness, codes, 1.5)
    errors, bits = await far_end_errors(harness)
    assert errors == 0, f"{errors} PRBS7 errors in {bits} bits"


@case
async def comparator_common_mode_shift_ratio_15(dut, record):
    harness = await ready(dut, "lane_comparator_common_mode.json")
    status = await harness.bring_up(ratio=1.5)
    assert status.state == "RUN", f"bring-up ended in {status}"
    codes = await harness.codes()
    record["codes"] = codes
    check_calibration(harness, codes, record)
    assert_run_outputs(harness, codes, 1.5)
    # 5 mV of extra offset is about four trim steps of 1.26 mV
    shift = codes["cmptrim"]["1.5"] - codes["cmptrim"]["parked"]
    record["note"] += f", ratio 1.5 trim {shift:+d} codes from parked"
    assert -6 <= shift <= -2, f"tap-configuration trim moved {shift} codes from the parked trim"


@case
async def tap_code_every_subset(dut, record):
    harness = await ready(dut, "lane_subset_mismatch.json")
    status = await harness.bring_up(ratio=3.0)
    assert status.state == "RUN", f"bring-up ended in {status}"
    codes = await harness.codes()
    searches = check_calibration(harness, codes, record)

    taps = [s for s in searches if s.kind == "tap" and s.ratio == 3.0]
    first_subset = taps[0].calmask
    first = [s.flip for s in taps if s.calmask == first_subset]
    assert len(first) == 2 and len(taps) == 4, f"ratio 3 tap searches: {len(taps)}"
    first_code = scoreboard.mean_code(sum(first), 2)
    every_code = codes["tap"]["3"]
    first_error = harness.lane.ratio_error(3.0, first_code)
    every_error = harness.lane.ratio_error(3.0, every_code)
    record["note"] = (f"ratio 3 error {100 * every_error:+.2f} % with every subset (code {every_code}), "
                      f"{100 * first_error:+.2f} % with the first subset alone (code {first_code})")
    assert abs(every_error) < abs(first_error), record["note"]


# CALIBRATION THAT CANNOT SUCCEED

async def expect_calibration_failure(dut, record, parameter_file, fail_code, fail_ratio):
    harness = await ready(dut, parameter_file)
    status = await harness.bring_up()
    record["note"] = repr(status)
    assert status.state == "FAIL", f"bring-up ended in {status}, expected FAIL"
    assert (status.fail_code, status.fail_ratio) == (fail_code, fail_ratio), (
        f"fail code {status.fail_code} ratio {status.fail_ratio}, expected {fail_code} ratio {fail_ratio}")
    assert_parked(harness, "in FAIL")
    strobes = len(harness.strobes)
    await Timer(2, "us")
    assert_parked(harness, "2 us into FAIL")
    assert len(harness.strobes) == strobes, "the comparator is strobed in FAIL"
    record["cal_fail_reported"] = True


@case
async def offset_out_of_reach(dut, record):
    await expect_calibration_failure(dut, record, "lane_offset_out_of_reach.json", 3, 3)


@case
async def comparator_trim_out_of_reach(dut, record):
    await expect_calibration_failure(dut, record, "lane_trim_out_of_reach.json", 2, 0)


@case
async def tap_out_of_reach(dut, record):
    await expect_calibration_failure(dut, record, "lane_tap_out_of_reach.json", 4, 1)


# WORD CLOCK AND RESET

@case
async def no_word_clock_at_bring_up(dut, record):
    harness = await ready(dut, word_clock_level=1)
    await harness.control(start=True)
    await expect_clock_failure(harness, now_ps(), record, after="start")
    status = await harness.bus.status()
    assert not status.clock_present, "STATUS reports a word clock that is not there"
    await restart(harness, record)


@case
async def word_clock_lost_in_offset(dut, record):
    harness = await ready(dut)
    await harness.control(start=True)
    await harness.wait_state("OFFSET")
    harness.stop_word_clock(1)
    await expect_clock_failure(harness, now_ps(), record)
    await restart(harness, record)


@case
async def word_clock_lost_in_run(dut, record):
    harness = await ready(dut)
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    harness.stop_word_clock(0)
    await expect_clock_failure(harness, now_ps(), record)
    await restart(harness, record)


@case
async def host_reset_held_1us(dut, record):
    harness = await ready(dut)
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"

    dut.hrst_n.value = 0
    await Timer(1, "ns")
    unknown = harness.unknown_outputs()
    assert_parked(harness, "1 ns into reset")
    await Timer(999, "ns")
    unknown += harness.unknown_outputs()
    assert_parked(harness, "1 us into reset")
    record["note"] = f"{unknown} output bits X or Z in reset"
    assert unknown == 0, record["note"]

    await Timer(HCLK_NS // 2, "ns")
    dut.hrst_n.value = 1
    await ClockCycles(dut.hclk, 4)
    harness.control_word = 0b100100
    values = {name: await harness.bus.read(address) for name, address in
              (("CTRL", CTRL), ("OFFSET", OFFSET), ("TAP", TAP), ("CMPTRIM", CMPTRIM),
               ("WAKE", WAKE), ("SETTLE", SETTLE), ("CALCOUNT", CALCOUNT))}
    expected = {"CTRL": 0b100100, "OFFSET": 0, "TAP": 0, "CMPTRIM": 0, "WAKE": 200, "SETTLE": 200, "CALCOUNT": 0}
    assert values == expected, f"registers after reset {values}"
    status = await harness.bus.status()
    assert status.state == "OFF" and status.fail_code == 0 and not status.words_valid, f"status {status} after reset"

    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up after reset ended in {status}"


# MODES

def mode_note(result):
    return (f"{result['case']} {result['bit_errors']} errors in {result['bits_checked']} bits, "
            f"CALCOUNT {result['calcount_change']:+d}")


@case
async def idle_exit(dut, record):
    harness = await ready(dut)
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    result = await procedures.idle_exit(harness)
    record["result"] = result
    record["note"] = mode_note(result)
    assert result["passed"], f"idle exit: {result}"


@case
async def rate_change_full_half_full(dut, record):
    harness = await ready(dut)
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    results = [await procedures.rate_change(harness, 1), await procedures.rate_change(harness, 0)]
    record["result"] = results
    record["note"] = "; ".join(mode_note(result) for result in results)
    for result in results:
        assert result["passed"], f"{result['case']}: {result}"


@case
async def slow_wake_and_settle(dut, record):
    harness = await ready(dut, "lane_slow_wake.json")
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    result = await procedures.modes(harness)
    record["result"] = result
    record["note"] = "; ".join(mode_note(mode) for mode in result["cases"])
    for mode in result["cases"]:
        assert mode["passed"], f"{mode['case']} with 1.5 us wake and settle: {mode}"


@case
async def ratio_change_in_run(dut, record):
    harness = await ready(dut)
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    codes = await harness.codes()
    assert len(set(codes["offset"].values())) == 4, f"offset codes {codes['offset']} not distinct, case void"
    strobes = len(harness.strobes)

    for ratio in (1.0, 1.5, 3.0, 2.0):
        await harness.control(ratio=ratio)
        await ClockCycles(dut.hclk, 4)
        assert_run_outputs(harness, codes, ratio)
        status = await harness.bus.status()
        assert status.state == "RUN" and status.words_valid, f"status {status} after ratio {ratio:g}"
    assert await harness.bus.read(CALCOUNT) == 1, "a ratio change started a calibration"
    assert len(harness.strobes) == strobes, "the comparator was strobed on a ratio change"
    record["note"] = f"offset codes {codes['offset']} applied within 4 hclk cycles"


# REGISTERS

@case
async def register_read_back(dut, record):
    harness = await ready(dut)
    bus = harness.bus
    assert await bus.read(ID) == ID_VALUE, "ID"
    resets = {CTRL: 0b100100, WAKE: 200, SETTLE: 200, OFFSET: 0, TAP: 0, CMPTRIM: 0, CALCOUNT: 0}
    for address, value in resets.items():
        read = await bus.read(address)
        assert read == value, f"register {address} resets to {read:#x}, expected {value:#x}"

    patterns = {OFFSET: (0x3F3F3F3F, (0x2A152A15, 0x15200B3F)),
                TAP: (0x3F3F3F00, (0x3F2A1500, 0x0B15203F)),
                CMPTRIM: (0x3F3F3F3F, (0x212A0B3F, 0x3F002A15)),
                WAKE: (0xFFFF, (0x1234, 0xEDCB)),
                SETTLE: (0xFFFF, (0xA5A5, 0x5A5A)),
                CLOCK: (0xFFFF, (0x0FF0, 0xF00F)),
                BIAS: (0xFFFF, (0x3C3C, 0xC3C3)),
                STEP: (0xFFFFF, (0x54321, 0xABCDE))}
    for address, (mask, values) in patterns.items():
        for value in values:
            await bus.write(address, value)
            read = await bus.read(address)
            assert read & mask == value & mask, f"register {address}: wrote {value:#x}, read {read:#x}"
    assert await bus.read(TAP) & 0x3F == 0, "TAP[5:0] must read 0"

    for address in (STATUS, CALCOUNT, ID):
        before = await bus.read(address)
        await bus.write(address, 0xFFFFFFFF)
        after = await bus.read(address)
        assert after == before, f"read-only register {address} changed from {before:#x} to {after:#x}"

    await bus.write(CTRL, 0b011110)
    read = await bus.read(CTRL)
    assert read == 0b011110, f"CTRL wrote 0x1e, read {read:#x}"
