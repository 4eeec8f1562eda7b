from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lanedriver import measure
from model import channel, params, pulse

UI = pulse.UI
GRID = pulse.GRID
SAMPLES = int(round(UI / GRID))

LINE = """
.subckt side in out
T1 in 0 out 0 z0=50 td=0.5n rel=10
.ends side
.subckt channel inp inn outp outn
Xp inp outp side
Xn inn outn side
.ends channel
"""


@pytest.fixture(scope="module")
def matched_line():
    return channel.Channel(channel.parse_netlist(LINE))


@pytest.fixture(scope="module")
def lane_channel():
    return channel.Channel.read()


def triangle(centre_ps, height=200.0, lead_ui=2, span_ui=10):
    """Pulse of half-width one UI, peaking at centre_ps after the start of its UI."""
    time_ps = (np.arange(span_ui * SAMPLES) * GRID - lead_ui * UI) * 1e12
    return time_ps, height * np.clip(1 - np.abs(time_ps - centre_ps) / (UI * 1e12), 0.0, None)


def pattern(even, odd, time_ps, r=50.0, c=0.0, edges=None):
    even_edge, odd_edge = edges if edges is not None else (np.zeros(len(time_ps)), np.zeros(len(time_ps)))
    return params.Pattern(ratio=2.0, ui_ps=UI * 1e12, time_ps=list(time_ps), even_mv=list(even), odd_mv=list(odd),
                          even_edge_mv=list(even_edge), odd_edge_mv=list(odd_edge), residual_mv=0.0,
                          driver_r_ohm=r, driver_c_ff=c, codes={"offset": 0, "tap": 0, "cmptrim": 0})


# DUTY ERROR

@pytest.mark.parametrize("late", [1e-12, -1e-12])
def test_one_ps_duty_error_costs_its_share_of_the_pulse(matched_line, late):
    # Triangles of half-width one UI through a matched line. Sampled x after the even centre and
    # before the odd one, a bit keeps A(1 - x/UI) or A(1 - (delta - x)/UI) of its own pulse and meets
    # A(delta - x)/UI or A x/UI of one neighbour's, so the eye is A(1 - delta/UI) over that span,
    # 195 mV for A = 200 mV and delta = 1 ps. The phase grid of 0.625 ps always falls inside it.
    time_ps, even = triangle(20.0)
    _, odd = triangle(20.0 + late * 1e12)
    aligned = pulse.pattern_eye(pattern(even, even, time_ps), channel=matched_line, pad_f=0.0)
    skewed = pulse.pattern_eye(pattern(even, odd, time_ps), channel=matched_line, pad_f=0.0)
    assert skewed.eye.height == pytest.approx(200.0 * (1 - abs(late) / UI), abs=0.05)

    # Without the skew the eye loses A 2x/UI at the grid's distance x from the centre, at most 0.5 ps
    assert 197.5 - 0.05 <= aligned.eye.height <= 200.0 + 0.05

    # The odd bits arrive late by the skew given, not early
    peaks = [int(np.argmax(far)) for far in skewed.pulses]
    assert (peaks[1] - peaks[0]) * GRID == pytest.approx(late, abs=0.1e-12)


def test_even_and_odd_pulses_take_their_own_bits(matched_line):
    # A low odd pulse closes the eye to its own height, in either order
    time_ps, tall = triangle(20.0, 200.0)
    _, short = triangle(20.0, 120.0)
    one = pulse.pattern_eye(pattern(tall, short, time_ps), channel=matched_line, pad_f=0.0)
    other = pulse.pattern_eye(pattern(short, tall, time_ps), channel=matched_line, pad_f=0.0)
    # The phase grid may miss the peaks by 0.5 ps, which costs (120 + 200) 0.5/40 mV at most
    assert one.eye.height == pytest.approx(120.0, abs=4.0)
    assert other.eye.height == pytest.approx(one.eye.height, abs=0.1)
    assert one.pulses[0].max() == pytest.approx(200.0, abs=0.5) and other.pulses[0].max() == pytest.approx(120.0, abs=0.5)


def test_pattern_and_step_paths_agree_on_one_pulse(lane_channel):
    # The bit pulse of ideal steps, main and post one UI later, through either path
    main, post = pulse.ideal_pad_steps(6.0, 2.0)
    direct = pulse.far_end_eye(main, post, 50.0, 0.0, channel=lane_channel).eye
    bit = pulse.pulse_from_step(main, SAMPLES) + np.roll(pulse.pulse_from_step(post, SAMPLES), SAMPLES)
    lead = 2 * SAMPLES
    shaped = np.concatenate([np.zeros(lead), bit[:12 * SAMPLES]])
    time_ps = (np.arange(shaped.size) * GRID - lead * GRID) * 1e12
    # The pad pulses hold the bench impedance, as the pattern deck's pads do
    via_pattern = pulse.pattern_eye(pattern(shaped, shaped, time_ps), channel=lane_channel).eye
    assert via_pattern.height == pytest.approx(direct.height, rel=0.005)


