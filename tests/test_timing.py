import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lanedriver.timing import (SPEEDS, CaseResult, Margins, centred_start, final_stage_margins, handoff_margins,
                               read_case, report, timing_deck)

PERIOD = 80e-12
STEP = 0.25e-12
EDGE = 10e-12


def clock(time, period=PERIOD, phase=0.0):
    """Differential ckf whose rising zero crossings fall at phase + k*period."""
    return 0.3 * np.sin(2 * np.pi * (time - phase) / period)


def data(time, crossings, start_high=False):
    """Differential data with linear edges of EDGE centred on the given crossing instants."""
    level = np.full(time.shape, 0.25 if start_high else -0.25)
    sign = -1 if start_high else 1
    for instant in crossings:
        ramp = np.clip((time - instant) / EDGE + 0.5, 0, 1)
        level = level + sign * 0.5 * ramp
        sign = -sign
    return level


def axis(stop=2e-9):
    return np.arange(0, stop, STEP)


# KNOWN ANSWERS

def test_known_answer():
    time = axis()
    # Crossings 20 ps after rising edges 5, 7, 9 and 12
    even = data(time, [k * PERIOD + 20e-12 for k in (5, 7, 9, 12)])
    margins = final_stage_margins(time, {"even": even}, clock(time), t_start=0.2e-9)
    assert margins.setup_ps == pytest.approx(60.0, abs=0.3)
    assert margins.hold_ps == pytest.approx(20.0, abs=0.3)
    assert margins.transitions == 4


def test_crossings_before_start_are_ignored():
    time = axis()
    even = data(time, [1 * PERIOD + 3e-12, 6 * PERIOD + 30e-12, 8 * PERIOD + 50e-12])
    margins = final_stage_margins(time, {"even": even}, clock(time), t_start=4 * PERIOD)
    assert margins.transitions == 2
    assert margins.hold_ps == pytest.approx(30.0, abs=0.3)
    assert margins.setup_ps == pytest.approx(30.0, abs=0.3)


def test_half_speed_period():
    time = axis(4e-9)
    odd = data(time, [k * 2 * PERIOD + 120e-12 for k in (3, 4, 6)], start_high=True)
    margins = final_stage_margins(time, {"odd": odd}, clock(time, 2 * PERIOD), t_start=0.1e-9)
    assert margins.setup_ps == pytest.approx(40.0, abs=0.3)
    assert margins.hold_ps == pytest.approx(120.0, abs=0.3)


@pytest.mark.parametrize("order", [("even", "odd"), ("odd", "even")])
def test_worst_of_two_inputs_in_both_orders(order):
    time = axis()
    # One input is short of setup, the other of hold
    late = data(time, [k * PERIOD + 70e-12 for k in (4, 6, 8)])
    early = data(time, [k * PERIOD + 12e-12 for k in (5, 9)])
    signals = {order[0]: late, order[1]: early}
    margins = final_stage_margins(time, signals, clock(time), t_start=0.1e-9)
    assert margins.setup_ps == pytest.approx(10.0, abs=0.3)
    assert margins.setup_input == order[0]
    assert margins.hold_ps == pytest.approx(12.0, abs=0.3)
    assert margins.hold_input == order[1]
    assert margins.transitions == 5


@pytest.mark.parametrize("order", [(25e-12, 35e-12), (35e-12, 25e-12)])
def test_worst_transition_within_one_input(order):
    time = axis()
    even = data(time, [5 * PERIOD + order[0], 8 * PERIOD + order[1]])
    margins = final_stage_margins(time, {"even": even}, clock(time), t_start=0.1e-9)
    assert margins.hold_ps == pytest.approx(25.0, abs=0.3)
    assert margins.setup_ps == pytest.approx(45.0, abs=0.3)


