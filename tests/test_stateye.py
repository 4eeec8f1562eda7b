import itertools
import json
import math

import numpy as np
import pytest

from lanedriver import measure
from model import budget, pulse, stateye

SAMPLES = pulse.samples_per_ui(pulse.UI)


def rectangle(cursors, lead=3, length=12):
    """A pulse that holds cursors[k] over the whole UI k after its main UI, so every phase inside a UI
    sees the same cursors."""
    values = np.zeros(length * SAMPLES)
    for index, value in enumerate(cursors):
        values[(lead + index) * SAMPLES:(lead + index + 1) * SAMPLES] = value
    return values


def centre(eye, level=0.0):
    return eye.log10_ber[int(np.argmin(np.abs(eye.phases))), int(np.argmin(np.abs(eye.levels - level)))]


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# TWO CURSORS

def test_two_cursor_error_rate_is_the_mean_of_both_tails():
    # Ones sit at 60 and 40 mV, zeros at -60 and -40 mV
    eye = stateye.statistical_eye((rectangle([100.0, 20.0]),), pulse.UI, noise_mv=20.0, random_jitter_ps=0.0)
    expected = (math.erfc(60 / 20 / math.sqrt(2)) + math.erfc(40 / 20 / math.sqrt(2))) / 4
    assert 10 ** centre(eye) == pytest.approx(expected, rel=1e-6)
    # The inner level alone, or half the noise, is far off
    assert abs(10 ** centre(eye) / (q(40 / 20) / 2) - 1) > 0.05
    assert 10 ** centre(eye) > 10 * (q(60 / 10) + q(40 / 10)) / 2


def test_two_cursor_eye_height_at_1e12():
    # Near the top of the eye only the inner one level (40 mV) errs, with a quarter of the bits
    for noise in (2.0, 4.0):
        eye = stateye.statistical_eye((rectangle([100.0, 20.0]),), pulse.UI, noise_mv=noise, random_jitter_ps=0.0)
        found = stateye.opening(eye, 1e-12)
        assert found.height_mv == pytest.approx(80.0 - 2 * noise * budget.q_for_ber(4e-12), abs=0.02)
        assert found.threshold_mv == pytest.approx(0.0, abs=0.01)
        assert found.width_ui == pytest.approx(1.0, abs=1.5 * stateye.PHASE_SAMPLES / SAMPLES)


def test_random_data_ignores_the_sign_of_a_post_cursor():
    # Every neighbour is +-1/2 with equal chance, so h1 and -h1 give one eye; PRBS7 tells them apart below
    heights = [stateye.opening(stateye.statistical_eye((rectangle([100.0, sign * 20.0]),), pulse.UI, noise_mv=2.0,
                                                       random_jitter_ps=0.0), 1e-12).height_mv for sign in (1, -1)]
    assert heights[0] == pytest.approx(heights[1], abs=1e-9)


@pytest.mark.parametrize("deterministic, random, width", [(4.0, 1.0, 0.558), (8.0, 1.0, 0.458), (4.0, 2.0, 0.216)])
def test_jitter_narrows_the_eye(deterministic, random, width):
    # A rectangular pulse errs with half the bits past its UI edge: width = UI - DJ - 2 RJ Q(4e-12)
    eye = stateye.statistical_eye((rectangle([100.0, 20.0]),), pulse.UI, noise_mv=2.0, random_jitter_ps=random,
                                  deterministic_jitter_ps=deterministic)
    expected = 1 - (deterministic + 2 * random * budget.q_for_ber(4e-12)) / (pulse.UI * 1e12)
    assert expected == pytest.approx(width, abs=1e-3)
    assert stateye.opening(eye, 1e-12).width_ui == pytest.approx(expected, abs=0.01)


# RANDOM DATA AGAINST EVERY WINDOW