# LEAST-SQUARES PULSES

def synthetic(even, odd, stream, t_first, level=12.0, edges=None):
    """Pad waveform from known pulses and edge pulses, with a common level."""
    time = np.arange(0, (stream.size + 4) * UI, GRID)
    wave = np.full(time.size, level)
    starts = t_first + np.arange(stream.size) * UI
    lead = 2 * UI
    centred = stream - 0.5
    for index, (start, bit) in enumerate(zip(starts, centred)):
        shapes = [(bit, even if index % 2 == 0 else odd)]
        if edges is not None and 0 < index < stream.size - 1:
            weight = 4 * centred[index - 1] * bit * centred[index + 1]
            shapes.append((weight, edges[index % 2]))
        for weight, shape in shapes:
            wave += weight * np.interp(time - start + lead, np.arange(shape.size) * GRID, shape, left=0, right=0)
    return time, wave


def smooth_pulse(rise_ps, height, post):
    time_ps, _ = triangle(0.0)
    t = time_ps * 1e-12
    step = lambda delay: height * (1 - np.exp(-np.clip(t - delay, 0, None) / (rise_ps * 1e-12)))
    main = step(0.0) - step(UI)
    return time_ps, main - post / height * (step(UI) - step(2 * UI))


def edge_pulse(at_ps, height):
    """A short bump at a bit's edge, as a data-dependent edge gives."""
    time_ps, _ = triangle(0.0)
    return height * np.exp(-0.5 * ((time_ps - at_ps) / 4.0) ** 2)


@pytest.mark.parametrize("swap", [False, True])
def test_bit_pulses_recover_known_pulses(swap):
    time_ps, even = smooth_pulse(6.0, 300.0, 100.0)
    _, odd = smooth_pulse(8.0, 280.0, 90.0)
    edges = [edge_pulse(5.0, -20.0), edge_pulse(7.0, -12.0)]
    if swap:
        even, odd = odd, even
        edges = edges[::-1]
    stream = measure.prbs7(300)
    time, wave = synthetic(even, odd, stream, 50e-12, edges=edges)
    found_time, *found, misfit = pulse.bit_pulses(time, wave, stream, 50e-12, UI, 20, 280)
    assert np.allclose(found_time, time_ps)
    assert misfit < 0.05
    for got, wanted in zip(found, [even, odd, *edges]):
        assert np.max(np.abs(got - wanted)) < 0.1


def test_edge_weights_mark_each_bit_by_its_neighbours():
    # 0 1 1 0 1 0 repeating: 4 (d[n-1] - 1/2)(d[n] - 1/2)(d[n+1] - 1/2), the first bit after the last
    bits = np.array([0, 1, 1, 0, 1, 0])
    assert list(pulse.edge_weights(bits)) == [0.5, -0.5, -0.5, -0.5, 0.5, 0.5]
    assert list(pulse.edge_weights(1 - bits)) == [-0.5, 0.5, 0.5, 0.5, -0.5, -0.5]


def test_edge_pulses_move_the_far_end(matched_line):
    # An edge pulse adds its own height at the eye centre of every bit with weight +1/2 and takes it
    # from those with -1/2, so the eye loses the full pulse height
    time_ps, even = triangle(20.0, 200.0)
    bump = triangle(20.0, 10.0)[1]
    plain = pulse.pattern_eye(pattern(even, even, time_ps), channel=matched_line, pad_f=0.0)
    bumped = pulse.pattern_eye(pattern(even, even, time_ps, edges=(bump, bump)), channel=matched_line, pad_f=0.0)
    assert plain.eye.height - bumped.eye.height == pytest.approx(10.0, abs=0.5)


def test_bit_pulses_refuse_bad_input():
    time_ps, even = smooth_pulse(6.0, 300.0, 100.0)
    stream = measure.prbs7(300)
    time, wave = synthetic(even, even, stream, 50e-12)
    garbled = wave.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError):
        pulse.bit_pulses(time, garbled, stream, 50e-12, UI, 20, 280)
    with pytest.raises(ValueError):
        pulse.bit_pulses(time, wave, stream[:200], 50e-12, UI, 20, 280)
    with pytest.raises(ValueError):
        pulse.bit_pulses(time[:4000], wave[:4000], stream, 50e-12, UI, 20, 280)
    # A stream of alternate bits ties every even bit to the same value, so the pulses are not separable
    alternate = np.tile([1, 0], 150).astype(np.uint8)
    with pytest.raises(ValueError, match="separate"):
        pulse.bit_pulses(time, wave, alternate, 50e-12, UI, 20, 280)


