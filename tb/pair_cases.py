import os

import cocotb
from cocotb.triggers import ClockCycles, Timer

from model.lane import NOISE_SEED
from tb import procedures, scoreboard
from tb.bench import (BIAS, CALCOUNT, CLOCK, CMPTRIM, CTRL, CTRL_RESET, HCLK_NS, ID, OFFSET, SETTLE, STEP, WAKE,
                      WCLK_FULL_PS, WCLK_HALF_PS, load_lane, now_ps, write_result)
from tb.cases import (CLOCK_LOSS_CYCLES, FAR_END_WORDS, WORDS_AFTER_VALID, assert_run_outputs, case_file,
                      check_calibration, mode_note, recorded)
from tb.pair import CALIBRATING, PairHarness
from tb.procedures import MODE_LIMIT_CYCLES, running_valid

PAIR_CASE_NAMES = []
CASE_LIMIT_US = 3000
TYPICAL = "lane_typical.json"
SECOND = "lane_comparator_plus5.json"          # lane 1 with its own comparator offset, so its codes differ
OFFSET_OUT_OF_REACH = "lane_offset_out_of_reach.json"
SAME_WORDS_LIMIT = 0.25     # share of words that the lanes may send alike at the same time
HELD_READS = 400            # status reads with a lane held in idle after the other lane's rate change
CTRL_HALF = 1 << 3
PAIR_ID = 0x1A4E0002
CALIBRATION_READ_CYCLES = 4     # between status reads while a lane calibrates
SEARCHING = ("CMP_TRIM", "OFFSET", "TAP")
START_LIMIT_CYCLES = 200        # beyond SETTLE and WAKE for lane 0 with lane 1 started in PARK


# A pair case: its record is written whether it passes or not
pair_case = recorded(PAIR_CASE_NAMES, CASE_LIMIT_US)


async def ready(dut, files=(TYPICAL, SECOND), word_clock_level=None):
    lanes = [load_lane(case_file(name), NOISE_SEED + n) for n, name in enumerate(files)]
    pair = PairHarness(dut, lanes)
    await pair.start(word_clock_level)
    await pair.reset()
    LEFT.update(pair=pair, files=files)
    return pair


# A case takes the pair as the case before it left it when that is the state the case starts from,
# and brings it up itself otherwise, so that several cases share one calibration. Each case can
# run alone.
LEFT = {"pair": None, "files": None}


async def left_in(dut, files, expected):
    """The pair left by the case before, if it has these lane models and expected(statuses) holds."""
    pair = LEFT["pair"]
    if pair is None or LEFT["files"] != files:
        return None
    controls = [await harness.bus.read(CTRL) & ~CTRL_HALF for harness in pair.lanes]
    if controls != [CTRL_RESET] * len(controls) or not expected(await pair.statuses()):
        return None
    pair.resume()
    return pair


async def running_pair(dut, files=(TYPICAL, SECOND), new=False):
    """Both lanes in RUN with valid words and the control word of reset, half either way."""
    pair = None if new else await left_in(dut, files, lambda statuses: all(running_valid(s) for s in statuses))
    if pair is not None:
        return pair
    pair = await ready(dut, files)
    statuses = await pair.bring_up()
    for n, status in enumerate(statuses):
        assert status.state == "RUN", f"lane {n}: bring-up ended in {status}"
    return pair


def lane_failed(statuses):
    return running_valid(statuses[0]) and (statuses[1].state, statuses[1].fail_code, statuses[1].fail_ratio) == (
        "FAIL", 3, 3)


async def pair_with_failed_lane(dut):
    """Lane 0 in RUN and lane 1, whose raw offset is out of reach at ratio 3, in FAIL."""
    files = (TYPICAL, OFFSET_OUT_OF_REACH)
    pair = await left_in(dut, files, lane_failed)
    if pair is not None:
        return pair, await pair.statuses()
    pair = await ready(dut, files)
    return pair, await pair.bring_up()


