from dataclasses import dataclass

import numpy as np

from lanedriver import measure
from model import channel as channel_model
from model import pulse

PRBS_PERIOD = 127


@dataclass(frozen=True)
class Crosstalk:
    time: np.ndarray            # s, the model's grid from the waveform's start
    pad: np.ndarray             # victim pad volts from the coupling
    far: np.ndarray             # victim far-end volts of the coupled side, which the differential carries
    pad_peak: float             # volts, largest magnitude at the pad from t_from
    far_peak_to_peak: float     # volts, at the far end from t_from


@dataclass(frozen=True)
class Crossings:
    indices: np.ndarray         # sent bit after each transition
    times: np.ndarray           # s, far-end zero crossings
    delay: float                # s, mean of time less index times UI


def _waveform(t, v, name):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise ValueError(f"{name}: time and values must be one-dimensional, of one length and at least 16 long")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError(f"{name}: the waveform must be finite with time rising")
    return t, v


def _bits(sent, name):
    array = np.asarray(sent)
    if array.ndim != 1 or array.size < 2 or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must be a one-dimensional array of 0 and 1")
    return array.astype(np.int64)


# CROSSTALK

def crosstalk(t, aggressor_pad, coupling_f, driver_r_ohm, driver_c_ff, side, t_from, channel=None,
              pad_f=channel_model.PAD_F, receiver_ohm=channel_model.RECEIVER_OHM):
    """Victim pad and far-end waveforms of the current that the aggressor's pad drives through the coupling.

    The current is coupling_f times the slope of the aggressor's own pad voltage. It flows into one
    pad of the victim (side 0 for txp, 1 for txn), whose admittance is its driver's R and C, the pad,
    the coupling capacitor against the aggressor's pad, and that side of the model's channel loaded
    by the far pads and termination. The victim's own swing across the coupling only loads its pad,
    so it is left out. The differential far end carries the coupled side's far end, negated for txn.
    """
    t, v = _waveform(t, aggressor_pad, "aggressor pad")
    if not coupling_f > 0 or not driver_r_ohm > 0 or not driver_c_ff >= 0:
        raise ValueError(f"coupling {coupling_f} F, driver {driver_r_ohm} ohm and {driver_c_ff} fF out of range")
    if side not in (0, 1):
        raise ValueError(f"side {side} is neither 0 (txp) nor 1 (txn)")
    if not t[0] <= t_from < t[-1]:
        raise ValueError(f"t_from {t_from} lies outside the waveform")
    channel = channel or channel_model.Channel.read()

    # Coupling current on the model's grid, zero after the record so the channel's tail does not wrap
    count = pulse.window_count(t[-1] - t[0])
    grid = t[0] + np.arange(count) * pulse.GRID
    inside = grid <= t[-1]
    current = np.zeros(count)
    current[inside] = coupling_f * np.gradient(np.interp(grid[inside], t, v), pulse.GRID)

    f = np.fft.rfftfreq(count, pulse.GRID)
    abcd = channel.abcd(f)[side]
    a, b = abcd[..., 0, 0], abcd[..., 0, 1]
    load = 1 / receiver_ohm + 2j * np.pi * f * pad_f
    source = channel_model.driver_admittance(f, driver_r_ohm, driver_c_ff, pad_f + coupling_f)
    far_per_amp = channel_model.loaded_transimpedance(abcd, source, load)
    spectrum = np.fft.rfft(current)
    far = np.fft.irfft(spectrum * far_per_amp, count)[inside]
    pad = np.fft.irfft(spectrum * far_per_amp * (a + b * load), count)[inside]
    late = grid[inside] >= t_from
    return Crosstalk(time=grid[inside], pad=pad, far=far, pad_peak=float(np.abs(pad[late]).max()),
                     far_peak_to_peak=float(np.ptp(far[late])))


# SKEW