def brute_force(pulses, edges, cursors, noise, levels):
    """Error rate at each level by summing over every word of the bits that reach the sampled one."""
    first, count = cursors
    totals = np.zeros(len(levels))
    weight = 0.5 / 2 ** (count + 2)
    for parity in (0, 1):
        # bits[0] is sent last; bits[j] sits j + first UI before the sampled bit, with one more bit either side
        for word in itertools.product((-0.5, 0.5), repeat=count + 2):
            bits = {first - 1 + index: value for index, value in enumerate(word)}
            level = 0.0
            for k in range(first, first + count):
                kind = (parity + k) % 2
                level += bits[k] * pulses[kind][k - first]
                level += 4 * bits[k - 1] * bits[k] * bits[k + 1] * edges[kind][k - first]
            sent = bits[0]
            for index, threshold in enumerate(levels):
                totals[index] += weight * q((level - threshold) / noise if sent > 0 else (threshold - level) / noise)
    return totals


def test_random_data_with_edge_terms_matches_every_window():
    # Cursors from one UI before to four after, multiples of 0.1 mV so the histogram bins hold them exactly
    even = [8.0, 100.0, 21.0, -7.0, 4.0, 1.5]
    odd = [6.0, 92.0, 25.0, -3.0, 2.5, 0.7]
    even_edges = [0.3, -2.5, 1.2, -0.6, 0.2, 0.1]
    odd_edges = [0.1, -1.9, 0.8, 0.4, -0.3, 0.0]
    pulses = [rectangle(values, lead=2) for values in (even, odd)]
    edges = [rectangle(values, lead=2) for values in (even_edges, odd_edges)]
    eye = stateye.statistical_eye(pulses, pulse.UI, edges, noise_mv=3.0, random_jitter_ps=0.0)
    levels = [-10.0, 0.0, 5.0, 12.5]
    expected = brute_force((even, odd), (even_edges, odd_edges), (-1, 6), 3.0, levels)
    found = [10 ** centre(eye, level) for level in levels]
    assert found == pytest.approx(expected, rel=1e-6)

    # The edge term's sign matters, and so does pairing each edge pulse with its bit pulse's parity
    flipped = brute_force((even, odd), ([-v for v in even_edges], [-v for v in odd_edges]), (-1, 6), 3.0, levels)
    crossed = brute_force((even, odd), (odd_edges, even_edges), (-1, 6), 3.0, levels)
    for other in (flipped, crossed):
        assert max(abs(a / b - 1) for a, b in zip(found, other)) > 0.01


def test_markov_sum_without_edges_matches_the_plain_sum():
    values = [10.0, 100.0, 30.0, -10.0, 5.0]
    with_zero_edges = stateye.statistical_eye((rectangle(values, 2),) * 2, pulse.UI, (np.zeros(12 * SAMPLES),) * 2,
                                              noise_mv=2.0, random_jitter_ps=0.0)
    plain = stateye.statistical_eye((rectangle(values, 2),), pulse.UI, noise_mv=2.0, random_jitter_ps=0.0)
    assert np.allclose(with_zero_edges.log10_ber, plain.log10_ber, atol=1e-9)


# PRBS

def test_prbs7_matches_the_lane_generator_and_prbs15_runs_every_word():
    assert np.array_equal(stateye.prbs(7, 300), measure.prbs7(300))
    bits = stateye.prbs(15, 32767 + 14)
    words = {int("".join(map(str, bits[start:start + 15])), 2) for start in range(32767)}
    assert len(words) == 32767 and 0 not in words
    assert np.array_equal(stateye.prbs(15, 100), stateye.prbs(15, 32767 + 100)[32767:])


