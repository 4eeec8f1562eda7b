import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lanedriver import blockdecks as decks
from lanedriver import blocks
from model import params as model


# CODES AND CONTROLS

def test_code_bits_are_sign_magnitude():
    assert decks.code_bits(5) == [0, 0, 0, 1, 0, 1]
    assert decks.code_bits(-31) == [1, 1, 1, 1, 1, 1]
    assert decks.code_bits(0) == [0] * 6
    with pytest.raises(ValueError):
        decks.code_bits(32)


def test_controls_of_a_state():
    levels = decks.DriverState(ratio=2.0, idle=0, offset=-3, tap=16, calmask=0b101).controls()
    assert [levels[f"post{k}"] for k in range(4)] == [1, 1, 1, 0]
    assert levels["idle"] == 0
    assert [levels[f"off{k}"] for k in range(5, -1, -1)] == [1, 0, 0, 0, 1, 1]
    assert [levels[f"tap{k}"] for k in range(5, -1, -1)] == [0, 1, 0, 0, 0, 0]
    assert [levels[f"calmask{k}"] for k in range(3)] == [1, 0, 1]


def test_subset_mask_leaves_only_the_subset():
    assert decks.subset_mask((1, 2)) == 0xFFC
    assert decks.subset_mask((7, 8, 12)) == 0x73F
    assert all(sum(map(len, subsets)) == 12 - {1.5: 2, 2.0: 3, 3.0: 4}[ratio] and
               all(len(s) == {1.5: 2, 2.0: 3, 3.0: 4}[ratio] for s in subsets)
               for ratio, subsets in decks.TAP_SUBSETS.items())


def test_schedule_gives_idle_changes_the_longer_window():
    states = [decks.DriverState(idle=1), decks.DriverState(idle=1, offset=31), decks.DriverState(idle=0)]
    plan = decks.schedule(states)
    assert np.diff(plan.starts) == pytest.approx([decks.SETTLE_FIRST, decks.SETTLE_CODE])
    assert plan.stop - plan.starts[-1] == pytest.approx(decks.SETTLE_IDLE)
    assert all(start < sample < start + decks.SETTLE_IDLE for start, sample in zip(plan.starts, plan.samples))


def test_schedule_gives_data_changes_their_window():
    states = [decks.DriverState(idle=0), decks.DriverState(idle=0, main=0), decks.DriverState(idle=0, main=0, tap=3)]
    plan = decks.schedule(states)
    assert np.diff(plan.starts) == pytest.approx([decks.SETTLE_FIRST, decks.SETTLE_DATA])
    assert plan.stop - plan.starts[-1] == pytest.approx(decks.SETTLE_CODE)


# DRIVER WAVEFORMS

