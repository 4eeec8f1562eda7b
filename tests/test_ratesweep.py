import numpy as np
import pytest

from lanedriver import ratesweep
from lanedriver.ratesweep import (crossings, first_rise, longest_gap, mean_period, rising_edges, shortest_pulse,
                                  sweep_deck)

PS = 1e-12


def square(edges, start_level, stop, step=0.1 * PS, rise=2 * PS, high=0.3, low=-0.3):
    """Differential clock switching at the given times with linear edges of `rise`."""
    t = np.arange(0.0, stop, step)
    v = np.full(t.shape, high if start_level > 0 else low)
    level = start_level
    for edge in edges:
        level = -level
        target = high if level > 0 else low
        ramp = np.clip((t - edge) / rise + 0.5, 0.0, 1.0)
        v = np.where(t >= edge - rise / 2, v + (target - v) * ramp, v)
    return t, v


def clock(period, stop, first=10 * PS, high_time=None):
    high_time = period / 2 if high_time is None else high_time
    edges = []
    rise = first
    while rise < stop:
        edges += [rise, rise + high_time]
        rise += period
    return [e for e in edges if e < stop]


# CROSSINGS

def test_crossings_interpolate_and_sign():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 3.0, -1.0])
    times, directions = crossings(t, v)
    assert times == pytest.approx([0.5, 2.75])
    assert list(directions) == [1, -1]


# GAPS AND PULSES

def test_steady_clock_known_answer():
    t, v = square(clock(80 * PS, 2000 * PS), -1, 2000 * PS)
    assert longest_gap(t, v, 100 * PS, 1900 * PS) == pytest.approx(40 * PS, abs=0.2 * PS)
    assert shortest_pulse(t, v, 100 * PS, 1900 * PS) == pytest.approx(40 * PS, abs=0.2 * PS)
    assert mean_period(t, v, 100 * PS, 1900 * PS) == pytest.approx(80 * PS, abs=0.2 * PS)


def test_duty_error_gives_short_and_long_phase():
    t, v = square(clock(80 * PS, 2000 * PS, high_time=30 * PS), -1, 2000 * PS)
    assert shortest_pulse(t, v, 100 * PS, 1900 * PS) == pytest.approx(30 * PS, abs=0.2 * PS)
    assert longest_gap(t, v, 100 * PS, 1900 * PS) == pytest.approx(50 * PS, abs=0.2 * PS)


def test_runt_caught():
    edges = clock(80 * PS, 1000 * PS) + [1005 * PS, 1017 * PS] + [e + 1040 * PS for e in clock(80 * PS, 900 * PS)]
    t, v = square(sorted(edges), -1, 2000 * PS)
    assert shortest_pulse(t, v, 100 * PS, 1900 * PS) == pytest.approx(12 * PS, abs=0.2 * PS)
    assert shortest_pulse(t, v, 100 * PS, 1900 * PS) < ratesweep.RUNT_LIMIT - ratesweep.RUNT_ALLOWANCE


def test_long_gap_caught():
    edges = clock(80 * PS, 1000 * PS) + [e + 1250 * PS for e in clock(160 * PS, 700 * PS)]
    t, v = square(sorted(edges), -1, 2000 * PS)
    gap = longest_gap(t, v, 100 * PS, 1900 * PS)
    assert gap == pytest.approx(1260 * PS - 970 * PS, abs=0.2 * PS)
    assert gap > ratesweep.GAP_LIMIT


def test_stopped_clock_is_a_gap_to_the_window_end():
    t, v = square(clock(80 * PS, 500 * PS), -1, 2000 * PS)
    assert longest_gap(t, v, 100 * PS, 1900 * PS) == pytest.approx(1900 * PS - 490 * PS, abs=0.2 * PS)


def test_gap_order_does_not_matter():
    # A long high then a shorter long low, and the reverse: the longer one is found either way
    first = [100 * PS, 300 * PS, 420 * PS, 460 * PS]
    second = [100 * PS, 220 * PS, 420 * PS, 460 * PS]
    for edges, expected in ((first, 200 * PS), (second, 200 * PS)):
        t, v = square(edges, -1, 600 * PS)
        assert longest_gap(t, v, 50 * PS, 550 * PS) == pytest.approx(expected, abs=0.2 * PS)
    t, v = square([100 * PS, 300 * PS, 430 * PS, 460 * PS], -1, 600 * PS)
    assert longest_gap(t, v, 50 * PS, 550 * PS) == pytest.approx(200 * PS, abs=0.2 * PS)
    assert shortest_pulse(t, v, 50 * PS, 550 * PS) == pytest.approx(30 * PS, abs=0.2 * PS)


# WORD CLOCK

def cmos(edges, stop, vdd=0.7):
    t, v = square(edges, -1, stop, high=vdd, low=0.0)
    return t, v