# GARBLED PATTERN SECTION

@pytest.mark.parametrize("change", [
    lambda p: replace(p, even_mv=[-v for v in p.even_mv]),
    lambda p: replace(p, odd_mv=p.odd_mv[:-1]),
    lambda p: replace(p, odd_mv=p.odd_mv[:-1] + [float("nan")]),
    lambda p: replace(p, time_ps=[2 * t for t in p.time_ps]),
    lambda p: replace(p, time_ps=[t + 10.1 for t in p.time_ps]),
    lambda p: replace(p, even_mv=list(np.array(p.even_mv) + 50.0)),
    lambda p: replace(p, ui_ps=80.0),
    lambda p: replace(p, driver_r_ohm=0.0),
])
def test_garbled_pattern_raises(matched_line, change):
    time_ps, even = triangle(20.0)
    with pytest.raises(ValueError):
        pulse.pattern_eye(change(pattern(even, even, time_ps)), channel=matched_line, pad_f=0.0)


def test_pattern_section_round_trip(tmp_path):
    from tests.test_model_eye import ideal_step, lane_params
    time_ps, even = triangle(20.0)
    lane = lane_params(ideal_step())
    lane.pattern = pattern(even, even, time_ps, 48.0, 104.0)
    lane.save(tmp_path / "params.json")
    loaded = params.load(tmp_path / "params.json")
    assert loaded.pattern == lane.pattern and loaded.step == lane.step


def test_lane_eye_takes_the_pattern_at_its_ratio(lane_channel):
    from tests.test_model_eye import ideal_step, lane_params
    time_ps, even = triangle(20.0)
    lane = lane_params(ideal_step())
    lane.pattern = pattern(even, even, time_ps)
    height, _, _ = pulse.lane_eye(lane, 2.0, channel=lane_channel)
    assert height == pytest.approx(pulse.pattern_eye(lane.pattern, channel=lane_channel).eye.height)
    stepped, _, _ = pulse.lane_eye(lane, 3.0, channel=lane_channel)
    lane.pattern = None
    assert stepped == pytest.approx(pulse.lane_eye(lane, 3.0, channel=lane_channel)[0])


# CHANNEL FROM THE PADS

CASE = Path(__file__).parent / "cases" / "lane_pads_tt.txt"


def lane_case():
    data = np.loadtxt(CASE)
    return data[:, 0] * 1e-12, data[:, 1], data[:, 2]


def test_lane_pads_through_the_channel_give_its_far_end(lane_channel):
    time, tx, rx = lane_case()
    grid, far = pulse.far_end_from_pads(time, tx, lane_channel)
    # From 4 ns the far end carries the first words, 154 mV peak to peak
    late = grid >= 4e-9
    error = far[late] - np.interp(grid[late], time, rx)
    swing = np.ptp(rx[time >= 4e-9])
    assert swing > 100.0
    assert np.sqrt(np.mean(error ** 2)) < 0.005 * swing and np.abs(error).max() < 0.01 * swing

    # Without the far-end pads the waveform is off by about 4 % rms, so the load counts
    _, bare = pulse.far_end_from_pads(time, tx, lane_channel, pad_f=0.0)
    assert np.sqrt(np.mean((bare[late] - np.interp(grid[late], time, rx)) ** 2)) > 0.02 * swing


def test_channel_from_the_pads_of_a_matched_line(matched_line):
    # A matched line with no pad delays the pad waveform by its 0.5 ns and halves nothing
    time = np.arange(0.0, 2e-9, 1e-12)
    pad = 100.0 * np.clip((time - 0.1e-9) / 20e-12, 0.0, 1.0)
    grid, far = pulse.far_end_from_pads(time, pad, matched_line, pad_f=0.0, receiver_ohm=50.0)
    assert np.allclose(far, np.interp(grid - 0.5e-9, time, pad, left=0.0), atol=0.05)


@pytest.mark.parametrize("change", ["nan", "backwards", "short"])
def test_garbled_pad_record_raises(lane_channel, change):
    time, tx, _ = lane_case()
    if change == "nan":
        tx = tx.copy()
        tx[100] = np.nan
    elif change == "backwards":
        time = time[::-1]
    else:
        time, tx = time[:1], tx[:1]
    with pytest.raises(ValueError):
        pulse.far_end_from_pads(time, tx, lane_channel)
