import functools
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, First, Timer, ValueChange

from model.lane import Controls, signed_code
from model.params import POST_ENABLES, RATIOS
from tb import procedures, scoreboard
from tb.bench import (BIAS, CALCOUNT, CLOCK, CMPTRIM, CTRL, CTRL_RESET, HCLK_NS, ID, ID_VALUE, OFFSET, SETTLE, STATUS,
                      STEP, TAP, WAKE, WCLK_FULL_PS, WCLK_HALF_PS, Harness, load_lane, now_ps, write_result)
from tb.procedures import MODE_LIMIT_CYCLES, running_valid

CASE_NAMES = []
CASE_LIMIT_US = 3000
CODE_TOLERANCE = 3          # codes against the noise-free reference, for 1 mV rms of comparator noise
OFFSET_RESIDUAL_MV = 2.0
RATIO_ERROR_LIMIT = 0.05
FAR_END_WORDS = 64
WORDS_AFTER_VALID = 48      # checked from the last status read that showed the words not valid
STOP_NS = 100               # word-clock stop shorter than the watchdog window
RELOCK_WORDS = 3            # words of the 32:16 stage and the core word register made before a reload
EMPTY_HISTORY = {7: 0x00FFFFFF, 15: 0x0000FFFF, 31: 0}   # no one among each pattern's newest bits
IDLE_READS = 400            # status reads before idle is released, twice SETTLE at reset
START_CYCLES = 8            # allowance on the CLOCK time-out for the start write, the sequencer and the status read
STEP_TIMEOUT_CYCLES = 1500  # above an offset step (about 600 cycles), below the tap step of ratio 1.5 (about 3200)
WATCHDOG_TRIPS = 4          # TRIPS of lane_watchdog

# A lost word clock must reach FAIL within the watchdog's window (WINDOW of lane_watchdog) and its
# synchronisers: a round trip in flight when wclk stops (3), the sequencer and the status register
# (2) and the stop's place within an hclk cycle (1), with 2 cycles to spare.
WATCHDOG_WINDOW_CYCLES = 16
WATCHDOG_SYNCHRONISER_CYCLES = 8
CLOCK_LOSS_CYCLES = WATCHDOG_WINDOW_CYCLES + WATCHDOG_SYNCHRONISER_CYCLES


def case_file(name):
    return Path(os.environ["LANE_CASES"]) / name


def recorded(names, limit_us):
    """A decorator of logic cases whose record (name, note, figures) is written whether they pass or
    not, each name listed in names."""
    def decorate(function):
        names.append(function.__name__)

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

        return cocotb.test(timeout_time=limit_us, timeout_unit="us")(run)

    return decorate


case = recorded(CASE_NAMES, CASE_LIMIT_US)


async def ready(dut, parameter_file="lane_typical.json", word_clock_level=None):
    harness = Harness(dut, load_lane(case_file(parameter_file)))
    await harness.start(word_clock_level)
    await harness.reset()
    LEFT.update(harness=harness, file=parameter_file)
    return harness


# A mode case takes the lane as the case before it left it when the lane runs the same model with
# valid words at full speed and every register of reset, and brings it up itself otherwise, so
# that several cases share one calibration. Each case can run alone.
LEFT = {"harness": None, "file": None}
RESET_COUNTS = {WAKE: 200, SETTLE: 200, CLOCK: 1000, BIAS: 500, STEP: 10000}


async def left_running(parameter_file):
    harness = LEFT["harness"]
    if harness is None or LEFT["file"] != parameter_file:
        return None
    if harness.control_word != CTRL_RESET or harness.word_period != WCLK_FULL_PS or not harness.word_clock_running:
        return None
    if await harness.bus.read(CTRL) != CTRL_RESET or not running_valid(await harness.bus.status()):
        return None
    for address, value in RESET_COUNTS.items():
        if await harness.bus.read(address) != value:
            return None
    harness.resume()
    cocotb.start_soon(harness.clock.watch_half())
    return harness


async def running_lane(dut, parameter_file="lane_typical.json"):
    """The lane in RUN with valid words, left by the case before or brought up anew."""
    harness = await left_running(parameter_file)
    if harness is not None:
        return harness
    harness = await ready(dut, parameter_file)
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    return harness


def output(harness, name):
    value = int(harness.port(name).value)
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