def test_rising_edges_counted_not_falling():
    t, v = cmos(clock(640 * PS, 5000 * PS, first=100 * PS), 5000 * PS)
    assert rising_edges(t, v, 0.35, 0.0, 4990 * PS) == 8
    assert rising_edges(t, v, 0.35, 50 * PS, 1000 * PS) == 2


def test_first_rise_skips_falling_edge():
    t, v = cmos(clock(640 * PS, 3000 * PS, first=100 * PS), 3000 * PS)
    assert first_rise(t, v, 0.35, 500 * PS) == pytest.approx(740 * PS, abs=0.2 * PS)


def test_no_rise_raises():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        first_rise(t, np.zeros_like(t), 0.35, 0.1e-9)


# GARBLED INPUT

@pytest.mark.parametrize("call", [
    lambda t, v: longest_gap(t, v, 0.0, 1e-9),
    lambda t, v: shortest_pulse(t, v, 0.0, 1e-9),
    lambda t, v: rising_edges(t, v, 0.0, 0.0, 1e-9),
    lambda t, v: crossings(t, v),
])
def test_garbled_input_raises(call):
    t = np.linspace(0, 1e-9, 50)
    v = np.sin(t * 2e10)
    with pytest.raises(ValueError):
        call(t, v[:-1])
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        call(t, bad)
    with pytest.raises(ValueError):
        call(t[::-1], v)


def test_window_outside_waveform_raises():
    t, v = square(clock(80 * PS, 500 * PS), -1, 500 * PS)
    with pytest.raises(ValueError):
        longest_gap(t, v, 100 * PS, 800 * PS)


def test_no_whole_pulse_raises():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        shortest_pulse(t, np.ones_like(t), 0.1e-9, 0.9e-9)


# COMPARISON AND DECK

def position(index, latency, rises=10):
    p = ratesweep.Position("ss", index, gap=100 * PS, pulse=40 * PS, rises=rises)
    p.latency = dict(zip(ratesweep.LATENCY_FROM, latency))
    return p


def test_compare_flags_latency_and_count():
    base = [3.3e-9, 6.5e-9, 10.5e-9]
    positions = [position(0, base), position(1, base),
                 position(2, [base[0], base[1] + 80 * PS, base[2]]), position(3, base, rises=11),
                 position(4, [base[0], base[1], base[2] - 40 * PS]), position(5, [base[0] + 3 * PS, *base[1:]])]
    ratesweep.compare(positions)
    assert positions[1].verdict == "PASS"
    assert positions[2].shifts["half"] == pytest.approx(80 * PS)
    assert not positions[2].passed and "half" in positions[2].problems[0]
    assert not positions[3].passed and "rises" in positions[3].problems[0]
    assert not positions[4].passed and "full again" in positions[4].problems[0]
    assert not positions[5].passed and "full speed" in positions[5].problems[0]


def test_one_divider_count_is_a_step():
    base = [3.3e-9, 6.5e-9, 10.5e-9]
    positions = [position(0, base), position(1, [base[0], base[1] - 160 * PS, base[2]]),
                 position(2, [base[0], base[1] + 320 * PS, base[2]]),
                 position(3, [base[0], base[1], base[2] - 80 * PS]),
                 position(4, [base[0] + 80 * PS, base[1], base[2]]),
                 position(5, [base[0], base[1] - 80 * PS, base[2]])]
    ratesweep.compare(positions)
    assert positions[0].verdict == "PASS"
    assert positions[1].verdict == "STEP" and positions[1].steps == ["half"]
    assert positions[2].verdict == "FAIL"
    assert positions[3].verdict == "STEP" and positions[3].steps == ["full again"]
    assert positions[4].verdict == "FAIL"
    assert positions[5].verdict == "FAIL"


def test_report_counts_verdicts():
    base = [3.3e-9, 6.5e-9, 10.5e-9]
    positions = [position(0, base), position(1, [base[0], base[1] - 160 * PS, base[2]]),
                 position(2, base, rises=9)]
    ratesweep.compare(positions)
    text = ratesweep.report(positions, "make rate-sweep", "working tree")
    assert text.startswith("Generated by `make rate-sweep`")
    assert "Summary ss: 1 PASS, 1 STEP, 1 FAIL of 3 positions" in text
    assert "9 wclk rises against 10" in text


def test_deck_moves_both_half_edges():
    first, last = sweep_deck(0), sweep_deck(ratesweep.POSITIONS - 1)
    half = [line for line in last.splitlines() if line.startswith("Vhalf")][0]
    step = ratesweep.offset(ratesweep.POSITIONS - 1)
    assert step == pytest.approx(70 * PS)
    assert f"{ratesweep.HALF_ON + step:.6e}" in half and f"{ratesweep.HALF_OFF + step:.6e}" in half
    assert first != last
    assert "Xratemux vdd 0 vbcs ckp ckn bp bn half ckfp ckfn rate_mux" in first
