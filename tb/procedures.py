from cocotb.triggers import ClockCycles, Timer

from tb.bench import CALCOUNT, WCLK_FULL_PS, WCLK_HALF_PS, now_ps
from tb import scoreboard

WORDS_CHECKED = 48
MODE_LIMIT_CYCLES = 20_000      # 200 us of hclk for one idle exit or rate change


def running_valid(status):
    return status.state == "RUN" and status.words_valid


async def mode_entry(harness):
    return {"codes": await harness.codes(), "calcount": await harness.bus.read(CALCOUNT),
            "strobes": len(harness.strobes), "outputs": output_codes(harness)}


def output_codes(harness):
    return {name: int(harness.port(name).value) for name in ("offset", "tap", "cmptrim", "post", "calmask")}


async def mode_exit(harness, name, entry, first_valid_ps, extra):
    """Far-end check of the words from the first valid one, and what must not have moved."""
    await Timer(WORDS_CHECKED * harness.word_period + 20_000, "ps")
    bits = harness.received_bits(first_valid_ps, WORDS_CHECKED)
    harness.collect_words(False)
    calcount = await harness.bus.read(CALCOUNT)
    codes = await harness.codes()
    result = {
        "case": name,
        "bit_errors": scoreboard.prbs7_errors(bits),
        "bits_checked": len(bits),
        "first_valid_ps": first_valid_ps,
        "codes_unchanged": codes == entry["codes"] and output_codes(harness) == entry["outputs"],
        "calcount_change": calcount - entry["calcount"],
        "strobes": len(harness.strobes) - entry["strobes"],
    }
    result.update(extra)
    checks = [result["bit_errors"] == 0, result["codes_unchanged"], result["calcount_change"] == 0,
              result["strobes"] == 0] + [value for value in extra.values() if isinstance(value, bool)]
    result["passed"] = all(checks)
    return result


async def idle_exit(harness, name="idle_exit", idle_ns=500):
    """RUN -> IDLE -> WAKE -> RUN. The first valid word is the first one captured after the last
    status read that still showed words not valid."""
    entry = await mode_entry(harness)
    harness.collect_words(True)

    await harness.control(idle=1)
    status, _, _ = await harness.bus.poll(lambda s: s.state == "IDLE", MODE_LIMIT_CYCLES)
    await ClockCycles(harness.dut.hclk, 4)
    parked = int(harness.port("idle").value) == 1
    not_valid = not status.words_valid
    await Timer(idle_ns, "ns")

    await harness.control(idle=0)
    request = now_ps()
    _, valid_at, before = await harness.bus.poll(running_valid, MODE_LIMIT_CYCLES)
    first_valid = before if before is not None else request
    return await mode_exit(harness, name, entry, first_valid, {
        "parked_while_idle": parked, "not_valid_while_idle": not_valid,
        "wake_ps": valid_at - request})


async def rate_change(harness, half, name=None):
    """CTRL.half to a new value in RUN: RATE, then WAKE, then RUN without calibration."""
    entry = await mode_entry(harness)
    harness.collect_words(True)

    await harness.control(half=half)
    request = now_ps()
    _, valid_at, before = await harness.bus.poll(running_valid, MODE_LIMIT_CYCLES)
    first_valid = before if before is not None else request
    expected_period = WCLK_HALF_PS if half else WCLK_FULL_PS
    period = await harness.clock.measured_period()
    return await mode_exit(harness, name or f"rate_change_to_{'half' if half else 'full'}", entry, first_valid, {
        "half_applied": int(harness.dut.half.value) == int(half),
        "clock_period_ok": period == expected_period,
        "wclk_period_ps": period,
        "settle_ps": valid_at - request})


async def modes(harness):
    """Idle exit, then full to half to full speed, from RUN."""
    cases = [await idle_exit(harness),
             await rate_change(harness, 1),
             await rate_change(harness, 0)]
    return {
        "idle_exit_bit_errors": cases[0]["bit_errors"],
        "rate_change_bit_errors": cases[1]["bit_errors"] + cases[2]["bit_errors"],
        "retrain_count": sum(c["calcount_change"] for c in cases),
        "passed": all(c["passed"] for c in cases),
        "cases": cases,
    }


def calibration_record(path, lane, status, codes, decisions):
    return {
        "params": str(path),
        "seed": lane.params.seed,
        "state": status.state,
        "fail_code": status.fail_code,
        "fail_ratio": status.fail_ratio,
        "offset": codes["offset"],
        "tap": codes["tap"],
        "cmptrim": codes["cmptrim"],
        "decisions": len(decisions),
    }


def trace_record(decisions):
    steps = []
    for step, d in enumerate(decisions):
        c = d.controls
        kind, _ = scoreboard.search_kind(c)
        steps.append({"step": step, "kind": kind, "idle": c.idle, "post": c.post, "calmask": c.calmask,
                      "swap": c.swap, "offset": c.offset, "tap": c.tap, "cmptrim": c.cmptrim,
                      "ones": d.ones, "decision": d.value})
    return steps
