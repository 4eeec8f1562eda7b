import numpy as np
import pytest

from lanedriver import measure, pairlink
from model import pulse

UI = 40e-12
STEP = 0.5e-12
LANE1_STATE = 0x07


def nrz(bits, latency, delay=0.0, swing=0.2, tau=8e-12, count=None, isi=0.0):
    """A differential NRZ waveform of the bits from t = 0, bit k in UI k + latency, with first-order edges.

    isi moves each edge later by that many seconds for every equal bit before it (up to three), so
    the crossing times depend on the pattern.
    """
    count = count or len(bits) + latency + 4
    t = np.arange(int(count * UI / STEP)) * STEP
    level = np.full(t.size, -swing / 2)
    signed = 2 * np.asarray(bits, dtype=float) - 1
    previous = -1.0
    run = 0
    for index, value in enumerate(signed):
        if value != previous:
            edge = (index + latency) * UI + delay + isi * min(run, 3)
            level = level + (value - previous) * swing / 2 * (t >= edge) * (1 - np.exp(-np.clip(t - edge, 0, None) / tau))
            run = 0
        run += 1
        previous = value
    return t, level


class Straight:
    """A channel of zero length: its far end is its near end."""

    def abcd(self, f):
        return np.broadcast_to(np.eye(2, dtype=complex), (2, np.size(f), 2, 2))


def ramp(rise=20e-12, fall=None, swing=0.2, span=2e-9):
    """Raised-cosine edges, whose slope peaks at pi/2 times swing over rise."""
    t = np.arange(0, span, 0.5e-12)
    edge = lambda start, length: (1 - np.cos(np.pi * np.clip((t - start) / length, 0, 1))) / 2
    v = 0.5 + swing * edge(0.3e-9, rise)
    if fall:
        v -= swing * edge(1.2e-9, fall)
    return t, v


# CROSSTALK, KNOWN ANSWERS

def test_a_ramp_into_a_resistor_gives_c_dv_dt_times_r():
    # 5 fF times 0.2 V in 20 ps peaks at 78.5 uA, into 50 ohm of driver beside 50 ohm of termination
    t, v = ramp()
    result = pairlink.crosstalk(t, v, 5e-15, 50.0, 0.0, 0, 0.0, channel=Straight(), pad_f=0.0)
    expected = 25.0 * 5e-15 * 0.2 / 20e-12 * np.pi / 2
    assert result.pad_peak == pytest.approx(expected, rel=0.01)
    assert result.far_peak_to_peak == pytest.approx(expected, rel=0.01)
    assert result.time[np.argmax(result.pad)] == pytest.approx(0.31e-9, abs=1e-12)


def test_a_falling_edge_twice_as_fast_doubles_the_dip():
    t, v = ramp(fall=10e-12)
    result = pairlink.crosstalk(t, v, 5e-15, 50.0, 0.0, 0, 0.0, channel=Straight(), pad_f=0.0)
    rise = 25.0 * 5e-15 * 0.2 / 20e-12 * np.pi / 2
    assert result.far.min() == pytest.approx(-2 * rise, rel=0.01)
    assert result.far_peak_to_peak == pytest.approx(3 * rise, rel=0.01)


def test_the_far_end_is_the_pad_through_the_channel():
    t, v = ramp(span=3e-9)
    result = pairlink.crosstalk(t, v, 5e-15, 50.0, 120.0, 0, 0.0)
    grid, far = pulse.far_end_from_pads(result.time, result.pad)
    assert np.abs(far - result.far[:far.size]).max() < 0.01 * np.abs(result.far).max()
    # The pad's capacitance spreads the charge, and the channel's loss takes most of the rest
    assert result.pad_peak < 1.9e-3 and result.far_peak_to_peak < result.pad_peak


def test_coupling_scales_the_crosstalk():
    t, v = ramp()
    small, large = (pairlink.crosstalk(t, v, coupling, 50.0, 120.0, 0, 0.0) for coupling in (2.5e-15, 5e-15))
    assert large.far_peak_to_peak == pytest.approx(2 * small.far_peak_to_peak, rel=0.01)


def test_only_what_follows_t_from_counts():
    t, v = ramp(fall=10e-12)
    late = pairlink.crosstalk(t, v, 5e-15, 50.0, 0.0, 0, 1.0e-9, channel=Straight(), pad_f=0.0)
    assert late.far_peak_to_peak == pytest.approx(2 * 25.0 * 5e-15 * 0.2 / 20e-12 * np.pi / 2, rel=0.01)


# CROSSTALK, GARBLED INPUT

@pytest.mark.parametrize("change", [{"coupling_f": 0.0}, {"driver_r_ohm": -50.0}, {"side": 2},
                                    {"t_from": 5e-9}, {"nan": True}, {"short": True}])
def test_garbled_crosstalk_input_fails(change):
    t, v = ramp()
    arguments = {"coupling_f": 5e-15, "driver_r_ohm": 50.0, "driver_c_ff": 120.0, "side": 0, "t_from": 0.0}
    if change.pop("nan", False):
        v = v.copy()
        v[100] = np.nan
    if change.pop("short", False):
        t, v = t[:8], v[:8]
    arguments.update(change)
    with pytest.raises(ValueError):
        pairlink.crosstalk(t, v, **arguments)


# SKEW

@pytest.fixture(scope="module")
def far_ends():
    lane0 = measure.prbs7(300, state=0x7F)
    lane1 = measure.prbs7(300, state=LANE1_STATE)
    return lane0, lane1