def write_driver_waveform(path, plan, vdiff, vcm=0.6):
    time = np.linspace(0, plan.stop, 2001)
    columns = [vcm + vdiff(time) / 2, vcm - vdiff(time) / 2] + [np.full_like(time, 6.5e-4)] * 16
    path.write_text("\n".join(" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)) + "\n")


def test_driver_samples_read_at_each_window_end(tmp_path):
    states = [decks.DriverState(offset=c) for c in (0, 31, -31)]
    plan = decks.schedule(states)
    levels = [0.001, 0.015, -0.014]
    write_driver_waveform(tmp_path / "driver.txt", plan,
                          lambda t: np.select([t < plan.starts[1], t < plan.starts[2]], levels[:2], levels[2]))
    samples = decks.read_driver(tmp_path / "driver.txt", states, plan)
    assert [s.vdiff_mv for s in samples] == pytest.approx([1.0, 15.0, -14.0], abs=1e-6)
    assert samples[0].vcm_mv == pytest.approx(600.0)
    assert samples[0].main_ma == pytest.approx([0.65] * 12) and len(samples[0].post_ma) == 4


def test_driver_waveform_too_short_fails(tmp_path):
    states = [decks.DriverState(), decks.DriverState(offset=5)]
    plan = decks.schedule(states)
    write_driver_waveform(tmp_path / "driver.txt", decks.Schedule([0], [0], plan.stop / 2), lambda t: 0 * t)
    with pytest.raises(decks.SimulationError):
        decks.read_driver(tmp_path / "driver.txt", states, plan)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        decks.read_driver(tmp_path / "none.txt", [decks.DriverState()], decks.schedule([decks.DriverState()]))


# LOG VALUES AND SEARCHES

def test_log_values_are_read_once():
    assert decks.values("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -0.002}
    with pytest.raises(decks.SimulationError):
        decks.values("a = 1\na = 2\n", ["a"])
    with pytest.raises(decks.SimulationError):
        decks.values("a = 1\n", ["b"])
    with pytest.raises(decks.SimulationError):
        decks.values("a = nan\n", ["a"])


def test_searches_are_read_by_name():
    searches = [decks.Search("parked", 600), decks.Search("trimplus", 600, trim=31)]
    log = "flip_parked = -3.25\nstrobes_parked = 5\nflip_trimplus = 41.5\nstrobes_trimplus = 4\nsearch_done = 1\n"
    flips, strobes = decks.read_searches(log, searches)
    assert flips == {"parked": -3.25, "trimplus": 41.5} and strobes == 9


def test_failed_search_fails():
    with pytest.raises(decks.SimulationError, match="bracket"):
        decks.read_searches("search_fault = 3\n", [decks.Search("parked", 600)])
    with pytest.raises(decks.SimulationError):
        decks.read_searches("flip_parked = 1\nstrobes_parked = 3\n", [decks.Search("parked", 600)])


def test_comparator_deck_sets_trim_and_base():
    deck = decks.comparator_deck("h.spice", "n.spice", [decks.Search("parked", 600),
                                                         decks.Search("trimminus", 600, trim=-5, guess_mv=-40, base="parked")], 0.7)
    assert "alter vtrim5 dc = 0.7" in deck and "alter vtrim2 dc = 0.7" in deck and "alter vtrim1 dc = 0" in deck
    assert "let x = flip_parked + -0.040000" in deck
    assert "let guided = 0" in deck and "let guided = 1" not in deck
    assert "Vtrim5 trim5src 0 0\n" in deck and deck.count("let strobe = strobe + 1") == 3


def test_comparator_deck_starts_at_the_first_code():
    deck = decks.comparator_deck("h.spice", "n.spice", [decks.Search("residual", 600, trim=-5, guess_mv=-3)], 0.7)
    assert "Vtrim5 trim5src 0 0.7\n" in deck and "Vtrim1 trim1src 0 0\n" in deck and "Vtrim0 trim0src 0 0.7\n" in deck
    assert deck.count("let strobe = strobe + 1") == 1
    deck = decks.comparator_deck("h.spice", "n.spice", [decks.Search("parked", 600), decks.Search("tap2", 650, base="parked")], 0.7)
    assert "let target = split_parked" in deck and deck.count("let guided = 1") == 1
    assert deck.splitlines()[0] and deck.rstrip().endswith(".end")


def test_comparator_deck_from_zero():
    searches = [decks.Search("parked", 600)]
    started = decks.comparator_deck("h.spice", "n.spice", searches, 0.7)
    zero = decks.comparator_deck("h.spice", "n.spice", searches, 0.7, from_zero=True)
    assert not decks.starts_without_op(started) and "rshunt" not in started
    assert decks.starts_without_op(zero) and ".options rshunt=1e12" in zero
    assert any(s[1] for s in decks.SEARCH_RUNS) and not decks.SEARCH_RUNS[0][1]


# RUNNING NGSPICE

OP_FAILED = "Error: Transient op failed, timestep too small\ndoAnalyses: TRAN:  Timestep too small; initial timepoint\n"
STALLED = "doAnalyses: TRAN:  Timestep too small; time = 7.2e-09, timestep = 2.5e-22\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """ngspice stand-in: the deck's second line names the log it leaves."""
    ran = []
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    def fake(command, cwd, stdout, stderr):
        text = (Path(cwd) / command[-1]).read_text()
        ran.append(text.splitlines()[0])
        stdout.write(text.split("\n", 2)[1].replace("|", "\n"))
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(decks.subprocess, "run", fake)
    return ran


def deck(name, log, uic=False):
    return f"{name}\n{log.replace(chr(10), '|')}\n.tran 1p 1n{' uic' if uic else ''}\n"


def test_stalled_run_goes_to_the_next_deck(tmp_path, fake_ngspice):
    texts = [deck("a", STALLED), deck("b", "value = 1"), deck("c", "value = 2", uic=True)]
    log, index = decks.run_first(tmp_path, "x", texts)
    assert index == 1 and "value = 1" in log and fake_ngspice == ["a", "b"]
    assert "initial" not in (tmp_path / "x.failed.log").read_text()


def test_failed_operating_point_goes_to_a_deck_from_zero(tmp_path, fake_ngspice):
    texts = [deck("a", OP_FAILED), deck("b", "value = 1"), deck("c", "value = 2", uic=True)]
    log, index = decks.run_first(tmp_path, "x", texts)
    assert index == 2 and fake_ngspice == ["a", "c"]


def test_failed_operating_point_without_a_deck_from_zero_fails(tmp_path, fake_ngspice):
    with pytest.raises(decks.SimulationError):
        decks.run_first(tmp_path, "x", [deck("a", OP_FAILED), deck("b", "value = 1")])
    with pytest.raises(decks.SimulationError, match="error"):
        decks.run_first(tmp_path, "x", [deck("a", "Error: no such vector"), deck("b", "value = 1")])


def test_runs_start_at_the_entry_that_went_through():
    assert decks.rotated(6, 0) == [0, 1, 2, 3, 4, 5]
    assert decks.rotated(6, 2) == [2, 3, 4, 5, 0, 1]
    with pytest.raises(ValueError):
        decks.rotated(6, 6)


@pytest.mark.parametrize("passed, first", [(1, 1), (len(decks.DRIVER_RUNS) - 1, 0)])
def test_driver_entry_carried_to_the_next_run(monkeypatch, passed, first):
    monkeypatch.setattr(decks, "run_driver", lambda folder, header, netlist, states, start: (["sample"], passed))
    env = blocks.Environment("h", "n", "f", "tt", 0.7, 1.0, 1.0)
    assert blocks.run_driver(env, "f", "n", []) == ["sample"] and env.driver_first == first


# WAKE, DUTY CYCLE AND RATE SETTLING

def test_wake_time_of_an_exponential():
    time = np.linspace(0, 5e-9, 50001)
    tau = 100e-12
    vd = np.where(time < 1e-9, 0.0, -0.1 * (1 - np.exp(-(time - 1e-9) / tau)))
    assert decks.wake_time(time, vd, 1e-9, 4e-9) == pytest.approx(tau * math.log(20), rel=0.01)


def test_wake_time_counts_the_last_excursion():
    time = np.linspace(0, 4e-9, 40001)
    vd = np.where(time < 1.05e-9, 0.0, 0.2)
    vd = np.where((time > 1.5e-9) & (time < 1.6e-9), 0.15, vd)
    assert decks.wake_time(time, vd, 1e-9, 3.5e-9) == pytest.approx(0.6e-9, abs=1e-12)


def test_wake_time_without_a_change_fails():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        decks.wake_time(time, np.zeros_like(time), 1e-9, 3e-9)


def alternating(ui_even, ui_odd, count=20, start=0.5e-9):
    edges = [start]
    for k in range(count):
        edges.append(edges[-1] + (ui_even if k % 2 == 0 else ui_odd))
    time = np.linspace(0, edges[-1] + 40e-12, 40001)
    signal = np.ones_like(time) * 0.3
    for k in range(len(edges) - 1):
        signal[(time >= edges[k]) & (time < edges[k + 1])] = 0.3 if k % 2 else -0.3
    return time, signal


@pytest.mark.parametrize("even, odd", [(42e-12, 38e-12), (38e-12, 42e-12)])
def test_duty_error_in_both_orders(even, odd):
    time, signal = alternating(even, odd)
    assert decks.duty_error(time, signal, 0.45e-9, 40e-12) == pytest.approx(2e-12, abs=0.05e-12)


def test_duty_error_of_a_garbled_stream_fails():
    time, signal = alternating(40e-12, 40e-12)
    signal[(time > 0.6e-9) & (time < 0.7e-9)] = 0.3
    with pytest.raises(ValueError):
        decks.duty_error(time, signal, 0.45e-9, 40e-12)


def duty_file(path, first, second):
    """wrdata file of the duty deck: time and value of main, then of post."""
    time, main = alternating(*first)
    _, post = alternating(*second)
    np.savetxt(path, np.column_stack([time, main, time, post]), fmt="%.6e")
    return path


# main 2 ps off, post 5 ps off, then the other way round
@pytest.mark.parametrize("first, second", [((42e-12, 38e-12), (35e-12, 45e-12)),
                                           ((35e-12, 45e-12), (42e-12, 38e-12))])
def test_read_duty_takes_the_worse_output_in_both_orders(tmp_path, first, second):
    assert decks.read_duty(duty_file(tmp_path / "duty.txt", first, second)) == pytest.approx(5e-12, abs=0.05e-12)


def test_read_duty_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        decks.read_duty(tmp_path / "duty.txt")


def test_read_duty_of_a_garbled_file_fails(tmp_path):
    path = duty_file(tmp_path / "duty.txt", (42e-12, 38e-12), (35e-12, 45e-12))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0] + " nan?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="cannot parse"):
        decks.read_duty(path)


def test_read_duty_of_a_two_column_file_fails(tmp_path):
    time, main = alternating(42e-12, 38e-12)
    path = tmp_path / "duty.txt"
    np.savetxt(path, np.column_stack([time, main]), fmt="%.6e")
    with pytest.raises(ValueError, match="columns"):
        decks.read_duty(path)


def test_read_duty_with_a_stopped_output_fails(tmp_path):
    path = duty_file(tmp_path / "duty.txt", (42e-12, 38e-12), (35e-12, 45e-12))
    data = np.loadtxt(path)
    data[:, 3] = 0.3
    np.savetxt(path, data, fmt="%.6e")
    with pytest.raises(ValueError, match="crossings"):
        decks.read_duty(path)


def clock(rises, stop, vdd=0.7):
    time = np.linspace(0, stop, 200001)
    wave = np.zeros_like(time)
    for first, second in zip(rises, rises[1:]):
        wave[(time >= first) & (time < (first + second) / 2)] = vdd
    return time, wave


def test_rate_settle_time():
    rises = [0.2e-9 + 0.64e-9 * k for k in range(7)]
    rises += [rises[-1] + 0.9e-9]
    rises += [rises[-1] + 1.28e-9 * k for k in range(1, 6)]
    time, wave = clock(rises, rises[-1] + 0.1e-9)
    edge = 4.0e-9
    assert decks.rate_settle(time, wave, edge, 0.7, 1.28e-9) == pytest.approx(rises[7] - edge, abs=2e-12)


def test_rate_that_never_settles_fails():
    rises = [0.2e-9 + 0.64e-9 * k for k in range(16)]
    time, wave = clock(rises, rises[-1] + 0.1e-9)
    with pytest.raises(ValueError):
        decks.rate_settle(time, wave, 4e-9, 0.7, 1.28e-9)


# WORST OF

@pytest.mark.parametrize("values", [[1.0, -4.0, 3.0], [3.0, -4.0, 1.0]])
def test_worst_magnitude_in_both_orders(values):
    assert blocks.worst_magnitude(values) == 4.0


@pytest.mark.parametrize("values", [[410.0, 395.0], [395.0, 410.0]])
def test_worst_low_in_both_orders(values):
    assert blocks.worst_low(values) == 395.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_garbled_input_fails(values):
    with pytest.raises(ValueError):
        blocks.worst_magnitude(values)
    with pytest.raises(ValueError):
        blocks.worst_low(values)


# RATIO, PARAMETERS AND CODES

def test_ratio_error_known_answers():
    assert blocks.ratio_error(200, -200, 100, -100, 2.0) == pytest.approx(0.0)
    assert blocks.ratio_error(210, -210, 100, -100, 2.0) == pytest.approx(5.0)
    assert blocks.ratio_error(190, -190, 100, -100, 2.0) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        blocks.ratio_error(200, -200, 50, 50, 2.0)


def synthetic_samples(offset_step=0.5, tap_step=-0.45):
    samples = []
    for state in blocks.parameter_states():
        main = [0.667] * 12
        post = [0.0] * 4
        if state.idle:
            vd, cm = 0.2 * state.ratio + offset_step * state.offset, 600.0
        else:
            count = {1.0: 0, 1.5: 2, 2.0: 3, 3.0: 4}[state.ratio]
            post = [0.667] * count + [0.0] * (4 - count)
            sign = 1 if state.main else -1
            vd = 25.0 * sign * 0.667 * (12 - count) + tap_step * state.tap + 0.02 * state.offset
            cm = 650.0 if state.calmask else 590.0
        samples.append(decks.DriverSample(state, vd, cm, main, post))
    return samples


def test_driver_parameters_from_known_samples():
    driver = blocks.driver_parameters(synthetic_samples(), 0.7)
    assert driver.r_pad_ohm == pytest.approx(25.0)
    assert driver.parked_mv["2"] == pytest.approx(0.4)
    assert driver.offset_parked["3"].at(31) == pytest.approx(15.5)
    assert driver.offset_parked["1"].at(-31) == pytest.approx(-15.5)
    assert driver.tap.at(31) == pytest.approx(-13.95)
    assert driver.offset_running.at(31) == pytest.approx(0.62)
    assert driver.common_mode_mv == {"parked": 600.0, "1.5": 650.0, "2": 650.0, "3": 650.0}
    assert driver.post_ma == pytest.approx([0.667] * 4)


def test_driver_parameters_with_a_state_missing_fail():
    samples = synthetic_samples()[1:]
    with pytest.raises(ValueError):
        blocks.driver_parameters(samples, 0.7)


def test_subset_mismatch_of_one_strong_slice():
    driver = blocks.driver_parameters(synthetic_samples(), 0.7)
    driver.main_ma[0] += 0.02
    values = blocks.subset_mismatch_mv(driver, 1.5)
    assert values[0] == pytest.approx(0.5) and values[1:] == pytest.approx([0.0] * 4)


def trim_flips(parked=-3.0, slope=1.6):
    flips = {"parked": parked}
    flips.update({blocks.trim_name(c): parked + slope * c * (1 - abs(c) / 124) for c in blocks.TRIM_CODES if c})
    return flips


def test_trim_transfer_from_flips():
    transfer = blocks.trim_transfer(trim_flips())
    assert transfer.codes == list(blocks.TRIM_CODES)
    assert transfer.at(0) == 0.0
    assert transfer.at(4) == pytest.approx(1.6 * 4 * (1 - 4 / 124))
    assert transfer.at(-31) == pytest.approx(-1.6 * 31 * 0.75)
    assert transfer.at(-16) < -transfer.at(8) * 1.5


def test_trim_transfer_with_a_code_missing_fails():
    flips = trim_flips()
    del flips[blocks.trim_name(-8)]
    with pytest.raises(ValueError, match="trimminus8"):
        blocks.trim_transfer(flips)


def test_trim_searches_start_from_the_code_before():
    searches = blocks.trim_searches({"parked": 600.0})
    assert sorted(s.trim for s in searches) == sorted(c for c in blocks.TRIM_CODES if c)
    by_name = {s.name: s for s in searches}
    assert by_name["trimplus4"].base == "parked" and by_name["trimminus4"].base == "parked"
    assert by_name["trimplus31"].base == "trimplus16" and by_name["trimminus12"].base == "trimminus8"
    assert by_name["trimplus31"].guess_mv == pytest.approx(15 * blocks.TRIM_GUESS_MV)
    assert by_name["trimminus12"].guess_mv == pytest.approx(-4 * blocks.TRIM_GUESS_MV)
    names = [s.name for s in searches]
    assert all(names.index(s.base) < names.index(s.name) for s in searches if s.base != "parked")


def test_comparator_parameters_from_flips():
    common = {"parked": 600.0, "1.5": 660.0, "2": 650.0, "3": 640.0}
    flips = {"parked": -3.0, "tap1p5": -6.0, "tap2": -5.0, "tap3": -4.5}
    trim = blocks.trim_transfer(trim_flips())
    comparator = blocks.comparator_parameters(flips, common, trim)
    assert comparator.offset_mv == {"parked": -3.0, "1.5": -6.0, "2": -5.0, "3": -4.5}
    assert comparator.trim is trim
    with pytest.raises(ValueError):
        blocks.comparator_parameters({"parked": -3.0, "tap1p5": -6.0, "tap3": -4.5}, common, trim)


def test_seed_searches_stay_at_trim_0():
    searches = blocks.comparator_searches({"parked": 600.0, "1.5": 660.0, "2": 650.0, "3": 640.0})
    assert [s.name for s in searches] == ["parked", "tap1p5", "tap2", "tap3"]
    assert all(s.trim == 0 for s in searches) and searches[2].cm_mv == 650.0


def test_residual_search_at_the_parked_code():
    driver = blocks.driver_parameters(synthetic_samples(), 0.7)
    comparator = blocks.comparator_parameters({"parked": -9.0, "tap1p5": -6.0, "tap2": -5.0, "tap3": -4.5},
                                              driver.common_mode_mv, blocks.trim_transfer(trim_flips()))
    lane = model.LaneParams("tt", 1, 1.0, "schematic", driver, comparator)
    assert blocks.residual_search(lane, 0) is None
    search = blocks.residual_search(lane, 8)
    assert search.trim == 8 and search.cm_mv == 600.0
    assert search.guess_mv == pytest.approx(-9.0 + 1.6 * 8 * (1 - 8 / 124))
    assert blocks.residual_search(lane, -8).guess_mv == pytest.approx(-9.0 - 1.6 * 8 * (1 - 8 / 124))


def test_corner_seed_with_a_borrowed_trim_transfer_fails():
    with pytest.raises(ValueError, match="mode seed"):
        blocks.measure_seed(None, 2, "unused", with_corner=True, trim_from=object())


def entry(**changes):
    base = {"params": "p.json", "seed": 1, "state": "RUN", "offset": {"1": 3, "1.5": -2, "2": 0, "3": 5},
            "tap": {"1.5": 4, "2": -1, "3": 2}, "cmptrim": {"parked": 1, "1.5": 2, "2": 3, "3": 4}}
    base.update(changes)
    return base


def test_apply_states_carry_each_ratio_codes():
    states = blocks.apply_states(entry())
    parked = [s for s in states if s.idle]
    assert [(s.ratio, s.offset, s.tap) for s in parked] == [(1.0, 3, 0), (1.5, -2, 4), (2.0, 0, -1), (3.0, 5, 2)]
    assert len(states) == 4 + 2 + 3 * 4
    assert [(s.main, s.post) for s in states if not s.idle and s.ratio == 1.0] == [(1, 0), (0, 0)]


def applied_samples(levels):
    """Samples of the apply states with pad levels from levels[ratio][(main, post)] and parked 0.5 mV a ratio."""
    samples = []
    for state in blocks.apply_states(entry()):
        vd = 0.5 * state.ratio if state.idle else levels[state.ratio][state.main, state.post]
        samples.append(decks.DriverSample(state, vd, 600.0, [0.667] * 12, [0.0] * 4))
    return samples


def test_applied_results_known_answers():
    levels = {1.0: {(1, 0): 200.0, (0, 0): -200.0}}
    for ratio, error in ((1.5, 0.0), (2.0, 1.0), (3.0, -2.0)):
        # V11 - V00 = 100 mV, so V10 - V01 = 100 * ratio * (1 + error)
        half = 50.0 * ratio * (1 + error / 100)
        levels[ratio] = {(1, 0): half, (0, 1): -half, (1, 1): 50.0, (0, 0): -50.0}
    residual, errors, swing = blocks.applied_results(applied_samples(levels))
    assert residual == pytest.approx({"1": 0.5, "1.5": 0.75, "2": 1.0, "3": 1.5})
    assert errors == pytest.approx({"1": 0.0, "1.5": 0.0, "2": 1.0, "3": -2.0})
    assert swing == pytest.approx(400.0)


def test_applied_results_with_a_state_missing_fail():
    levels = {r: {(1, 0): 100.0, (0, 1): -100.0, (1, 1): 50.0, (0, 0): -50.0} for r in (1.0, 1.5, 2.0, 3.0)}
    samples = [s for s in applied_samples(levels) if not (s.state.ratio == 2.0 and (s.state.main, s.state.post) == (1, 1))]
    with pytest.raises(ValueError):
        blocks.applied_results(samples)


def test_garbled_codes_fail():
    with pytest.raises(ValueError):
        blocks.apply_states(entry(offset={"1": 3}))
    with pytest.raises(ValueError):
        blocks.apply_states(entry(tap={"1.5": 40, "2": 0, "3": 0}))


def test_codes_match_the_parameter_files_in_any_order(tmp_path):
    paths = [tmp_path / "params_seed1.json", tmp_path / "params_seed2.json"]
    entries = [entry(params=str(paths[1]), seed=2), entry(params=str(paths[0]), seed=1)]
    assert [e["seed"] for e in blocks.match_codes(entries, paths)] == [1, 2]
    with pytest.raises(ValueError):
        blocks.match_codes(entries[:1], paths)


def test_codes_file_checks(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text(json.dumps([entry()]))
    assert blocks.read_codes(path, 1)[0]["state"] == "RUN"
    with pytest.raises(ValueError):
        blocks.read_codes(path, 2)
    path.write_text(json.dumps([entry(state="CMP_TRIM")]))
    with pytest.raises(ValueError):
        blocks.read_codes(path, 1)
    path.write_text("not json")
    with pytest.raises(ValueError):
        blocks.read_codes(path, 1)


def test_modes_file_checks(tmp_path):
    path = tmp_path / "modes.json"
    path.write_text(json.dumps({"idle_exit_bit_errors": 0, "rate_change_bit_errors": 2, "retrain_count": 0, "cases": []}))
    assert blocks.read_modes(path) == {"idle_exit_bit_errors": 0, "rate_change_bit_errors": 2, "retrain_count": 0}
    path.write_text(json.dumps({"idle_exit_bit_errors": 0}))
    with pytest.raises(ValueError):
        blocks.read_modes(path)


def test_table_has_one_line_a_seed():
    driver = blocks.driver_parameters(synthetic_samples(), 0.7)
    comparator = blocks.comparator_parameters({"parked": -3.0, "tap1p5": -6.0, "tap2": -5.0, "tap3": -4.5},
                                              driver.common_mode_mv, blocks.trim_transfer(trim_flips()))
    lane = model.LaneParams("tt", 1, 1.0, "schematic", driver, comparator)
    applied = blocks.Applied({"1": 0.1, "1.5": -0.2, "2": 0.3, "3": 0.0}, {"1": 0.0, "1.5": 1.0, "2": -0.5, "3": 2.0}, 410.0, 0.2)
    lines = blocks.table([blocks.Row(1, lane, entry(), applied), blocks.Row(2, lane, entry(state="FAIL"))])
    assert len(lines) == 3 and "not applied" in lines[2] and "+2.00" in lines[1]


def test_driver_deck_seeds_its_operating_point_from_the_bias():
    states = [decks.DriverState(ratio=1.0, idle=1, offset=0)]
    bias = {"iref_node": 0.4, "vbcsclock": 0.43, "vbcs": 0.44, "vbref": 0.47, "xbias.fold": 0.41,
            "xreplica.stage1": 0.32}
    text, _ = decks.driver_deck("header.spice", "cells.spice", states, bias=bias)
    line = next(l for l in text.splitlines() if l.startswith(".nodeset"))
    assert "v(iref)=0.4" in line and "v(xbias.fold)=0.41" in line and "iref_node" not in line
    assert "v(vbcsclock)=0.43" in line and "v(vbcs)=0.44" in line and "v(xreplica.stage1)=0.32" in line
    plain, _ = decks.driver_deck("header.spice", "cells.spice", states)
    assert ".nodeset" not in plain


def test_driver_deck_from_zero_sets_the_bias_nodes():
    states = [decks.DriverState(ratio=1.0, idle=1, offset=0)]
    bias = {"iref_node": 0.4, "vbcsclock": 0.43, "vbcs": 0.43, "vbref": 0.47}
    text, _ = decks.driver_deck("header.spice", "cells.spice", states, bias=bias, from_zero=True)
    assert any(l.startswith(".ic ") and "v(vbref)=0.47" in l for l in text.splitlines())
    assert decks.starts_without_op(text)
    assert not decks.starts_without_op(decks.driver_deck("header.spice", "cells.spice", states, bias=bias)[0])


def test_seed_groups_are_fixed_and_keep_the_order():
    assert blocks.groups([2, 3, 4, 5, 6, 7]) == [[2, 6], [3, 7], [4], [5]]
    assert blocks.groups([9]) == [[9]]
    env = blocks.Environment("h", "n", "f", "tt", 0.7, 1.0, 1.0)
    seen = []

    def work(own, item):
        seen.append((item, own.driver_first))
        own.driver_first += 1
        return item * 10

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=1) as pool:
        assert blocks.in_groups(pool, env, [5, 1, 4, 2, 3], work) == [50, 10, 40, 20, 30]
    # Each group starts from the caller's settings and carries its own; the caller's stay as they were
    assert sorted(seen) == [(1, 0), (2, 0), (3, 1), (4, 0), (5, 0)]
    assert env.driver_first == 0


@pytest.mark.parametrize("cores, expected", [(1, 1), (2, 1), (5, 2), (8, 4), (64, 4)])
def test_workers_follow_the_affinity(monkeypatch, cores, expected):
    monkeypatch.setattr(blocks.os, "sched_getaffinity", lambda pid: set(range(cores)))
    monkeypatch.setattr(blocks.os, "cpu_count", lambda: 128)
    assert blocks.workers() == expected


def test_seed_groups_give_the_same_results_on_any_worker_count():
    env = blocks.Environment("h", "n", "f", "tt", 0.7, 1.0, 1.0)

    def work(own, item):
        own.search_first = (own.search_first + item) % 6
        return (item, own.search_first)

    from concurrent.futures import ThreadPoolExecutor
    results = []
    for count in (1, 2, 4):
        with ThreadPoolExecutor(max_workers=count) as pool:
            results.append(blocks.in_groups(pool, env, list(range(2, 21)), work))
    assert results[0] == results[1] == results[2]
    assert [r[1] for r in results[0][:5]] == [2, 3, 4, 5, 2]


# BENCH DECKS

def bench_ngspice(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\n" + script)
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "deck.sp").write_text("* deck\n")


def test_bench_deck_writes_its_log_and_cpu_time(tmp_path, monkeypatch):
    bench_ngspice(tmp_path, monkeypatch, "awk 'BEGIN { for (k = 0; k < 3000000; k++) x += k }'\necho done\n")
    cpu = {}
    log_path = decks.run_bench_deck(tmp_path, "deck.sp", cpu)
    assert log_path == tmp_path / "deck.log" and log_path.read_text() == "done\n"
    assert cpu[tmp_path / "deck.sp"] > 0
    assert "bsimcmg.osdi" in (tmp_path / ".spiceinit").read_text()
    assert decks.run_bench_deck(tmp_path, "deck.sp") == log_path


@pytest.mark.parametrize("script", ["echo 'Error: no such vector'\n", "echo done\nexit 1\n",
                                    "echo 'doAnalyses: TRAN:  Timestep too small'\n"])
def test_failed_bench_deck_stops_the_bench(tmp_path, monkeypatch, script):
    bench_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(SystemExit, match="ngspice failed"):
        decks.run_bench_deck(tmp_path, "deck.sp", {})


def test_a_bench_prints_its_figures_and_then_its_cpu(capsys):
    blocks.print_figures({"pad_swing_mvppd": 382.0, "calibration_failures": 0})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["pad_swing_mvppd = 382", "calibration_failures = 0"]
    name, value = lines[2].split(" = ")
    assert name == "cpu_seconds_bench" and float(value) > 0