def crossings(t, v, sent, t_start, ui, latency, eye_phase):
    """Far-end zero crossings of every transition over whole PRBS7 periods of the sent bits from t_start.

    The transition into sent bit i is sought between the eye centres of bits i-1 and i, at
    t_start + (i + latency + eye_phase) UI, and where the waveform crosses more than once the middle
    crossing counts. The delay is the mean of each crossing less i UI, so a lane's own pattern, the
    start of its PRBS7 included, is taken out: over a whole period every lane sends the same set of
    transitions.
    """
    t, v = _waveform(t, v, "far end")
    sent = _bits(sent, "sent bits")
    def centre(index):
        return t_start + (index + latency + eye_phase) * ui

    first = max(1, int(np.ceil((max(t[0], t_start) - t_start) / ui - latency - eye_phase)) + 1)
    last = min(sent.size - 1, int(np.floor((t[-1] - t_start) / ui - latency - eye_phase)))
    available = last - first + 1
    whole = available // PRBS_PERIOD
    if whole < 1:
        raise ValueError(f"{available} bits lie on the far-end waveform, less than a whole PRBS7 period")
    indices, times = [], []
    for index in range(first, first + whole * PRBS_PERIOD):
        if sent[index] == sent[index - 1]:
            continue
        low, high = centre(index - 1), centre(index)
        inside = (t > low) & (t < high)
        span_t = np.concatenate([[low], t[inside], [high]])
        span_v = np.concatenate([[np.interp(low, t, v)], v[inside], [np.interp(high, t, v)]])
        changes = np.nonzero(np.signbit(span_v[:-1]) != np.signbit(span_v[1:]))[0]
        if changes.size == 0:
            raise ValueError(f"the far end does not cross zero between the centres of bits {index - 1} and {index}")
        change = changes[changes.size // 2]
        a, b = span_v[change], span_v[change + 1]
        times.append(span_t[change] + (span_t[change + 1] - span_t[change]) * a / (a - b))
        indices.append(index)
    indices, times = np.array(indices), np.array(times)
    return Crossings(indices=indices, times=times, delay=float(np.mean(times - indices * ui)))


def skew(lane0, lane1):
    """Lane 1's mean far-end crossing less lane 0's, positive when lane 1 is later (s)."""
    return lane1.delay - lane0.delay


# ENERGY

def energy_per_bit_per_lane(t, i_supply, vdd, t_start, lanes=2, lane_rate=25e9, word_bits=16):
    """Supply energy over the bits of every lane (J), from a raw ngspice supply current (drawn negative)."""
    if lanes < 1:
        raise ValueError(f"{lanes} lanes")
    return measure.energy_per_bit(t, i_supply, vdd, t_start, bit_rate=lanes * lane_rate,
                                  word_bits=lanes * word_bits, drawn_is_negative=True)


# CLOCK SWING AND BIAS

def dip(t, v, t_event, settle_before):
    """Mean of v over settle_before up to t_event, less its lowest value after t_event."""
    t, v = _waveform(t, v, "bias")
    before = (t >= t_event - settle_before) & (t <= t_event)
    after = t > t_event
    if t_event - settle_before < t[0] or np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
        raise ValueError(f"the waveform does not cover {settle_before} s before and some time after {t_event}")
    return float(v[before].mean() - v[after].min())


# SLICE CURRENT

def mean_over(t, v, t_from, t_to):
    """Time average of v from t_from to t_to."""
    t, v = _waveform(t, v, "slice current")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"{t_from} to {t_to} s is not a span inside the waveform")
    inside = (t > t_from) & (t < t_to)
    grid = np.concatenate([[t_from], t[inside], [t_to]])
    values = np.interp(grid, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (t_to - t_from))


def lowest_mean(t, v, t_from, t_to, span, grid_step=1e-12):
    """Lowest time average of v over any span-long window from t_from to t_to.

    The window takes out the data's ripple on a tail current and keeps most of a shared
    reference's dip, which came back within 1 % only after about three words in a check deck at tt.
    """
    t, v = _waveform(t, v, "slice current")
    if not span > 0 or not t[0] <= t_from or not t_from + span <= t_to <= t[-1]:
        raise ValueError(f"a {span} s window does not fit from {t_from} to {t_to} s inside the waveform")
    grid = np.arange(t_from, t_to + 0.5 * grid_step, grid_step)
    values = np.interp(grid, t, v)
    width = int(round(span / grid_step))
    running = np.convolve(values, np.ones(width) / width, mode="valid")
    return float(running.min())