async def far_end_errors(pair, lanes=(0, 1), words=FAR_END_WORDS):
    """PRBS7 errors of each lane's words at the far end, collected at the same time."""
    for n in lanes:
        pair.lanes[n].collect_words(True)
    await Timer((words + 4) * pair.word_period, "ps")
    errors = []
    for n in lanes:
        pair.lanes[n].collect_words(False)
        errors.append(scoreboard.prbs7_errors(pair.lanes[n].received_bits(0, words)))
    return errors


def collected_errors(harness):
    """PRBS7 errors over every word collected so far, which stops the collection."""
    harness.collect_words(False)
    return scoreboard.prbs7_errors(scoreboard.word_bits([received for _, _, received in harness.words]))


def states_seen(seen, lane):
    return {status.state for n, _, status, _ in seen if n == lane}


def other_rate(pair):
    return 1 - int(pair.dut.half.value)


# REGISTERS

@pair_case
async def pair_register_banks(dut, record):
    """Bank 1 holds lane 1's own registers, and the shared ones answer in bank 0 alone."""
    pair = await ready(dut)
    first, second = (harness.bus for harness in pair.lanes)
    assert await first.read(ID) == PAIR_ID, "ID in bank 0"
    for address in (ID, WAKE, SETTLE, CLOCK, BIAS, STEP):
        assert await second.read(address) == 0, f"shared register {address} answers in bank 1"
    for bus in (first, second):
        assert await bus.read(CTRL) == CTRL_RESET, "CTRL at reset"

    # half written in bank 1 is no request
    await second.write(CTRL, CTRL_RESET | CTRL_HALF)
    await ClockCycles(dut.hclk, 4)
    assert int(dut.half.value) == 0 and await second.read(CTRL) == CTRL_RESET, "half taken from bank 1"
    await first.write(CTRL, CTRL_RESET | CTRL_HALF)
    await ClockCycles(dut.hclk, 4)
    assert int(dut.half.value) == 1 and await first.read(CTRL) == CTRL_RESET | CTRL_HALF, "half not taken from bank 0"
    await first.write(CTRL, CTRL_RESET)

    writes = {OFFSET: (0x2A152A15, 0x15200B3F), CMPTRIM: (0x212A0B3F, 0x3F002A15), WAKE: (0x1234, 0x4321)}
    for address, (zero, one) in writes.items():
        await first.write(address, zero)
        await second.write(address, one)
        read = (await first.read(address), await second.read(address))
        expected = (zero, 0 if address == WAKE else one)
        assert read == expected, f"register {address} reads {read[0]:#x} and {read[1]:#x}, expected {expected}"
    record["note"] = "banks apart, half and the counts in bank 0 alone"


# BRING-UP

@pair_case
async def pair_both_lanes_to_run(dut, record):
    pair = await running_pair(dut, new=True)
    notes = []
    for n, harness in enumerate(pair.lanes):
        status = await harness.bus.status()
        assert status.words_valid and status.fail_code == 0, f"lane {n}: status {status}"
        assert await harness.bus.read(CALCOUNT) == 1, f"lane {n}: CALCOUNT is not 1 after one bring-up"
        codes = await harness.codes()
        lane_record = {}
        check_calibration(harness, codes, lane_record)
        assert_run_outputs(harness, codes, 2.0)
        record[f"codes{n}"] = codes
        notes.append(f"lane {n} {lane_record['note']}")

    errors = await far_end_errors(pair)
    sent = [[word for _, word, _ in harness.words[:FAR_END_WORDS]] for harness in pair.lanes]
    alike = sum(a == b for a, b in zip(*sent)) / FAR_END_WORDS
    record["note"] = "; ".join(notes) + (f"; PRBS7 errors {errors} in {16 * FAR_END_WORDS} bits, "
                                          f"{alike:.0%} of words alike")
    assert errors == [0, 0], record["note"]
    assert record["codes0"] != record["codes1"], "both lanes hold the same codes from different models"
    assert alike <= SAME_WORDS_LIMIT, f"the lanes send the same word {alike:.0%} of the time"


# IDLE

