import numpy as np
import pytest

from lanedriver import clocksweep as sweep

PERIOD = 80e-12
STEP = 0.25e-12


def square(time, period, first_rise, amplitude=0.3, stop_before=None):
    """Differential square wave, low until first_rise, toggling every half period after it."""
    phase = np.floor((time - first_rise) / (period / 2))
    wave = np.where(phase % 2 == 0, amplitude, -amplitude)
    wave = np.where(time < first_rise, -amplitude, wave)
    if stop_before is not None:
        wave = np.where(time >= stop_before, -amplitude, wave)
    return wave


@pytest.fixture
def time():
    return np.arange(0, 3e-9, STEP)


# CROSSINGS

def test_crossings_known_edges(time):
    wave = square(time, PERIOD, 1.0e-9 + STEP / 2)
    rises = sweep.crossings(time, wave, 0.0, 1)
    falls = sweep.crossings(time, wave, 0.0, -1)
    assert rises[0] == pytest.approx(1.0e-9, abs=STEP)
    assert rises[1] - rises[0] == pytest.approx(PERIOD, abs=STEP)
    assert falls[0] - rises[0] == pytest.approx(PERIOD / 2, abs=STEP)
    assert len(sweep.crossings(time, wave, 0.0, 0)) == len(rises) + len(falls)


def test_release_instant_on_a_falling_reset(time):
    rst = np.interp(time, [0, 1.2e-9, 1.22e-9, 3e-9], [0.7, 0.7, 0.0, 0.0])
    assert sweep.release_instant(time, rst, 0.7) == pytest.approx(1.21e-9, abs=STEP)


def test_release_instant_needs_a_release(time):
    with pytest.raises(ValueError):
        sweep.release_instant(time, np.full_like(time, 0.7), 0.7)


# START EDGE

def test_start_edge_known_index_and_latency():
    rises = 1.0e-9 + PERIOD * np.arange(20)
    start = sweep.start_edge(rises, 1.03e-9, rises[2] + 11e-12)
    assert start.index == 2
    assert start.latency == pytest.approx(11e-12)


def test_start_edge_catches_a_start_one_edge_late():
    rises = 1.0e-9 + PERIOD * np.arange(20)
    early = sweep.start_edge(rises, 1.03e-9, rises[2] + 11e-12)
    late = sweep.start_edge(rises, 1.03e-9, rises[3] + 11e-12)
    assert late.index == early.index + 1
    assert late.latency == pytest.approx(early.latency)


def test_start_edge_counts_from_the_release():
    rises = 1.0e-9 + PERIOD * np.arange(20)
    before_edge = sweep.start_edge(rises, rises[1] - 5e-12, rises[3] + 11e-12)
    after_edge = sweep.start_edge(rises, rises[1] + 5e-12, rises[3] + 11e-12)
    assert (before_edge.index, after_edge.index) == (3, 2)


def test_start_edge_rejects_a_first_edge_before_the_release():
    rises = 1.0e-9 + PERIOD * np.arange(20)
    with pytest.raises(ValueError):
        sweep.start_edge(rises, 1.2e-9, 1.1e-9)
    with pytest.raises(ValueError):
        sweep.start_edge(rises, 1.2e-9, float("nan"))


# PULSES

def test_pulses_of_a_clean_clock(time):
    wave = square(time, 2 * PERIOD, 1.0e-9 + STEP / 2)
    found = sweep.pulses(time, wave, 0.0, 0.9e-9, 3e-9)
    assert found.shortest_width == pytest.approx(PERIOD, abs=2 * STEP)
    assert found.shortest_cycle == pytest.approx(2 * PERIOD, abs=2 * STEP)


def test_pulses_catch_a_runt(time):
    wave = square(time, 2 * PERIOD, 1.0e-9 + STEP / 2)
    runt = (time > 1.5e-9) & (time < 1.512e-9)
    wave = np.where(runt, -wave, wave)
    found = sweep.pulses(time, wave, 0.0, 0.9e-9, 3e-9)
    assert found.shortest_width == pytest.approx(12e-12, abs=2 * STEP)
    position = sweep.Position("tt", 1e-9, 20e-12, 20e-12, {}, {"ck42": found})
    assert any("ck42 pulse" in reason for reason in sweep.position_failures(position, {}))


def test_pulses_need_a_running_clock(time):
    with pytest.raises(ValueError):
        sweep.pulses(time, np.full_like(time, -0.3), 0.0, 0.5e-9, 3e-9)


# WHOLE POSITION

def columns_for(time, release, start_edges, vdd=0.7, runt_at=None):
    """Waveform columns in clocksweep.COLUMNS order, each clock starting on the given ckf edge."""
    ckf_first = 0.5e-9 + STEP / 2
    ckf_rises = ckf_first + PERIOD * np.arange(40)
    launch = ckf_rises[ckf_rises > release]
    rst = np.interp(time, [0, release - 10e-12, release + 10e-12, 3e-9], [vdd, vdd, 0, 0])
    ck = square(time, PERIOD, ckf_first - 10e-12)
    ckf = square(time, PERIOD, ckf_first)
    waves = {"rst": rst, "ck": ck, "ckf": ckf}
    for name in ("b", "ck42", "ck84", "ck168"):
        period = sweep.CLOCKS[name][0]
        reference = ck if name == "b" else ckf
        rises = sweep.crossings(time, reference, 0.0, 1)
        first = rises[rises > release][start_edges[name] - 1] + 12e-12
        waves[name] = square(time, period, first)
    high = square(time, 8 * PERIOD, launch[start_edges["ck168"] - 1] + 12e-12) < 0
    waves["wclk"] = np.where(high, vdd, 0.0)
    if runt_at is not None:
        runt = (time > runt_at) & (time < runt_at + 15e-12)
        waves["ck84"] = np.where(runt, -waves["ck84"], waves["ck84"])
    return [waves[name] for name in sweep.COLUMNS]