def test_inverted_clock_moves_the_edges():
    # An inverted ckf puts the sampling edge half a period away, so a swapped side is caught
    time = axis()
    even = data(time, [k * PERIOD + 20e-12 for k in (5, 7)])
    straight = final_stage_margins(time, {"even": even}, clock(time), t_start=0.1e-9)
    swapped = final_stage_margins(time, {"even": even}, -clock(time), t_start=0.1e-9)
    assert straight.hold_ps == pytest.approx(20.0, abs=0.3)
    assert swapped.hold_ps == pytest.approx(60.0, abs=0.3)
    assert swapped.setup_ps == pytest.approx(20.0, abs=0.3)


def test_data_polarity_does_not_matter():
    time = axis()
    crossings = [k * PERIOD + 15e-12 for k in (5, 6, 9)]
    a = final_stage_margins(time, {"even": data(time, crossings)}, clock(time), t_start=0.1e-9)
    b = final_stage_margins(time, {"even": -data(time, crossings)}, clock(time), t_start=0.1e-9)
    assert a == b


# MISSING AND GARBLED INPUTS

def test_no_transition_raises():
    time = axis()
    with pytest.raises(ValueError, match="no data transition"):
        final_stage_margins(time, {"even": np.full(time.shape, 0.2)}, clock(time), t_start=0.1e-9)


def test_transitions_only_before_start_raise():
    time = axis()
    even = data(time, [2 * PERIOD + 20e-12])
    with pytest.raises(ValueError, match="no data transition"):
        final_stage_margins(time, {"even": even}, clock(time), t_start=1e-9)


def test_no_clock_edge_raises():
    time = axis()
    even = data(time, [5 * PERIOD + 20e-12])
    with pytest.raises(ValueError, match="rising crossings"):
        final_stage_margins(time, {"even": even}, np.full(time.shape, -0.3), t_start=0.1e-9)


def test_missing_clock_edge_raises():
    time = axis()
    ckf = clock(time)
    gap = (time > 6.2 * PERIOD) & (time < 7.6 * PERIOD)
    ckf[gap] = -0.3
    even = data(time, [5 * PERIOD + 20e-12])
    with pytest.raises(ValueError, match="ckf periods"):
        final_stage_margins(time, {"even": even}, ckf, t_start=0.1e-9)


def test_transition_before_first_edge_raises():
    time = axis()
    ckf = np.where(time > 10 * PERIOD, clock(time), -0.3)
    even = data(time, [4 * PERIOD + 20e-12, 12 * PERIOD + 20e-12])
    with pytest.raises(ValueError, match="before the first"):
        final_stage_margins(time, {"even": even}, ckf, t_start=0.1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "empty"])
def test_garbled_input_raises(garble):
    time = axis()
    even = data(time, [5 * PERIOD + 20e-12])
    if garble == "nan":
        even[100] = np.nan
        inputs = {"even": even}
    elif garble == "short":
        inputs = {"even": even[:-5]}
    else:
        inputs = {}
    with pytest.raises(ValueError):
        final_stage_margins(time, inputs, clock(time), t_start=0.1e-9)


def test_time_going_backwards_raises():
    time = axis()
    even = data(time, [5 * PERIOD + 20e-12])
    time = time.copy()
    time[50], time[51] = time[51], time[50]
    with pytest.raises(ValueError, match="time"):
        final_stage_margins(time, {"even": even}, clock(time), t_start=0.1e-9)


def test_start_outside_waveform_raises():
    time = axis()
    even = data(time, [5 * PERIOD + 20e-12])
    with pytest.raises(ValueError, match="outside"):
        final_stage_margins(time, {"even": even}, clock(time), t_start=3e-9)


# TREE HAND-OFFS

def tree(time, s16_offsets=None):
    """ck84 falling at k*320 ps and ck42 at k*160 ps. The 16:8 lines cross 100 ps (or their own
    offsets) after a falling ck84, and the 8:4 lines 50 ps after a falling ck42 that falls alone."""
    s16_offsets = s16_offsets or [100e-12] * 8
    signals = {"ck84": -clock(time, 4 * PERIOD), "ck42": -clock(time, 2 * PERIOD)}
    for index, offset in enumerate(s16_offsets):
        signals[f"s16_{index}"] = data(time, [k * 4 * PERIOD + offset for k in range(2 + index % 3, 12, 2)])
    for index in range(4):
        signals[f"s8_{index}"] = data(time, [(2 * k + 1) * 2 * PERIOD + 50e-12 for k in range(1 + index % 2, 11, 2)])
    return signals