@pair_case
async def pair_idle_exit_each_lane(dut, record):
    """Each lane leaves idle while the other one sends."""
    pair = await running_pair(dut)
    notes = []
    for quiet, busy in ((1, 0), (0, 1)):
        sender = pair.lanes[busy]
        sender.collect_words(True)
        rose = len(sender.idle_rose)
        result = await procedures.idle_exit(pair.lanes[quiet], name=f"idle_exit_lane{quiet}")
        errors = collected_errors(sender)
        status = await sender.bus.status()
        record[f"lane{quiet}"] = result
        notes.append(f"lane {quiet} {result['bit_errors']} errors in {result['bits_checked']} bits from the first "
                     f"valid read, lane {busy} {errors} errors in {16 * len(sender.words)} bits meanwhile")
        assert result["passed"], f"lane {quiet} idle exit: {result}"
        assert errors == 0 and len(sender.idle_rose) == rose, f"lane {busy} disturbed: {notes[-1]}"
        assert running_valid(status), f"lane {busy} status {status} after lane {quiet}'s idle exit"
    record["note"] = "; ".join(notes)


# RATE

async def rate_change(pair, half, lanes=(0, 1), others=(), seen=None):
    """CTRL.half to a new value with lanes running. Returns each lane's mode result. The lanes in
    others are read in turn with them, into seen."""
    seen = [] if seen is None else seen
    entries = {n: await procedures.mode_entry(pair.lanes[n]) for n in lanes}
    rose = {n: len(pair.lanes[n].idle_rose) for n in lanes}
    for n in lanes:
        pair.lanes[n].collect_words(True)
    await pair.rate(half)
    request = now_ps()
    found = await pair.poll(running_valid, MODE_LIMIT_CYCLES, lanes=lanes, seen=seen, also=others)
    expected_period = WCLK_HALF_PS if half else WCLK_FULL_PS
    period = await pair.clock.measured_period()
    results = {}
    for n, (_, valid_at, before) in zip(lanes, found):
        harness = pair.lanes[n]
        first_valid = before if before is not None else request
        extra = {"went_through_rate": "RATE" in states_seen(seen, n),
                 "parked_in_rate": len(harness.idle_rose) > rose[n],
                 "half_applied": int(pair.dut.half.value) == int(half),
                 "clock_period_ok": period == expected_period,
                 "wclk_period_ps": period,
                 "settle_ps": valid_at - request}
        name = f"lane{n}_to_{'half' if half else 'full'}"
        results[n] = await procedures.mode_exit(harness, name, entries[n], first_valid, extra)
    return results


@pair_case
async def pair_rate_change_both_lanes(dut, record):
    pair = await running_pair(dut)
    notes = []
    for _ in range(2):
        results = await rate_change(pair, other_rate(pair))
        record.setdefault("results", []).append(results)
        notes += [mode_note(result) for result in results.values()]
        failed = [result["case"] for result in results.values() if not result["passed"]]
        assert not failed, f"{', '.join(failed)}: {results}"
    record["note"] = "; ".join(notes)


@pair_case
async def pair_rate_change_with_lane_held_idle(dut, record):
    """Lane 1 held in idle by the host stays parked through lane 0's rate change, and wakes at the
    new rate when the host lets it."""
    pair = await running_pair(dut)
    held = pair.lanes[1]
    await held.control(idle=1)
    await pair.poll(lambda s: s.state == "IDLE", MODE_LIMIT_CYCLES, lanes=(1,))
    fell = len(held.idle_fell)

    seen = []
    half = other_rate(pair)
    results = await rate_change(pair, half, lanes=(0,), others=(1,), seen=seen)
    await pair.reads(HELD_READS, lanes=(1,), seen=seen)
    states = states_seen(seen, 1)
    held_fell = len(held.idle_fell) - fell
    record["result"] = results[0]
    note = f"{mode_note(results[0])}; lane 1 read as {sorted(states)}, idle fell {held_fell} times"
    record["note"] = note
    assert results[0]["passed"], f"lane 0: {results[0]}"
    assert states <= {"IDLE", "RATE"} and held_fell == 0 and held.parked(), note

    # The held lane wakes at the new rate, with no valid read before it.
    entry = await procedures.mode_entry(held)
    held.collect_words(True)
    await held.control(idle=0)
    request = now_ps()
    wake = []
    (_, valid_at, before), = await pair.poll(running_valid, MODE_LIMIT_CYCLES, lanes=(1,), seen=wake)
    result = await procedures.mode_exit(held, f"lane1_wake_at_{'half' if half else 'full'}", entry,
                                        before if before is not None else request,
                                        {"half_applied": int(dut.half.value) == half, "wake_ps": valid_at - request})
    record["wake"] = result
    record["note"] = f"{note}; {mode_note(result)}"
    assert result["passed"], f"lane 1 wake at the new rate: {result}"