async def expect_clock_failure(harness, since_ps, record, limit, after="the clock stopped"):
    """FAIL with code 1 and the lane parked within limit hclk cycles after since_ps."""
    status, access, _ = await harness.bus.poll(lambda s: s.state == "FAIL", limit + 1000)
    latency = (access - since_ps) / (1000 * HCLK_NS)
    record["note"] = f"FAIL code {status.fail_code} {latency:.1f} hclk cycles after {after} (limit {limit})"
    assert status.fail_code == 1, f"fail code {status.fail_code}, expected 1 (no word clock)"
    assert latency <= limit, f"FAIL after {latency:.1f} hclk cycles, limit {limit}"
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


async def collected_after(harness, since_ps, words):
    """Waits for words captured from since_ps on, then stops collecting."""
    while sum(1 for capture, _, _ in harness.words if capture >= since_ps) < words:
        await Timer(8 * harness.word_period, "ps")
    harness.collect_words(False)


async def end_of_tap_steps(harness):
    """Until the tap steps of ratio 3, the only ones with post 1111 and a calmask, have ended."""
    dut = harness.dut
    while not (int(dut.post.value) == POST_ENABLES[3.0] and int(dut.calmask.value) != 0):
        await First(ValueChange(dut.post), ValueChange(dut.calmask))
    while int(dut.calmask.value) != 0:
        await ValueChange(dut.calmask)


# BRING-UP AND CALIBRATION

@case
async def bring_up_to_run(dut, record):
    harness = await ready(dut)
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    assert status.fail_code == 0 and status.words_valid, f"status {status}"
    assert await harness.bus.read(CALCOUNT) == 1, "CALCOUNT is not 1 after one bring-up"

    # A CTRL write without start must not calibrate again.
    await harness.control()
    await ClockCycles(dut.hclk, await harness.bus.read(BIAS) + START_CYCLES)
    status = await harness.bus.status()
    calcount = await harness.bus.read(CALCOUNT)
    assert status.state == "RUN" and calcount == 1, f"{status}, CALCOUNT {calcount} after a CTRL write without start"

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


@case
async def words_valid_in_run_configuration(dut, record):
    harness = await ready(dut)
    errors = {}
    for ratio in RATIOS:
        await harness.control(start=True, ratio=ratio)
        # Words are collected from the end of the tap steps, before which no read can show them valid.
        await end_of_tap_steps(harness)
        harness.collect_words(True)
        status, _, before = await harness.bus.poll(lambda s: s.words_valid or s.state == "FAIL", MODE_LIMIT_CYCLES)
        assert status.state == "RUN" and before is not None, f"ratio {ratio:g}: bring-up ended in {status}"
        await collected_after(harness, before, WORDS_AFTER_VALID)
        errors[f"{ratio:g}"] = scoreboard.prbs7_errors(harness.received_bits(before, WORDS_AFTER_VALID))
    record["bit_errors"] = errors
    record["note"] = f"PRBS7 errors in the {WORDS_AFTER_VALID} words from the last read without valid words: {errors}"
    assert not any(errors.values()), record["note"]


# CALIBRATION THAT CANNOT SUCCEED

async def expect_calibration_failure(dut, record, parameter_file, fail_code, fail_ratio):
    harness = await ready(dut, parameter_file)
    status = await harness.bring_up()
    record["note"] = repr(status)
    await expect_parked_failure(harness, record, status, fail_code, fail_ratio)


async def expect_parked_failure(harness, record, status, fail_code, fail_ratio):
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


@case
async def step_time_out(dut, record):
    """STEP lies between the longest offset step and the tap step of ratio 1.5, which has ten
    searches and a trim, so the lane times out there with FAIL code 5."""
    harness = await ready(dut)
    await harness.bus.write(STEP, STEP_TIMEOUT_CYCLES)
    await harness.control(start=True)
    await harness.wait_state("TAP", step=1)
    entered = now_ps()
    status, access, _ = await harness.bus.poll(lambda s: s.state != "TAP", 2 * STEP_TIMEOUT_CYCLES)
    waited = (access - entered) / (1000 * HCLK_NS)
    record["note"] = f"{status} {waited:.0f} hclk cycles into TAP, STEP {STEP_TIMEOUT_CYCLES}"
    await expect_parked_failure(harness, record, status, 5, 1)
    assert STEP_TIMEOUT_CYCLES - 4 <= waited <= STEP_TIMEOUT_CYCLES + START_CYCLES, record["note"]


# WORD CLOCK AND RESET