def test_handoffs_known_answer():
    time = axis(4e-9)
    margins = handoff_margins(time, tree(time), t_start=0.2e-9)
    assert margins["s16"].hold_ps == pytest.approx(100.0, abs=0.3)
    assert margins["s16"].setup_ps == pytest.approx(220.0, abs=0.3)
    assert margins["s8"].hold_ps == pytest.approx(50.0, abs=0.3)
    assert margins["s8"].setup_ps == pytest.approx(110.0, abs=0.3)
    assert margins["s8"].transitions == 2 * (len(range(1, 11, 2)) + len(range(2, 11, 2)))


@pytest.mark.parametrize("clock_name, stage, hold, setup", [("ck84", "s16", 260.0, 60.0), ("ck42", "s8", 130.0, 30.0)])
def test_handoffs_sample_on_the_falling_clock(clock_name, stage, hold, setup):
    time = axis(4e-9)
    signals = tree(time)
    signals[clock_name] = -signals[clock_name]
    margins = handoff_margins(time, signals, t_start=0.2e-9)
    assert margins[stage].hold_ps == pytest.approx(hold, abs=0.3)
    assert margins[stage].setup_ps == pytest.approx(setup, abs=0.3)


def test_each_handoff_takes_its_own_clock():
    # With the clocks swapped the 16:8 lines see a falling edge every 160 ps, and the 8:4 lines fall
    # 210 ps after a ck84 edge
    time = axis(4e-9)
    signals = tree(time)
    signals["ck84"], signals["ck42"] = signals["ck42"], signals["ck84"]
    margins = handoff_margins(time, signals, t_start=0.2e-9)
    assert margins["s16"].hold_ps == pytest.approx(100.0, abs=0.3)
    assert margins["s16"].setup_ps == pytest.approx(60.0, abs=0.3)
    assert margins["s8"].hold_ps == pytest.approx(210.0, abs=0.3)
    assert margins["s8"].setup_ps == pytest.approx(110.0, abs=0.3)


@pytest.mark.parametrize("late, early", [(1, 6), (6, 1)])
def test_handoff_worst_line_in_both_orders(late, early):
    time = axis(4e-9)
    offsets = [100e-12] * 8
    offsets[late], offsets[early] = 290e-12, 35e-12
    margins = handoff_margins(time, tree(time, offsets), t_start=0.2e-9)
    assert margins["s16"].setup_ps == pytest.approx(30.0, abs=0.3)
    assert margins["s16"].setup_input == f"s16_{late}"
    assert margins["s16"].hold_ps == pytest.approx(35.0, abs=0.3)
    assert margins["s16"].hold_input == f"s16_{early}"


@pytest.mark.parametrize("name", ["ck84", "ck42", "s16_7", "s8_3"])
def test_handoff_without_a_line_fails(name):
    time = axis(4e-9)
    signals = tree(time)
    del signals[name]
    with pytest.raises(ValueError, match=name):
        handoff_margins(time, signals, t_start=0.2e-9)


@pytest.mark.parametrize("name", ["ck42", "s16_3"])
def test_handoff_with_a_garbled_line_fails(name):
    time = axis(4e-9)
    signals = tree(time)
    signals[name] = signals[name].copy()
    signals[name][200] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        handoff_margins(time, signals, t_start=0.2e-9)


def test_handoff_without_clock_edges_fails():
    time = axis(4e-9)
    signals = tree(time)
    signals["ck84"] = np.full(time.shape, 0.3)
    with pytest.raises(ValueError, match="falling ck84"):
        handoff_margins(time, signals, t_start=0.2e-9)


# DECK AND WAVEFORM FILE