@pair_case
async def pair_start_in_rate_park(dut, record):
    """half is written and lane 1 started in the next hclk cycle, with the shared part in PARK:
    lane 0 changes rate as it would alone, and lane 1 waits in BIAS_WAIT and calibrates at the
    new rate."""
    pair = await running_pair(dut)
    first, second = pair.lanes
    settle, wake = await first.bus.read(SETTLE), await first.bus.read(WAKE)
    half = other_rate(pair)
    entry = await procedures.mode_entry(first)
    rose = len(first.idle_rose)
    first.collect_words(True)

    first.control_word = first.control_word & ~CTRL_HALF | half * CTRL_HALF
    await pair.writes([(0, CTRL, first.control_word), (1, CTRL, second.control_word | 1)])
    request = now_ps()
    seen = []
    (_, valid_at, before), = await pair.poll(running_valid, MODE_LIMIT_CYCLES, lanes=(0,), also=(1,), seen=seen)
    period = await pair.clock.measured_period()
    result = await procedures.mode_exit(first, f"lane0_to_{'half' if half else 'full'}", entry,
                                        before if before is not None else request, {
                                            "went_through_rate": "RATE" in states_seen(seen, 0),
                                            "parked_in_rate": len(first.idle_rose) > rose,
                                            "half_applied": int(dut.half.value) == half,
                                            "clock_period_ok": period == (WCLK_HALF_PS if half else WCLK_FULL_PS),
                                            "settle_ps": valid_at - request})
    limit_ps = 1000 * HCLK_NS * (settle + wake + START_LIMIT_CYCLES)
    note = f"{mode_note(result)}, lane 0 valid {result['settle_ps'] / 1e6:.2f} us after the writes"
    record["result"] = result
    record["note"] = note
    assert result["passed"], f"lane 0: {result}"
    assert result["settle_ps"] <= limit_ps, f"{note}, limit {limit_ps / 1e6:.2f} us"

    # Lane 1 is followed into its first search only, because its calibration runs as in any other
    # bring-up once it has begun at a steady rate.
    await pair.poll(lambda s: s.state in SEARCHING, MODE_LIMIT_CYCLES, lanes=(1,), also=(0,), seen=seen)
    early = [access for lane, access, s, applied in seen if lane == 1 and s.state in SEARCHING and applied != half]
    calcount = await second.bus.read(CALCOUNT)
    status = await first.bus.status()
    record["note"] = (f"{note}; lane 1 {len(early)} reads calibrating at the old rate, CALCOUNT {calcount}, "
                      f"lane 0 {status}")
    assert not early and calcount == 2 and running_valid(status), record["note"]


# CALIBRATION THAT CANNOT SUCCEED ON ONE LANE

@pair_case
async def pair_lane_fails_calibration(dut, record):
    """Lane 1's raw offset is out of reach at ratio 3: it parks in FAIL while lane 0 reaches RUN."""
    pair = await ready(dut, (TYPICAL, OFFSET_OUT_OF_REACH))
    first, second = pair.lanes
    statuses = await pair.bring_up()
    record["note"] = f"lane 0 {statuses[0]}, lane 1 {statuses[1]}"
    assert statuses[0].state == "RUN" and statuses[0].words_valid, record["note"]
    assert statuses[1].state == "FAIL", record["note"]
    assert (statuses[1].fail_code, statuses[1].fail_ratio) == (3, 3), f"expected fail code 3 ratio 3: {record['note']}"
    lane_record = {}
    check_calibration(first, await first.codes(), lane_record)

    assert second.parked(), "lane 1 not parked in FAIL"
    strobes = len(second.strobes)
    errors, = await far_end_errors(pair, lanes=(0,))
    await Timer(2, "us")
    assert second.parked(), "lane 1 not parked 2 us into FAIL"
    assert len(second.strobes) == strobes, "lane 1's comparator is strobed in FAIL"
    status = await second.bus.status()
    assert status.state == "FAIL" and status.fail_code == 3, f"lane 1 left FAIL: {status}"
    record["note"] += f"; lane 0 {lane_record['note']}, {errors} PRBS7 errors in {16 * FAR_END_WORDS} bits"
    assert errors == 0, record["note"]
    record["cal_fail_reported"] = True