STARTS = {"b": 2, "ck42": 2, "ck84": 4, "ck168": 8}


def test_measure_position_known_starts(time):
    position = sweep.measure_position(time, columns_for(time, 0.83e-9, STARTS), "tt")
    assert position.release == pytest.approx(0.83e-9, abs=STEP)
    assert {name: position.starts[name].index for name in STARTS} == STARTS
    assert position.starts["ck42"].latency == pytest.approx(12e-12, abs=2 * STEP)
    assert position.starts["wclk"].index == 12
    assert not position_fails(position, position)


def position_fails(position, reference_position):
    reference = sweep.reference_starts([reference_position])
    return sweep.position_failures(position, reference)


def test_shifted_start_is_caught(time):
    good = sweep.measure_position(time, columns_for(time, 0.83e-9, STARTS), "tt")
    shifted = sweep.measure_position(time, columns_for(time, 0.86e-9, {**STARTS, "ck84": 5}), "tt")
    reasons = position_fails(shifted, good)
    assert "the dividers on ckf do not start on one edge" in reasons
    assert not any(reason.startswith("ck42") for reason in reasons)
    reasons = position_fails(good, shifted)
    assert any(reason.startswith("ck84 starts on edge 4") for reason in reasons)
    two_late = sweep.measure_position(time, columns_for(time, 0.86e-9, {**STARTS, "ck84": 6}), "tt")
    assert any(reason.startswith("ck84 starts on edge 6") for reason in position_fails(two_late, good))


def test_runt_in_a_position_is_caught(time):
    good = sweep.measure_position(time, columns_for(time, 0.83e-9, STARTS), "tt")
    runt = sweep.measure_position(time, columns_for(time, 0.83e-9, STARTS, runt_at=2.0e-9), "tt")
    assert any(reason.startswith("ck84 pulse") for reason in position_fails(runt, good))


def test_reference_takes_the_common_start(time):
    good = sweep.measure_position(time, columns_for(time, 0.83e-9, STARTS), "tt")
    shifted = sweep.measure_position(time, columns_for(time, 0.86e-9, {**STARTS, "ck42": 3}), "tt")
    for order in ([good, good, shifted], [shifted, good, good]):
        assert sweep.reference_starts(order)["ck42"][0] == 2


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1e-12 0.1 2e-12\n")
    with pytest.raises(ValueError):
        sweep.read_position(path, "tt")
    path.write_text("")
    with pytest.raises(ValueError):
        sweep.read_position(path, "tt")
    with pytest.raises(ValueError):
        sweep.read_position(tmp_path / "missing.txt", "tt")


def test_clock_that_never_starts_raises(time):
    columns = columns_for(time, 0.83e-9, STARTS)
    columns[sweep.COLUMNS.index("ck168")] = np.full_like(time, -0.3)
    with pytest.raises(ValueError):
        sweep.measure_position(time, columns, "tt")


def test_non_increasing_time_raises():
    with pytest.raises(ValueError):
        sweep.crossings(np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5, 1)


def test_deck_sweeps_one_period():
    releases = sweep.release_times()
    assert len(releases) >= 8
    assert releases[-1] - releases[0] < PERIOD
    deck = sweep.sweep_deck(releases[3])
    assert f"{releases[3]:.5e}" in deck
    assert "Xdiv168 vdd 0 ck84p ck84n rst ck168p ck168n div2" in deck


def positions_with_ck42(indices):
    found = {}
    for k, index in enumerate(indices):
        starts = {name: sweep.Start(index=index, latency=12e-12, first_edge=1e-9) for name in sweep.CLOCKS}
        found["tt", k] = sweep.Position("tt", 1e-9, 10e-12 * k, 10e-12 * k, starts, {})
    return found


def test_bracket_finds_the_late_release():
    times = sweep.release_times()
    early, late, reference = sweep.bracket(positions_with_ck42([2, 2, 2, 2, 2, 3, 2, 2]), "tt")
    assert (early, late) == (times[4], times[5])
    assert reference["ck42"][0] == 2


def test_bracket_wraps_round_the_period():
    times = sweep.release_times()
    early, late, _ = sweep.bracket(positions_with_ck42([3, 2, 2, 2, 2, 2, 2, 2]), "tt")
    assert (early, late) == (times[7], times[0] + sweep.CLOCK_PERIOD)
    assert sweep.bracket(positions_with_ck42([2] * 8), "tt") is None


def test_in_step_when_the_whole_chain_moves_one_edge(time):
    good = sweep.measure_position(time, columns_for(time, 0.83e-9, STARTS), "tt")
    moved = {"b": 2, "ck42": 3, "ck84": 5, "ck168": 9}
    late = sweep.measure_position(time, columns_for(time, 0.83e-9, moved), "tt")
    broken = sweep.measure_position(time, columns_for(time, 0.83e-9, {**STARTS, "ck168": 9}), "tt")
    reference = sweep.reference_starts([good])
    assert sweep.in_step(good, reference)
    assert sweep.in_step(late, reference)
    assert not sweep.in_step(broken, reference)
    assert not sweep.position_failures(late, reference)
    assert sweep.position_failures(broken, reference)