@pytest.mark.parametrize("name", ["full", "half"])
def test_deck_has_the_real_clock_path(name):
    deck = timing_deck(SPEEDS[name])
    for instance in ("Xclkin", "Xprescale", "Xratemux", "Xdiv42", "Xser4_0", "Xser4_1", "Xfinal", "Xmainfirst"):
        assert f"\n{instance} " in deck
    half = [line for line in deck.splitlines() if line.startswith("Vhalf")]
    assert half == [f"Vhalf halfsrc 0 {'{vdd}' if SPEEDS[name].half else '0'}"]


def test_read_case_from_a_waveform_file(tmp_path):
    speed = SPEEDS["full"]
    time = np.arange(0, 4e-9, STEP)
    ckf = clock(time)
    ck42 = -0.3 * np.sin(2 * np.pi * (time - 5e-12) / (2 * PERIOD))
    even = data(time, [k * PERIOD + 30e-12 for k in range(34, 46, 3)])
    odd = data(time, [k * PERIOD + 50e-12 for k in range(34, 46, 2)])
    feed = data(time, [k * 2 * PERIOD + 85e-12 for k in range(17, 23)])
    columns = [even, odd, ckf, ck42, feed, feed, feed, feed, even, odd]
    rows = np.column_stack([time] + columns)
    np.savetxt(tmp_path / "timing.txt", rows, fmt="%.9e")
    result = read_case(tmp_path / "timing.txt", speed)
    assert result.final.hold_ps == pytest.approx(30.0, abs=0.5)
    assert result.final.setup_ps == pytest.approx(30.0, abs=0.5)
    assert result.feed.hold_ps == pytest.approx(80.0, abs=0.5)


def test_read_case_rejects_missing_column(tmp_path):
    time = np.arange(0, 4e-9, STEP)
    rows = np.column_stack([time] + [clock(time)] * 9)
    np.savetxt(tmp_path / "timing.txt", rows, fmt="%.9e")
    with pytest.raises(ValueError, match="columns"):
        read_case(tmp_path / "timing.txt", SPEEDS["full"])



# STIMULUS PHASE AND REPORT

def test_centred_start_follows_ck42(tmp_path):
    speed = SPEEDS["full"]
    time = np.arange(0, 3e-9, STEP)
    # ck42 falls at 1.8 ns + k*160 ps and the inputs cross 100 ps after a fall, 20 ps late
    ck42 = -0.3 * np.sin(2 * np.pi * (time - 1.8e-9) / (2 * PERIOD))
    feed = data(time, [1.8e-9 + 100e-12 + k * 2 * PERIOD for k in range(6)])
    columns = [clock(time)] * 3 + [ck42] + [feed] * 4 + [clock(time)] * 2
    np.savetxt(tmp_path / "timing.txt", np.column_stack([time] + columns), fmt="%.9e")
    assert centred_start(tmp_path / "timing.txt", speed, 2.0e-9) == pytest.approx(1.98e-9, abs=0.3e-12)
    early = data(time, [1.8e-9 + 50e-12 + k * 2 * PERIOD for k in range(6)])
    columns[4:8] = [early] * 4
    np.savetxt(tmp_path / "timing.txt", np.column_stack([time] + columns), fmt="%.9e")
    assert centred_start(tmp_path / "timing.txt", speed, 2.0e-9) == pytest.approx(2.03e-9, abs=0.3e-12)


def test_report_counts_failures_and_errors():
    good = CaseResult(final=Margins(40.0, 38.0, 28, "even", "odd"), feed=Margins(80.0, 79.0, 20, "s8_0", "s8_1"))
    short = CaseResult(final=Margins(72.0, 7.9, 28, "even", "odd"), feed=Margins(80.0, 79.0, 20, "s8_0", "s8_1"))
    results = [("tt", "tt", (), "full", good), ("ss", "ss", ("wirescale=2",), "half", short),
               ("ff", "ff", (), "full", RuntimeError("ngrun failed"))]
    text, failures = report(results, "make final-timing", "schematic")
    lines = text.splitlines()
    assert lines[0] == "Generated by `make final-timing`."
    assert failures == 2
    assert [line.split()[-1] for line in lines if line.startswith(("tt ", "ss "))] == ["PASS", "FAIL"]
    assert any(line.startswith("ff ") and "FAIL" in line for line in lines)
    assert "1 of 3 cases pass, FAIL" in text
    assert "worst hold 7.9 ps" in text