@pair_case
async def pair_rate_change_with_lane_in_fail(dut, record):
    """Lane 1 in FAIL stays there, parked and with its fail code, while lane 0 changes rate."""
    pair, statuses = await pair_with_failed_lane(dut)
    assert lane_failed(statuses), f"bring-up ended in {statuses}"
    failed = pair.lanes[1]
    calcount = await failed.bus.read(CALCOUNT)
    strobes, fell = len(failed.strobes), len(failed.idle_fell)

    seen = []
    results = await rate_change(pair, other_rate(pair), lanes=(0,), others=(1,), seen=seen)
    states = states_seen(seen, 1)
    status = await failed.bus.status()
    record["result"] = results[0]
    record["note"] = (f"{mode_note(results[0])}; lane 1 read as {sorted(states)}, "
                      f"now {status}, idle fell {len(failed.idle_fell) - fell} times")
    assert results[0]["passed"], f"lane 0: {results[0]}"
    assert states == {"FAIL"}, record["note"]
    assert (status.state, status.fail_code, status.fail_ratio) == ("FAIL", 3, 3), record["note"]
    assert len(failed.idle_fell) == fell and failed.parked(), record["note"]
    assert len(failed.strobes) == strobes and await failed.bus.read(CALCOUNT) == calcount, (
        "lane 1 was strobed or calibrated by the rate change")


# RATE REQUEST IN CALIBRATION

@pair_case
async def pair_rate_request_waits_for_calibration(dut, record):
    """Half is requested while both lanes calibrate, lane 1 started late: half switches only once
    both are out of calibration, and each lane's calibration ends as it would alone."""
    pair = await ready(dut)
    first, second = pair.lanes
    await first.control(start=True)
    await pair.poll(lambda s: s.state == "TAP", MODE_LIMIT_CYCLES, lanes=(0,))
    await second.control(start=True)
    await pair.poll(lambda s: s.state == "OFFSET", MODE_LIMIT_CYCLES, lanes=(1,))
    await pair.rate(1)
    request = now_ps()

    # Words are collected only from the end of calibration, because a wake-up on every wclk edge
    # through calibration would cost more than the logic simulation.
    seen = []
    for lane, other in ((0, 1), (1, 0)):
        await pair.poll(lambda s: s.state not in CALIBRATING, 100_000, lanes=(lane,), seen=seen, also=(other,),
                        every=CALIBRATION_READ_CYCLES)
    for harness in pair.lanes:
        harness.collect_words(True)
    found = await pair.poll(running_valid, MODE_LIMIT_CYCLES, seen=seen)

    # Each lane's calibration must run to its end as it would alone, and half may switch only after
    # the last read that still showed a lane calibrating.
    notes = []
    for n, harness in enumerate(pair.lanes):
        lane_record = {}
        check_calibration(harness, await harness.codes(), lane_record)
        assert await harness.bus.read(CALCOUNT) == 1, f"lane {n} calibrated more than once"
        notes.append(f"lane {n} {lane_record['note']}")

    calibrating = [access for _, access, s, _ in seen if s.state in CALIBRATING]
    last_calibrating = max(calibrating, default=request)
    waited = [access for lane, access, s, _ in seen if lane == 0 and s.state == "RUN" and access < last_calibrating]
    early = [access for _, access, _, half in seen if half and access <= last_calibrating]
    parked = [t for t in first.idle_rose + second.idle_rose if request <= t <= last_calibrating]
    record["note"] = (f"calibration ended {(last_calibrating - request) / 1e6:.1f} us after the request, lane 0 "
                      f"waited {len(waited)} reads in RUN, {len(early)} reads with half switched before")
    assert not early and not parked, record["note"]
    assert waited, f"lane 0 ended its calibration last, case void: {record['note']}"
    for n in (0, 1):
        after = [entry for entry in seen if entry[1] > last_calibrating]
        assert "RATE" in states_seen(after, n), f"lane {n} never went through RATE"

    await Timer((WORDS_AFTER_VALID + 4) * pair.word_period, "ps")
    errors = []
    for harness, (_, _, before) in zip(pair.lanes, found):
        harness.collect_words(False)
        errors.append(scoreboard.prbs7_errors(harness.received_bits(before, WORDS_AFTER_VALID)))
    record["note"] += f"; {'; '.join(notes)}; PRBS7 errors from the first valid read {errors}"
    assert errors == [0, 0] and int(dut.half.value) == 1, record["note"]