def delay_of(bits, delay, isi=0.0):
    t, v = nrz(bits, 20, delay=delay, isi=isi)
    # The edge's 50 % point is tau ln 2 after its start, and link_check's eye centre sits mid-UI
    return pairlink.crossings(t, v, bits, 0.0, UI, 20, 0.5)


@pytest.mark.parametrize("first, second", [(0.0, 3e-12), (3e-12, 0.0)])
def test_skew_has_the_size_and_sign_of_a_known_delay(far_ends, first, second):
    lane0, lane1 = far_ends
    skew = pairlink.skew(delay_of(lane0, first), delay_of(lane1, second))
    assert skew == pytest.approx(second - first, abs=0.02e-12)


def test_pattern_delay_is_taken_out(far_ends):
    # Edges after long runs come late; over whole periods both lanes carry the same runs
    lane0, lane1 = far_ends
    skew = pairlink.skew(delay_of(lane0, 0.0, isi=2e-12), delay_of(lane1, 3e-12, isi=2e-12))
    assert skew == pytest.approx(3e-12, abs=0.02e-12)


def test_lane_delay_counts_from_the_sent_bit(far_ends):
    lane0, _ = far_ends
    found = delay_of(lane0, 2e-12)
    assert found.delay == pytest.approx(20 * UI + 2e-12 + 8e-12 * np.log(2), abs=0.05e-12)


def test_crossings_use_whole_periods(far_ends):
    lane0, _ = far_ends
    found = delay_of(lane0, 0.0)
    span = found.indices.max() - found.indices.min()
    assert span < 2 * pairlink.PRBS_PERIOD
    assert np.sum(lane0[found.indices.min():found.indices.min() + 2 * pairlink.PRBS_PERIOD]
                  != lane0[found.indices.min() - 1:found.indices.min() - 1 + 2 * pairlink.PRBS_PERIOD]) \
        == found.indices.size


def test_a_closed_transition_fails(far_ends):
    lane0, _ = far_ends
    t, v = nrz(lane0, 20)
    with pytest.raises(ValueError, match="does not cross"):
        pairlink.crossings(t, np.abs(v), lane0, 0.0, UI, 20, 0.5)


def test_too_short_a_far_end_fails(far_ends):
    lane0, _ = far_ends
    t, v = nrz(lane0[:100], 20)
    with pytest.raises(ValueError, match="whole PRBS7"):
        pairlink.crossings(t, v, lane0[:100], 0.0, UI, 20, 0.5)


# CLOCK SWING AND BIAS

def test_dip_against_the_level_before():
    t = np.arange(0, 10e-9, 1e-12)
    v = 0.44 - 0.027 * np.exp(-np.clip(t - 5e-9, 0, None) / 1e-9) * (t > 5e-9)
    assert pairlink.dip(t, v, 5e-9, 1e-9) == pytest.approx(0.027, abs=0.001)
    assert pairlink.dip(t, 0.88 - v, 5e-9, 1e-9) == pytest.approx(0.0, abs=0.5e-3)
    with pytest.raises(ValueError):
        pairlink.dip(t, v, 0.5e-9, 1e-9)


# SLICE CURRENT

def test_mean_over_a_step_and_a_ramp():
    t = np.linspace(0, 10e-9, 1001)
    step = np.where(t < 5e-9, 8e-3, 6e-3)
    assert pairlink.mean_over(t, step, 4e-9, 6e-9) == pytest.approx(7e-3, rel=1e-3)
    assert pairlink.mean_over(t, 1e-3 * t / 1e-9, 2e-9, 4e-9) == pytest.approx(3e-3, rel=1e-6)


def test_lowest_mean_keeps_a_dip_and_drops_the_ripple():
    t = np.arange(0, 10e-9, 1e-12)
    ripple = 0.5e-3 * np.sign(np.sin(2 * np.pi * t / 80e-12))
    dip = 1.2e-3 * np.exp(-np.clip(t - 5e-9, 0, None) / 0.6e-9) * (t >= 5e-9)
    current = 8e-3 + ripple - dip
    assert pairlink.lowest_mean(t, current, 4e-9, 9e-9, 80e-12) == pytest.approx(8e-3 - 1.2e-3, abs=0.1e-3)
    # A dip twice as deep reads twice as deep
    deeper = 8e-3 + ripple - 2 * dip
    assert 8e-3 - pairlink.lowest_mean(t, deeper, 4e-9, 9e-9, 80e-12) == pytest.approx(2.4e-3, abs=0.15e-3)
    # The dip lies before the window, so the window reads the settled level
    assert pairlink.lowest_mean(t, current, 9e-9, 9.9e-9, 80e-12) == pytest.approx(8e-3, abs=0.02e-3)


@pytest.mark.parametrize("span, start, stop", [(0.0, 1e-9, 2e-9), (2e-9, 1e-9, 2e-9), (80e-12, 1e-9, 20e-9)])
def test_lowest_mean_outside_the_waveform_fails(span, start, stop):
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        pairlink.lowest_mean(t, np.ones_like(t), start, stop, span)


def test_slice_current_with_a_gap_fails():
    t = np.linspace(0, 10e-9, 1001)
    v = np.ones_like(t)
    v[500] = np.nan
    with pytest.raises(ValueError):
        pairlink.mean_over(t, v, 1e-9, 9e-9)