# SIGN-OFF BENCH

BENCH = Path(__file__).resolve().parent.parent / "benches" / "final_timing.py"


def bench_module(monkeypatch, tmp_path, waveform):
    """The bench with its environment in tmp_path and ngspice replaced by a writer of waveform(time)."""
    for name, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path)),
                        ("VDD", "0.7"), ("CORNER", "tt"), ("WIRESCALE", "2.0")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    spec = importlib.util.spec_from_file_location("final_timing_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    decks = []

    def run_bench_deck(folder, name, cpu_seconds=None):
        decks.append((Path(folder) / name).read_text())
        time = np.arange(0, 4.3e-9, STEP)
        np.savetxt(Path(folder) / "timing.txt", np.column_stack([time] + waveform(time)), fmt="%.9e")

    monkeypatch.setattr(module.blockdecks, "run_bench_deck", run_bench_deck)
    return module, decks


def case_columns(time, even_offset, odd_offset):
    """ckf rising at k*80 ps, 4:2 outputs crossing the given time after a rising ckf crossing."""
    ckf = clock(time)
    ck42 = -0.3 * np.sin(2 * np.pi * (time - 5e-12) / (2 * PERIOD))
    even = data(time, [k * PERIOD + even_offset for k in range(34, 52, 3)])
    odd = data(time, [k * PERIOD + odd_offset for k in range(34, 52, 2)])
    feed = data(time, [k * 2 * PERIOD + 85e-12 for k in range(17, 26)])
    return [even, odd, ckf, ck42, feed, feed, feed, feed, even, odd]


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("offsets, setup, hold", [((30e-12, 50e-12), 30.0, 30.0), ((50e-12, 25e-12), 30.0, 25.0),
                                                  ((25e-12, 50e-12), 30.0, 25.0), ((62e-12, 40e-12), 18.0, 40.0)])
def test_bench_prints_the_worst_margins(monkeypatch, tmp_path, capsys, offsets, setup, hold):
    module, decks = bench_module(monkeypatch, tmp_path, lambda time: case_columns(time, *offsets))
    assert module.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["final_setup_ps"] == pytest.approx(setup, abs=0.5)
    assert figures["final_hold_ps"] == pytest.approx(hold, abs=0.5)
    assert figures["cpu_seconds_bench"] >= 0
    assert len(decks) == 1


def test_bench_deck_holds_the_sign_off_files_and_the_lane_loads(monkeypatch, tmp_path, capsys):
    module, decks = bench_module(monkeypatch, tmp_path, lambda time: case_columns(time, 30e-12, 50e-12))
    module.main()
    lines = decks[0].splitlines()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert [Path(path).name for path in includes[:2]] == ["header.spice", "cells.spice"]
    assert [Path(path).name for path in includes[2:]] == ["ser2.sp", "final_stage.sp"]
    assert "corner.spice" not in decks[0]
    instances = {line.split()[0] for line in lines if line.startswith(("X", "N"))}
    assert {"Xmainfirst", "Xmainlast", "Xpostfirst", "Xpostlast", "Xdiv42", "Xdiv84", "Xdiv168", "Xwclk",
            "Nser84p", "Nser168n", "Nflopn"} <= instances


def test_bench_without_a_column_fails(monkeypatch, tmp_path):
    module, _ = bench_module(monkeypatch, tmp_path, lambda time: case_columns(time, 30e-12, 50e-12)[:-1])
    with pytest.raises(ValueError, match="columns"):
        module.main()


def test_bench_without_final_stage_edges_fails(monkeypatch, tmp_path):
    def flat(time):
        columns = case_columns(time, 30e-12, 50e-12)
        columns[0] = columns[1] = np.full(time.shape, 0.25)
        return columns

    module, _ = bench_module(monkeypatch, tmp_path, flat)
    with pytest.raises(ValueError, match="no data transition"):
        module.main()