def test_prbs7_levels_match_a_brute_force_sum():
    # Cursors 6 and 7 UI back are tied to the sampled bit (x^7 + x^6 + 1), so their sign shows
    cursors = [12.0, 100.0, 30.0, -5.0, 4.0, 2.0, 1.0, 9.0, -6.0, 3.0]
    odd = [value * 0.9 for value in cursors]
    edges = [0.5, -3.0, 1.0, -0.5, 0.2, 0.1, 0.0, 0.3, -0.2, 0.1]
    lead = 4
    stream = np.tile(measure.prbs7(127), 2)
    levels = stateye.window_levels((rectangle(cursors, lead, 20), rectangle(odd, lead, 20)), pulse.UI, stream,
                                   (rectangle(edges, lead, 20), rectangle(edges, lead, 20)), offsets=(0, 40))
    centred = stream - 0.5
    for n in range(stream.size):
        expected = 0.0
        for k in range(-1, len(cursors) - 1):
            m = (n - k) % stream.size
            values = cursors if m % 2 == 0 else odd
            weight = 4 * centred[m - 1] * centred[m] * centred[(m + 1) % stream.size]
            expected += centred[m] * values[k + 1] + weight * edges[k + 1]
        assert levels[n, 0] == pytest.approx(expected, abs=1e-9)
        assert levels[n, 1] == pytest.approx(expected, abs=1e-9)


def test_prbs7_ties_two_post_cursors_to_the_sampled_bit():
    # A one has d[n-6] != d[n-7], so its level is 50 +- (h6 - h7)/2; with h7's sign swapped it is 50 +- (h6 + h7)/2
    for h7, spread in ((4.0, 1.0), (-4.0, 9.0)):
        cursors = [100.0, 0.0, 0.0, 0.0, 0.0, 0.0, 5.0, h7]
        stream = np.tile(measure.prbs7(127), 2)
        levels = stateye.window_levels((rectangle(cursors, 2, 14),), pulse.UI, stream)[:, 0]
        ones = np.unique(np.round(levels[stream == 1], 9))
        assert ones == pytest.approx([50.0 - spread / 2, 50.0 + spread / 2])


def test_prbs_eyes_against_random_data_and_the_threshold_free_eye():
    values = [15.0, 100.0, 25.0, 8.0, 6.0, 5.0, 4.0, 3.0, 2.5, 2.0, 1.5, 1.0]
    shape = rectangle(values, 2, 16)
    random_height = stateye.opening(stateye.statistical_eye((shape,), pulse.UI, noise_mv=1.0), 1e-12).height_mv
    prbs7 = stateye.opening(stateye.statistical_eye((shape,), pulse.UI, pattern="prbs7", noise_mv=1.0), 1e-12)
    prbs15 = stateye.opening(stateye.statistical_eye((shape,), pulse.UI, pattern="prbs15", noise_mv=1.0), 1e-12)
    worst = values[1] - sum(abs(value) for value in values if value != values[1])
    free = pulse.stream_eye((shape,), pulse.UI, 508).eye.height
    # The worst of 2^11 words alone, a one with half the bits, would leave worst - 2 Q(2^11 2e-12)
    assert worst - 2 * budget.q_for_ber(1e-12) < random_height < worst - 2 * budget.q_for_ber(2 ** 11 * 2e-12)
    # The response spans 12 UI, so PRBS15 runs through every window of it, the all-zero one aside
    assert prbs15.height_mv == pytest.approx(random_height, abs=0.01)
    assert random_height + 5 < prbs7.height_mv < free


# INPUTS

@pytest.mark.parametrize("change", ["no pulse", "three pulses", "nan", "edges", "negative", "noise zero",
                                    "noise negative", "noise nan", "jitter negative", "pattern"])
def test_garbled_input_raises(change):
    pulses, edges, keywords = [rectangle([100.0, 20.0])], (), {"noise_mv": 1.0}
    if change == "no pulse":
        pulses = []
    elif change == "three pulses":
        pulses = pulses * 3
    elif change == "nan":
        pulses[0][5 * SAMPLES] = np.nan
    elif change == "edges":
        edges = (rectangle([1.0]), rectangle([1.0]))
    elif change == "negative":
        pulses = [-pulses[0]]
    elif change == "noise zero":
        keywords["noise_mv"] = 0.0
    elif change == "noise negative":
        keywords["noise_mv"] = -1.0
    elif change == "noise nan":
        keywords["noise_mv"] = math.nan
    elif change == "jitter negative":
        keywords["random_jitter_ps"] = -0.1
    else:
        keywords["pattern"] = "prbs9"
    with pytest.raises(ValueError):
        stateye.statistical_eye(pulses, pulse.UI, edges, **keywords)