# WORD CLOCK

@pair_case
async def pair_word_clock_lost_in_run(dut, record):
    pair = await running_pair(dut)
    pair.clock.stop(0)
    stopped = now_ps()
    found = await pair.poll(lambda s: s.state == "FAIL", CLOCK_LOSS_CYCLES + 1000)
    latency = [(access - stopped) / 1e4 for _, access, _ in found]
    record["note"] = (f"FAIL codes {[s.fail_code for s, _, _ in found]} after {latency[0]:.1f} and "
                      f"{latency[1]:.1f} hclk cycles (limit {CLOCK_LOSS_CYCLES})")
    assert all(s.fail_code == 1 for s, _, _ in found), record["note"]
    assert max(latency) <= CLOCK_LOSS_CYCLES, record["note"]
    assert pair.parked(), "a lane is not parked in FAIL"
    await ClockCycles(dut.hclk, 200)
    assert pair.parked(), "a lane is not parked 200 cycles into FAIL"

    pair.clock.start()
    await Timer(1, "us")
    statuses = await pair.bring_up()
    assert all(s.state == "RUN" for s in statuses), f"restart ended in {statuses}"
    errors = await far_end_errors(pair)
    record["note"] += f", restart to RUN with PRBS7 errors {errors}"
    assert errors == [0, 0], record["note"]


# RESET

def reset_check(pair, when, checks):
    unknown = pair.unknown_outputs()
    checks.append({"when": when, "unknown_outputs": unknown, "parked": unknown == 0 and pair.parked()})


@cocotb.test(timeout_time=500, timeout_unit="us")
async def pair_reset_with_word_clock_stopped(dut):
    level = int(os.environ["WCLK_STOPPED_LEVEL"])
    lanes = [load_lane(case_file(TYPICAL), NOISE_SEED + n) for n in range(2)]
    pair = PairHarness(dut, lanes)
    checks = []

    # from power-up, wclk never toggled
    await pair.start(word_clock_level=level)
    await Timer(200, "ns")
    reset_check(pair, "reset from power-up", checks)
    dut.hrst_n.value = 1
    await Timer(1, "us")
    reset_check(pair, "1 us after release", checks)

    # both lanes in calibration, then wclk stopped and reset asserted
    pair.clock.start()
    await Timer(1, "us")
    for harness in pair.lanes:
        await harness.control(start=True)
    await pair.poll(lambda s: s.state == "OFFSET", MODE_LIMIT_CYCLES)
    pair.clock.stop(level)
    dut.hrst_n.value = 0
    await Timer(100, "ns")
    reset_check(pair, "reset in OFFSET", checks)
    dut.hrst_n.value = 1
    await Timer(1, "us")
    reset_check(pair, "1 us after release", checks)

    unknown = sum(c["unknown_outputs"] for c in checks)
    write_result({"case": f"pair_reset_wclk_stopped_{'high' if level else 'low'}", "unknown_outputs": unknown,
                  "checks": checks})
    assert unknown == 0, f"{unknown} output bits X or Z: {checks}"
    assert all(c["parked"] for c in checks), f"a lane not parked: {checks}"