@case
async def word_clock_present_after_four_trips(dut, record):
    """With wclk running through reset, the watchdog reports the clock present on the fourth
    answer back from the word clock domain, and counts no trip before its first request."""
    harness = Harness(dut, load_lane(case_file("lane_typical.json")))
    LEFT.update(harness=harness, file="lane_typical.json")
    await harness.start()
    await ClockCycles(dut.hclk, 10)
    watchdog = dut.lane.shared.watchdog
    assert int(watchdog.present.value) == 0, "the watchdog reports wclk in reset"

    await FallingEdge(dut.hclk)
    dut.hrst_n.value = 1
    answer, answers = int(watchdog.answer.value), 0
    for _ in range(4 * WATCHDOG_TRIPS):
        await First(ValueChange(watchdog.answer), ValueChange(watchdog.present))
        if int(watchdog.answer.value) != answer:
            answer, answers = int(watchdog.answer.value), answers + 1
        if int(watchdog.present.value):
            break
    status = await harness.bus.status()
    record["note"] = f"clock present after {answers} answers from the word clock domain, expected {WATCHDOG_TRIPS}"
    assert status.clock_present, f"STATUS {status} without the word clock"
    assert answers == WATCHDOG_TRIPS, record["note"]


@case
async def no_word_clock_at_bring_up(dut, record):
    harness = await ready(dut, word_clock_level=1)
    await harness.control(start=True)
    limit = await harness.bus.read(CLOCK) + START_CYCLES
    await expect_clock_failure(harness, now_ps(), record, limit, after="start")
    status = await harness.bus.status()
    assert not status.clock_present, "STATUS reports a word clock that is not there"
    await restart(harness, record)


@case
async def word_clock_lost_in_offset(dut, record):
    harness = await ready(dut)
    await harness.control(start=True)
    await harness.wait_state("OFFSET")
    harness.stop_word_clock(1)
    await expect_clock_failure(harness, now_ps(), record, CLOCK_LOSS_CYCLES)
    await restart(harness, record)


@case
async def word_clock_lost_in_run(dut, record):
    harness = await running_lane(dut)
    harness.stop_word_clock(0)
    await expect_clock_failure(harness, now_ps(), record, CLOCK_LOSS_CYCLES)
    await restart(harness, record)