@pytest.mark.parametrize("ber", [0.0, 0.5, -1e-12, 2.0])
def test_error_rate_out_of_range_raises(ber):
    eye = stateye.statistical_eye((rectangle([100.0, 20.0]),), pulse.UI, noise_mv=2.0)
    with pytest.raises(ValueError):
        stateye.opening(eye, ber)


def test_closed_eye_reads_zero():
    eye = stateye.statistical_eye((rectangle([100.0, 60.0, 50.0]),), pulse.UI, noise_mv=2.0)
    found = stateye.opening(eye, 1e-12)
    assert (found.height_mv, found.width_ui) == (0.0, 0.0) and math.isnan(found.threshold_mv)


# LANE TABLE AND RECORD

@pytest.fixture(scope="module")
def lane():
    from tests.test_model_eye import ideal_step, lane_params
    return lane_params(ideal_step())


def test_lane_table_and_record(lane, tmp_path):
    table, curves = stateye.lane_table(lane, ratios=(2.0,), patterns=("random", "prbs7", "prbs31"), curves_at=2.0)
    row = table["2"]
    assert row["prbs31"] == row["random"]
    assert 0 < row["random"]["1e-15"]["height_mv"] < row["random"]["1e-12"]["height_mv"] \
        < row["prbs7"]["1e-12"]["height_mv"]
    assert set(curves) == {"random", "prbs7"} and all(curve["open"] for curve in curves.values())
    stateye.record(tmp_path / "stateye.json", "tt", 2.0, lane, table, curves)
    corner, ratio, read_table, read_curves = stateye.read_record(tmp_path / "stateye.json")
    assert (corner, ratio, read_table) == ("tt", 2.0, table)
    assert json.loads((tmp_path / "stateye.json").read_text())["estimate"] is True

    data = json.loads((tmp_path / "stateye.json").read_text())
    data["curves"]["prbs7"]["log10_ber"][3] = None
    (tmp_path / "stateye.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        stateye.read_record(tmp_path / "stateye.json")
    with pytest.raises(ValueError):
        stateye.read_record(tmp_path / "missing.json")


def test_lane_record_holds_its_own_ratio_alone(lane, tmp_path, monkeypatch):
    # Two patterns stand in for all four, which the other tests cover, to keep the test short
    calls = []
    whole = stateye.lane_table

    def fewer_patterns(params, **keywords):
        calls.append(keywords)
        return whole(params, patterns=("random", "prbs7"), **keywords)

    monkeypatch.setattr(stateye, "lane_table", fewer_patterns)
    height = stateye.lane_record(tmp_path / "stateye.json", "ss", lane, 3.0)
    assert calls == [{"ratios": (3.0,), "curves_at": 3.0}]
    corner, ratio, table, curves = stateye.read_record(tmp_path / "stateye.json")
    assert (corner, ratio, list(table), set(curves)) == ("ss", 3.0, ["3"], {"random", "prbs7"})
    assert height > 0 and height == table["3"]["random"]["1e-12"]["height_mv"]
    assert height > table["3"]["random"]["1e-15"]["height_mv"]


def test_lane_record_refuses_a_lane_without_timing(lane, tmp_path):
    from dataclasses import replace
    with pytest.raises(ValueError, match="timing"):
        stateye.lane_record(tmp_path / "stateye.json", "tt", replace(lane, timing=None), 2.0)
    assert not (tmp_path / "stateye.json").exists()


def test_lane_table_needs_the_duty_cycle_error(lane):
    from dataclasses import replace
    with pytest.raises(ValueError, match="timing"):
        stateye.lane_table(replace(lane, timing=None), ratios=(2.0,))
    with pytest.raises(ValueError, match="ratio"):
        stateye.lane_table(lane, ratios=(2.0,), curves_at=3.0)


# TABLE OF RUNS

def table_of(heights):
    return {ratio: {pattern: {"1e-12": {"height_mv": height, "width_ui": 0.5 if height else 0.0},
                              "1e-15": {"height_mv": max(height - 3, 0), "width_ui": 0.4 if height > 3 else 0.0}}
                    for pattern in stateye.PATTERNS} for ratio, height in heights.items()}


@pytest.mark.parametrize("heights, best", [({"2": 30.0, "3": 60.0}, "3"), ({"2": 60.0, "3": 30.0}, "2"),
                                           ({"1.5": 40.0, "2": 40.0}, "1.5")])
def test_best_ratio_takes_the_highest_random_eye(heights, best):
    assert stateye.best_ratio(table_of(heights)) == (best, heights[best])


def test_table_lines_name_every_case_and_closed_eyes():
    lines = stateye.table_lines({"tt": table_of({"1": 0.0, "2": 30.0}), "ss": table_of({"1": 0.0, "2": 2.0})})
    text = "\n".join(lines)
    assert "estimate" in lines[0]
    assert sum(line.startswith(("tt", "ss")) for line in lines) == 2 * 2 * len(stateye.PATTERNS)
    assert "closed" in text
    assert "at tt (by height at 1e-12, estimate): ratio 2, 30.0 mV" in text
    assert "at ss (by height at 1e-12, estimate): ratio 2, 2.0 mV" in text


def test_random_eye_refuses_a_missing_run(tmp_path):
    with pytest.raises(ValueError, match="no such parameter file"):
        stateye.main([str(tmp_path / "tt"), "--out", str(tmp_path / "random.txt")])
    assert not (tmp_path / "random.txt").exists()


# A FIT AT EVERY RATIO

def fit_at(ratio, height):
    from tests.test_pattern_model import pattern, triangle
    # Main bit and its post tap a third as high one UI later
    time_ps, main = triangle(20.0, height)
    shape = main - triangle(20.0 + pulse.UI * 1e12, height / 3)[1]
    return replace_ratio(pattern(shape, shape, time_ps), ratio)


def replace_ratio(section, ratio):
    from dataclasses import replace
    return replace(section, ratio=float(ratio))


def test_lane_table_takes_each_ratio_its_own_fit(lane):
    fits = {"2": fit_at(2.0, 400.0), "3": fit_at(3.0, 200.0)}
    table = stateye.lane_table(lane, ratios=(2.0, 3.0), patterns=("random",), bers=(1e-12,), fits=fits)
    high, low = (table[key]["random"]["1e-12"]["height_mv"] for key in ("2", "3"))
    assert high > 1.8 * low > 0

    # The same fits in the other order swap the heights
    swapped = {"2": fit_at(2.0, 200.0), "3": fit_at(3.0, 400.0)}
    table = stateye.lane_table(lane, ratios=(2.0, 3.0), patterns=("random",), bers=(1e-12,), fits=swapped)
    assert table["2"]["random"]["1e-12"]["height_mv"] == pytest.approx(low)
    assert table["3"]["random"]["1e-12"]["height_mv"] == pytest.approx(high)


@pytest.mark.parametrize("fits", [{"2": None}, {"2": "ratio 3"}])
def test_lane_table_refuses_a_missing_or_misplaced_fit(lane, fits):
    fits = {} if fits["2"] is None else {"2": fit_at(3.0, 200.0)}
    with pytest.raises(ValueError, match="no pattern fit at ratio 2"):
        stateye.lane_table(lane, ratios=(2.0,), patterns=("random",), bers=(1e-12,), fits=fits)


def test_pattern_file_round_trip_and_garbled(tmp_path):
    from dataclasses import asdict
    from model import params
    section = fit_at(1.5, 150.0)
    (tmp_path / "ratio_1.5.json").write_text(json.dumps(asdict(section)))
    assert params.load_pattern(tmp_path / "ratio_1.5.json") == section
    (tmp_path / "bad.json").write_text(json.dumps({"ratio": 1.5}))
    for name in ("bad.json", "absent.json"):
        with pytest.raises(ValueError):
            params.load_pattern(tmp_path / name)