async def stop_word_clock_briefly(harness, clear_history=False):
    """Holds wclk high for STOP_NS after a whole low phase, reading STATUS meanwhile and after.

    Returns the reads and the time at which the clock starts again.
    """
    dut = harness.dut
    await FallingEdge(dut.wclk)
    harness.stop_word_clock(1)
    stopped = now_ps()
    await Timer(harness.word_period, "ps")
    if clear_history:
        dut.lane.unit.core.history.value = 0
    reads = await harness.bus.reads(STOP_NS // HCLK_NS - 3)
    await Timer(stopped + 1000 * STOP_NS - now_ps(), "ps")
    harness.start_word_clock()
    restarted = now_ps()
    reads += await harness.bus.reads(2 * WATCHDOG_WINDOW_CYCLES)
    return [status for _, status, _ in reads], restarted


@case
async def word_clock_stop_100ns(dut, record):
    """A stop shorter than the watchdog window is no clock loss: the lane stays in RUN with valid
    words and the words go on as the recurrence. A history cleared in the stop reloads."""
    harness = await running_lane(dut)
    calcount = await harness.bus.read(CALCOUNT)

    harness.collect_words(True)
    await Timer(16 * harness.word_period, "ps")
    reads, _ = await stop_word_clock_briefly(harness)
    await collected_after(harness, 0, 16 + WORDS_AFTER_VALID)
    bits = scoreboard.word_bits([word for _, word, _ in harness.words])
    kept_errors = scoreboard.prbs7_errors(bits)

    harness.collect_words(True)
    more, restarted = await stop_word_clock_briefly(harness, clear_history=True)
    reads += more
    await collected_after(harness, restarted, WORDS_AFTER_VALID)
    relock = scoreboard.relock_word(harness.sent_words(restarted, WORDS_AFTER_VALID), 7)

    stopped_reads = [s for s in reads if not (s.state == "RUN" and s.words_valid and s.clock_present)]
    calcount_change = await harness.bus.read(CALCOUNT) - calcount
    record["note"] = (f"{len(reads) - len(stopped_reads)} of {len(reads)} reads RUN and valid, "
                      f"{kept_errors} PRBS7 errors in {len(bits)} bits across a stop, "
                      f"PRBS7 from word {relock} after a stop that cleared the history")
    assert not stopped_reads, f"{record['note']}; first read {stopped_reads[0]}"
    assert calcount_change == 0, "a short stop started a calibration"
    assert kept_errors == 0, record["note"]
    assert relock is not None and relock <= RELOCK_WORDS, record["note"]


@case
async def host_reset_held_1us(dut, record):
    harness = await running_lane(dut)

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
    harness = await running_lane(dut)
    result = await procedures.idle_exit(harness)
    record["result"] = result
    record["note"] = mode_note(result)
    assert result["passed"], f"idle exit: {result}"


@case
async def rate_change_full_half_full(dut, record):
    harness = await running_lane(dut)
    results = [await procedures.rate_change(harness, 1), await procedures.rate_change(harness, 0)]
    record["result"] = results
    record["note"] = "; ".join(mode_note(result) for result in results)
    for result in results:
        assert result["passed"], f"{result['case']}: {result}"


@case
async def second_rate_write_in_settle(dut, record):
    """half is written back while the clocks settle from the first write: the lane stays parked
    until the second change has settled and wakes once, at full speed."""
    harness = await running_lane(dut)
    entry = await procedures.mode_entry(harness)
    harness.collect_words(True)
    fell = len(harness.idle_fell)

    await harness.control(half=1)
    await harness.bus.poll(lambda s: s.state == "RATE", MODE_LIMIT_CYCLES)
    while int(dut.half.value) != 1:
        await ValueChange(dut.half)
    await harness.control(half=0)
    request = now_ps()
    _, valid_at, before = await harness.bus.poll(running_valid, MODE_LIMIT_CYCLES)
    period = await harness.clock.measured_period()
    result = await procedures.mode_exit(harness, "half_then_full_in_settle", entry,
                                        before if before is not None else request, {
                                            "half_applied": int(dut.half.value) == 0,
                                            "clock_period_ok": period == WCLK_FULL_PS,
                                            "woke_once": len(harness.idle_fell) - fell == 1,
                                            "settle_ps": valid_at - request})
    record["result"] = result
    record["note"] = f"{mode_note(result)}, idle fell {len(harness.idle_fell) - fell} times"
    assert result["passed"], f"{record['note']}: {result}"


async def rate_request_while_parked(harness, half, release_idle=False):
    """CTRL.half written while the lane is parked, and idle released after 400 reads if asked.

    Returns the reads up to the first valid one that show valid words at the old rate, whether
    RATE was seen, and the bit errors from the last read without valid words.
    """
    seen = []
    harness.collect_words(True)
    await harness.control(half=half)
    if release_idle:
        seen += await harness.bus.reads(IDLE_READS)
        await harness.control(idle=0)
    _, _, before = await harness.bus.poll(running_valid, MODE_LIMIT_CYCLES, seen=seen)
    await collected_after(harness, before, WORDS_AFTER_VALID)
    old_rate = [s for _, s, applied in seen if s.words_valid and applied != half]
    went_through_rate = any(s.state == "RATE" for _, s, _ in seen)
    errors = scoreboard.prbs7_errors(harness.received_bits(before, WORDS_AFTER_VALID))
    return old_rate, went_through_rate, errors


@case
async def rate_change_in_idle_and_wake(dut, record):
    harness = await running_lane(dut)
    calcount = await harness.bus.read(CALCOUNT)

    await harness.control(idle=1)
    await harness.bus.poll(lambda s: s.state == "IDLE", MODE_LIMIT_CYCLES)
    idle_old, idle_rate, idle_errors = await rate_request_while_parked(harness, 1, release_idle=True)
    half_period = await harness.clock.measured_period()

    await harness.control(idle=1)
    await harness.bus.poll(lambda s: s.state == "IDLE", MODE_LIMIT_CYCLES)
    await harness.control(idle=0)
    await harness.bus.poll(lambda s: s.state == "WAKE", MODE_LIMIT_CYCLES)
    wake_old, wake_rate, wake_errors = await rate_request_while_parked(harness, 0)

    calcount_change = await harness.bus.read(CALCOUNT) - calcount
    record["note"] = (f"half in IDLE: RATE {'seen' if idle_rate else 'not seen'}, {len(idle_old)} valid reads at "
                      f"full speed, {idle_errors} errors; full in WAKE: RATE {'seen' if wake_rate else 'not seen'}, "
                      f"{len(wake_old)} valid reads at half speed, {wake_errors} errors")
    assert idle_rate and wake_rate and not idle_old and not wake_old, record["note"]
    assert idle_errors == 0 and wake_errors == 0, record["note"]
    full_period = await harness.clock.measured_period()
    assert (half_period, full_period) == (WCLK_HALF_PS, WCLK_FULL_PS), (
        f"wclk periods {half_period} and {full_period} ps at the controller")
    assert calcount_change == 0, "a rate change started a calibration"


@case
async def ratio_change_in_run(dut, record):
    harness = await running_lane(dut)
    codes = await harness.codes()
    assert len(set(codes["offset"].values())) == 4, f"offset codes {codes['offset']} not distinct, case void"
    strobes = len(harness.strobes)
    calcount = await harness.bus.read(CALCOUNT)

    for ratio in (1.0, 1.5, 3.0, 2.0):
        await harness.control(ratio=ratio)
        await ClockCycles(dut.hclk, 4)
        assert_run_outputs(harness, codes, ratio)
        status = await harness.bus.status()
        assert status.state == "RUN" and status.words_valid, f"status {status} after ratio {ratio:g}"
    assert await harness.bus.read(CALCOUNT) == calcount, "a ratio change started a calibration"
    assert len(harness.strobes) == strobes, "the comparator was strobed on a ratio change"
    record["note"] = f"offset codes {codes['offset']} applied within 4 hclk cycles"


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
async def rate_settle_longer_than_wake(dut, record):
    """The model's clock settles 3.5 us after half switches, longer than WAKE, so the words are
    clean from the first valid read only if the lane waits out SETTLE in RATE."""
    harness = await ready(dut, "lane_slow_settle.json")
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    settle_ps = 1000 * harness.lane.timing().rate_settle_ns
    wake_ps = 1000 * HCLK_NS * await harness.bus.read(WAKE)
    assert settle_ps > wake_ps, "the model settles within WAKE, case void"

    results = [await procedures.rate_change(harness, 1), await procedures.rate_change(harness, 0)]
    record["result"] = results
    record["note"] = "; ".join(f"{mode_note(result)}, valid {result['settle_ps'] / 1e6:.2f} us after the write"
                               for result in results)
    for result in results:
        assert result["passed"], f"{result['case']} with a 3.5 us settle: {result}"
        assert result["settle_ps"] >= settle_ps, f"{result['case']}: valid before the clock settled: {result}"


# PATTERNS

async def pattern_check(dut, record, length, first_length):
    """The d stream against the pattern's recurrence, then a history without a one in the pattern's
    length, which must reload."""
    harness = await ready(dut)
    await harness.control(pattern=first_length)
    status = await harness.bring_up()
    assert status.state == "RUN", f"bring-up ended in {status}"
    harness.collect_words(True)
    since = now_ps()
    if length != first_length:
        await harness.control(pattern=length)
        _, _, since = await harness.bus.poll(running_valid, MODE_LIMIT_CYCLES)
        assert since is not None, f"words stayed valid from PRBS{first_length} to PRBS{length}"
    await collected_after(harness, since, WORDS_AFTER_VALID)
    bits = scoreboard.word_bits(harness.sent_words(since, WORDS_AFTER_VALID))
    errors = {other: scoreboard.prbs_errors(bits, other) for other in scoreboard.PATTERNS}

    harness.collect_words(True)
    await FallingEdge(dut.lane.cclk)
    cleared = now_ps()
    dut.lane.unit.core.history.value = EMPTY_HISTORY[length]
    await collected_after(harness, cleared, WORDS_AFTER_VALID)
    relock = scoreboard.relock_word(harness.sent_words(cleared, WORDS_AFTER_VALID), length)
    status = await harness.bus.status()

    record["bit_errors"] = errors
    record["note"] = (f"errors in {len(bits)} bits of d against PRBS7, 15, 31: {list(errors.values())}, "
                      f"PRBS{length} from word {relock} after its history was cleared")
    assert errors[length] == 0, record["note"]
    assert all(count > 0 for other, count in errors.items() if other != length), record["note"]
    assert relock is not None and relock <= RELOCK_WORDS, record["note"]
    assert running_valid(status), f"status {status} after the reload"


@case
async def pattern_prbs7(dut, record):
    await pattern_check(dut, record, 7, 31)


@case
async def pattern_prbs15(dut, record):
    await pattern_check(dut, record, 15, 15)


@case
async def pattern_prbs31(dut, record):
    await pattern_check(dut, record, 31, 7)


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

    for value in (0b011110, 0b10011110, 0b01000000):
        await bus.write(CTRL, value)
        read = await bus.read(CTRL)
        assert read == value, f"CTRL wrote {value:#x}, read {read:#x}"
