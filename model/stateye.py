import argparse
import json
import math
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import budget, pulse
from model.params import RATIOS, ratio_key
from model.params import load as load_params
from model.params import load_pattern

NOISE_MV = budget.RECEIVER_NOISE_MV
RANDOM_JITTER_PS = budget.RANDOM_JITTER_PS
BERS = (1e-12, 1e-15)
PATTERNS = ("random", "prbs7", "prbs15", "prbs31")
PRBS_TAPS = {7: 6, 15: 14, 31: 28}      # x^n + x^tap + 1
BIN_MV = 0.01               # ISI histogram
LEVEL_MV = 0.05             # decision thresholds and the histogram they read
PHASE_SAMPLES = 2           # 0.5 ps between sampling phases, as the height peaks sharply
SPAN_UI = 0.75              # phases either side of the bit pulse's peak
JITTER_SIGMAS = 10          # Gaussian jitter kept to 10 sigma, 1e-23 a side
JITTER_POINTS = 41          # half a sigma apart
LOG_FLOOR = -300.0


@dataclass(frozen=True)
class Cursors:
    """Bit pulses sampled at whole UIs from a set of sampling phases.

    pulses[parity, j, i] is the pulse (mV) of a bit of that parity, sampled k = first + j UI after
    that bit, at phase i; edges holds the edge pulses the same way (zero without an edge term).
    """

    phases: np.ndarray          # UI from the peak of the mean bit pulse
    offsets: np.ndarray         # the same phases in GRID samples
    peak: int                   # GRID sample of that peak from the bit's launch
    ui: float
    pulses: np.ndarray
    edges: np.ndarray
    first: int

    @property
    def has_edges(self):
        return bool(np.any(self.edges))


@dataclass(frozen=True)
class StatEye:
    """log10 of the bit error rate against sampling phase and decision threshold."""

    phases: np.ndarray          # UI from the peak of the mean bit pulse
    levels: np.ndarray          # mV
    log10_ber: np.ndarray       # [phase, level]
    pattern: str


@dataclass(frozen=True)
class Opening:
    height_mv: float            # 0 where no threshold reaches the error rate
    width_ui: float
    phase_ui: float             # best phase, from the pulse peak
    threshold_mv: float         # middle of the vertical opening at the best phase


# INPUTS

def _check_pulses(pulses, edge_pulses):
    pulses = [np.asarray(one, dtype=float) for one in pulses]
    edges = [np.asarray(one, dtype=float) for one in edge_pulses]
    if len(pulses) not in (1, 2):
        raise ValueError(f"one bit pulse, or an even and an odd one, are needed, got {len(pulses)}")
    if len(edges) not in (0, len(pulses)):
        raise ValueError(f"{len(edges)} edge pulses for {len(pulses)} bit pulses")
    size = pulses[0].size
    for one in pulses + edges:
        if one.ndim != 1 or one.size != size or size < 2:
            raise ValueError("the pulses must be one-dimensional and of one length")
        if not np.all(np.isfinite(one)):
            raise ValueError("a pulse holds a sample that is not finite")
    if min(one.max() for one in pulses) <= 0:
        raise ValueError("a bit pulse does not peak positive")
    return pulses, edges


def _check_noise(noise_mv, random_jitter_ps, deterministic_jitter_ps):
    values = (noise_mv, random_jitter_ps, deterministic_jitter_ps)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"noise and jitter must be finite numbers, got {values}")
    if noise_mv <= 0 or random_jitter_ps < 0 or deterministic_jitter_ps < 0:
        raise ValueError(f"noise must be positive and jitter not negative, got {values}")


def pulse_peak(pulses):
    """GRID sample of the mean bit pulse's peak, the middle of its span above half its maximum."""
    mean = np.mean(pulses, axis=0)
    above = np.flatnonzero(mean >= mean.max() / 2)
    return int((above[0] + above[-1]) // 2)


def cursors(pulses, ui, edge_pulses=(), span_ui=SPAN_UI, phase_samples=PHASE_SAMPLES):
    """Every whole-UI sample of the pulses that falls in their record, at each phase."""
    pulses, edges = _check_pulses(pulses, edge_pulses)
    samples = pulse.samples_per_ui(ui)
    peak = pulse_peak(pulses)
    steps = int(round(span_ui * samples / phase_samples))
    offsets = np.arange(-steps, steps + 1) * phase_samples
    size = pulses[0].size
    first = -((peak + offsets[-1]) // samples)
    last = (size - 1 - peak - offsets[0]) // samples
    index = peak + np.arange(first, last + 1)[:, None] * samples + offsets[None, :]
    inside = (index >= 0) & (index < size)
    index = np.clip(index, 0, size - 1)

    def sampled(group):
        if not group:
            return np.zeros((2,) + index.shape)
        rows = [np.where(inside, one[index], 0.0) for one in group]
        return np.array(rows if len(rows) == 2 else rows * 2)

    return Cursors(phases=offsets / samples, offsets=offsets, peak=peak, ui=ui, pulses=sampled(pulses),
                   edges=sampled(edges), first=int(first))


# RANDOM DATA

def _shift_into(target, source, low, high, shift, weight):
    """target += weight * source[low:high] moved by shift bins, split between the two nearest bins."""
    whole = math.floor(shift)
    part = shift - whole
    segment = source[low:high] * weight
    target[low + whole:high + whole] += segment * (1 - part)
    target[low + whole + 1:high + whole + 1] += segment * part
    return whole


def _one_levels(bit_pulses, edge_pulses, main, size, zero):
    """Histogram of the sampled level of a one (bins of BIN_MV, bin zero at index zero).

    bit_pulses and edge_pulses are the cursors of the bits in the order they are sent, the sampled bit
    at main. Every other bit, and the bits just outside, are 0 or 1 with equal chance and independent.
    A bit adds +-p/2, and its edge weight e[m] = 4 (d[m-1] - 1/2)(d[m] - 1/2)(d[m+1] - 1/2) adds +-q/2, so
    the sum is a Markov chain over the last two bits sent.
    """
    scale = 0.5 / BIN_MV
    free = ((1, 0.5), (-1, 0.5))
    count = len(bit_pulses)
    start = np.zeros(size)
    start[zero] = 1.0
    low, high = zero, zero + 1

    if not np.any(edge_pulses):
        levels = start
        for position in range(count):
            moved = np.zeros(size)
            wholes = [_shift_into(moved, levels, low, high, sign * bit_pulses[position] * scale, weight)
                      for sign, weight in (((1, 1.0),) if position == main else free)]
            levels, low, high = moved, low + min(wholes), high + max(wholes) + 1
        return levels

    # states[a, b]: a and b index the signs (+1, -1) of the bit before last and the last bit sent
    signs = (1, -1)
    states = np.zeros((2, 2, size))
    wholes = []
    for sign, weight in (((1, 1.0),) if main == 0 else free):
        for before in range(2):
            wholes.append(_shift_into(states[before, signs.index(sign)], start, low, high,
                                      sign * bit_pulses[0] * scale, weight / 2))
    low, high = low + min(wholes), high + max(wholes) + 1
    for position in range(1, count + 1):
        bit = bit_pulses[position] if position < count else 0.0
        edge = edge_pulses[position - 1]
        moved = np.zeros((2, 2, size))
        wholes = []
        for c, weight in (((1, 1.0),) if position == main else free):
            target = signs.index(c)
            for a in range(2):
                for b in range(2):
                    shift = c * (bit + signs[a] * signs[b] * edge) * scale
                    wholes.append(_shift_into(moved[b, target], states[a, b], low, high, shift, weight))
        states, low, high = moved, low + min(wholes), high + max(wholes) + 1
    return states.sum(axis=(0, 1))


def _reach(marks):
    """Largest excursion (mV) of a sum of every cursor, whatever the parities."""
    return 0.5 * (np.abs(marks.pulses).max(axis=0).sum(axis=0) + np.abs(marks.edges).max(axis=0).sum(axis=0)).max()


def _bins_for(reach_mv, cursor_count):
    """Histogram size and zero bin, a whole number of LEVEL_MV steps either side.

    Every shift may widen the span by one bin, so each cursor adds a bin of room.
    """
    ratio = int(round(LEVEL_MV / BIN_MV))
    half = int(math.ceil((reach_mv / BIN_MV + cursor_count + 2) / ratio)) * ratio
    return 2 * half + 1, half


def random_levels(marks):
    """Histograms of the sampled level of the ones and of the zeros for random data, each bin the share
    of all bits: (ones, zeros, bin of zero).

    The sampled bit is even or odd with equal chance, and the two are averaged, as a receiver that
    samples every bit at one phase sees both. Flipping every bit flips every level, so the zeros'
    histogram is the ones' mirrored.
    """
    size, zero = _bins_for(_reach(marks), marks.pulses.shape[1] + 1)
    parities = 2 if (marks.has_edges or not np.array_equal(marks.pulses[0], marks.pulses[1])) else 1
    count = marks.pulses.shape[1]
    main = -marks.first
    ones = np.zeros((marks.phases.size, size))
    for phase in range(marks.phases.size):
        for parity in range(parities):
            # Sent order runs from the last cursor back to the first; a bit k UI before the sampled one
            # has the sampled bit's parity when k is even
            order = np.arange(count)[::-1]
            bit_parity = (parity + marks.first + order) % 2
            bit_pulses = marks.pulses[bit_parity, order, phase]
            edge_pulses = marks.edges[bit_parity, order, phase]
            ones[phase] += _one_levels(bit_pulses, edge_pulses, count - 1 - main, size, zero) / parities
    return ones / 2, ones[:, ::-1] / 2, zero


# PRBS

def prbs(order, count, state=None):
    """PRBS of x^order + x^tap + 1 as a Fibonacci LFSR, in measure.prbs7's convention."""
    if order not in PRBS_TAPS:
        raise ValueError(f"no PRBS of order {order}; there are {sorted(PRBS_TAPS)}")
    mask = (1 << order) - 1
    state = mask if state is None else state
    if not 0 < state <= mask:
        raise ValueError(f"PRBS{order} state must be 1..{mask}, got {state}")
    tap = PRBS_TAPS[order]
    bits = np.empty(count, dtype=np.uint8)
    for position in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[position] = new
    return bits


def window_levels(pulses, ui, stream, edge_pulses=(), offsets=(0,)):
    """Sampled level of every bit of a repeating stream at phase offsets (GRID samples from the pulse peak).

    The stream repeats, so each offset's whole-UI samples of a pulse fold onto the period and the
    levels are their circular convolution with the bit weights, as pulse.superpose gives them.
    Returns an array [bit, offset].
    """
    pulses, edges = _check_pulses(pulses, edge_pulses)
    stream = np.asarray(stream)
    if stream.ndim != 1 or stream.size < 2 or not set(np.unique(stream)) <= {0, 1}:
        raise ValueError("the stream must hold bits")
    if len(pulses) == 2 and stream.size % 2:
        raise ValueError("even and odd pulses need a stream of even length")
    samples = pulse.samples_per_ui(ui)
    count = stream.size
    peak = pulse_peak(pulses)
    parities = len(pulses)

    # Bit weights of each parity, and the pulse that goes with them
    pairs = []
    for weights, group in ((stream - 0.5, pulses), (pulse.edge_weights(stream), edges)):
        for parity, shape in enumerate(group):
            picked = np.zeros(count)
            picked[parity::parities] = weights[parity::parities]
            pairs.append((np.fft.rfft(picked), shape))

    levels = np.empty((count, len(offsets)))
    for column, offset in enumerate(offsets):
        spectrum = np.zeros(count // 2 + 1, dtype=complex)
        for weights, shape in pairs:
            start = (peak + offset) % samples
            cursor = (peak + offset - start) // samples
            folded = np.zeros(count)
            np.add.at(folded, (np.arange(start, shape.size, samples) // samples - cursor) % count,
                      shape[start::samples])
            spectrum += weights * np.fft.rfft(folded)
        levels[:, column] = np.fft.irfft(spectrum, count)
    return levels


def _histogram(values, size, zero):
    """Rows of values (mV) binned on BIN_MV, each value split between its two nearest bins."""
    position = values / BIN_MV + zero
    if position.min() < 0 or position.max() >= size - 1:
        raise ValueError("a level falls outside the histogram")
    whole = np.floor(position).astype(np.int64)
    part = position - whole
    rows = np.arange(values.shape[0])[:, None] * size
    flat = np.bincount((rows + whole).ravel(), (1 - part).ravel(), values.shape[0] * size)
    flat += np.bincount((rows + whole + 1).ravel(), part.ravel(), values.shape[0] * size)
    return flat.reshape(values.shape[0], size)


def pattern_levels(pulses, ui, edge_pulses, marks, order):
    """Histograms of the sampled level of the ones and of the zeros over every bit of a PRBS period at each
    parity, each bin the share of all bits."""
    period = (1 << order) - 1
    stream = np.tile(prbs(order, period), 2)
    values = window_levels(pulses, ui, stream, edge_pulses, marks.offsets)
    size, zero = _bins_for(max(np.abs(values).max(), _reach(marks)), 1)
    ones = stream == 1
    return (_histogram(values[ones].T, size, zero) / stream.size, _histogram(values[~ones].T, size, zero) / stream.size,
            zero)


# ERROR RATE

def _q(x):
    return 0.5 * np.vectorize(math.erfc)(np.asarray(x, dtype=float) / math.sqrt(2))


def _coarse(levels):
    """A BIN_MV histogram on the LEVEL_MV grid, each bin split between its two nearest levels."""
    ratio = int(round(LEVEL_MV / BIN_MV))
    rows, size = levels.shape
    blocks = levels[:, :size - 1].reshape(rows, -1, ratio)
    part = np.arange(ratio) / ratio
    coarse = np.zeros((rows, blocks.shape[1] + 1))
    coarse[:, :-1] += blocks @ (1 - part)
    coarse[:, 1:] += blocks @ part
    coarse[:, -1] += levels[:, -1]
    return coarse


def error_map(ones, zeros, zero, noise_mv, reach_mv):
    """log10 of the bit error rate [phase, level] for levels within reach_mv of zero, with Gaussian noise.

    ones and zeros hold each level's share of all bits. A one errs below the threshold and a zero above it.
    """
    ratio = int(round(LEVEL_MV / BIN_MV))
    ones, zeros = _coarse(ones), _coarse(zeros)
    centre = zero // ratio
    reach = min(int(math.ceil(reach_mv / LEVEL_MV)), centre)
    levels = np.arange(-reach, reach + 1)
    bins = np.arange(ones.shape[1]) - centre
    tail = _q(np.arange(-bins.size - reach, bins.size + reach + 1) * LEVEL_MV / noise_mv)
    middle = bins.size + reach
    ber = np.empty((ones.shape[0], levels.size))
    for start in range(0, levels.size, 256):
        chunk = levels[start:start + 256]
        below = tail[middle + bins[None, :] - chunk[:, None]]     # a one below the threshold
        above = tail[middle + chunk[:, None] - bins[None, :]]     # a zero above it
        ber[:, start:start + 256] = ones @ below.T + zeros @ above.T
    with np.errstate(divide="ignore"):
        logs = np.log10(ber)
    return levels * LEVEL_MV, np.maximum(logs, LOG_FLOOR)


def jittered(phases, logs, ui, random_jitter_ps, deterministic_jitter_ps):
    """Error rates averaged over a sampling instant moved by dual-Dirac and Gaussian jitter.

    Half the instants move by +DJ/2 and half by -DJ/2, each with Gaussian jitter of random_jitter_ps rms.
    Rates between phases are interpolated in log10.
    """
    if random_jitter_ps == 0 and deterministic_jitter_ps == 0:
        return logs
    ui_ps = ui * 1e12
    if random_jitter_ps > 0:
        spread = np.linspace(-JITTER_SIGMAS, JITTER_SIGMAS, JITTER_POINTS)
        weights = np.exp(-spread ** 2 / 2)
        weights /= weights.sum()
        spread = spread * random_jitter_ps
    else:
        spread, weights = np.zeros(1), np.ones(1)
    step = phases[1] - phases[0]
    positions = np.arange(phases.size)
    total = np.zeros_like(logs)
    for centre in (deterministic_jitter_ps / 2, -deterministic_jitter_ps / 2):
        for moved, weight in zip(spread + centre, weights):
            where = np.clip(positions + moved / ui_ps / step, 0, phases.size - 1)
            low = np.minimum(np.floor(where).astype(int), phases.size - 2)
            part = (where - low)[:, None]
            total += 0.5 * weight * 10 ** ((1 - part) * logs[low] + part * logs[low + 1])
    with np.errstate(divide="ignore"):
        return np.maximum(np.log10(total), LOG_FLOOR)


def statistical_eye(pulses, ui, edge_pulses=(), pattern="random", noise_mv=NOISE_MV,
                    random_jitter_ps=RANDOM_JITTER_PS, deterministic_jitter_ps=0.0, phase_samples=PHASE_SAMPLES):
    """Bit error rate ESTIMATE against sampling phase and threshold of far-end bit pulses on the GRID.

    pulses holds one bit pulse, or an even and an odd one, each the far end's change for a bit going
    from 0 to 1 (so a bit adds +-p/2 about the middle level), and edge_pulses the edge term's pulses
    (pulse.edge_weights). Noise is Gaussian with noise_mv rms at the receiver. Jitter is dual-Dirac,
    deterministic_jitter_ps peak to peak, plus Gaussian random jitter.

    pattern is random data, with every bit independent, or a PRBS. PRBS7 and PRBS15 are enumerated:
    every bit of two periods, so that each window comes once at each parity. PRBS31 is taken as
    random data. Any 31 bits in a row of PRBS31 run through every nonzero word once a period, so
    over the 31 cursors around the main one its windows are random data's less the all-zero window,
    a run of zeros whose level lies far from any threshold and whose share is 2^-31. The response
    is longer than 31 UI, and there the bits are sums (modulo 2) of nearer ones. Every pair of bits
    is still independent, so the ISI has random data's mean and variance, and with the sampled bit
    fixed only the cursors 28 and 31 UI behind it are tied (and those at twice, four and eight times
    these spacings), where the response is below 1 mV. Ties of more bits remain, so the PRBS31
    figures are random data's, with that caveat.
    """
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, got {pattern!r}")
    _check_noise(noise_mv, random_jitter_ps, deterministic_jitter_ps)
    marks = cursors(pulses, ui, edge_pulses, phase_samples=phase_samples)
    if pattern in ("random", "prbs31"):
        ones, zeros, zero = random_levels(marks)
    else:
        ones, zeros, zero = pattern_levels(pulses, ui, edge_pulses, marks, int(pattern[4:]))
    reach = 0.5 * np.abs(marks.pulses[:, -marks.first]).max() + 10 * noise_mv
    levels, logs = error_map(ones, zeros, zero, noise_mv, reach)
    logs = jittered(marks.phases, logs, ui, random_jitter_ps, deterministic_jitter_ps)
    return StatEye(phases=marks.phases, levels=levels, log10_ber=logs, pattern=pattern)


# EYE AT AN ERROR RATE

def _crossing(low_x, low_value, high_x, high_value, target):
    return low_x + (high_x - low_x) * (target - low_value) / (high_value - low_value)


def _interval(axis, values, target, start=None):
    """(low, high) of axis where values <= target, over the run that holds start (the lowest value
    by default), or None where start lies above target."""
    start = int(np.argmin(values)) if start is None else start
    if values[start] > target:
        return None
    left = right = start
    while left > 0 and values[left - 1] <= target:
        left -= 1
    while right < values.size - 1 and values[right + 1] <= target:
        right += 1
    if left == 0 or right == values.size - 1:
        raise ValueError("the error rate stays below the target to the end of the grid")
    return (_crossing(axis[left], values[left], axis[left - 1], values[left - 1], target),
            _crossing(axis[right], values[right], axis[right + 1], values[right + 1], target))


def opening(eye, ber):
    """Eye height (largest vertical opening) and width (at that opening's middle threshold) at an error rate."""
    if not 0 < ber < 0.5:
        raise ValueError(f"bit error rate {ber} must lie between 0 and 0.5")
    target = math.log10(ber)
    spans = [_interval(eye.levels, row, target) for row in eye.log10_ber]
    heights = np.array([span[1] - span[0] if span else 0.0 for span in spans])
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return Opening(height_mv=0.0, width_ui=0.0, phase_ui=math.nan, threshold_mv=math.nan)
    threshold = sum(spans[best]) / 2
    low, high = _interval(eye.phases, bathtub(eye, threshold), target, best)
    return Opening(height_mv=float(heights[best]), width_ui=float(high - low), phase_ui=float(eye.phases[best]),
                   threshold_mv=float(threshold))


def bathtub(eye, threshold_mv):
    """log10 of the error rate against phase at one threshold, interpolated in log10 between levels."""
    if not eye.levels[0] <= threshold_mv <= eye.levels[-1]:
        raise ValueError(f"threshold {threshold_mv} mV is outside the levels of the map")
    where = (threshold_mv - eye.levels[0]) / (eye.levels[1] - eye.levels[0])
    low = min(int(math.floor(where)), eye.levels.size - 2)
    part = where - low
    return (1 - part) * eye.log10_ber[:, low] + part * eye.log10_ber[:, low + 1]


# LANE

def lane_table(params, ratios=RATIOS, patterns=PATTERNS, bers=BERS, noise_mv=NOISE_MV,
               random_jitter_ps=RANDOM_JITTER_PS, curves_at=None, fits=None):
    """Eye height and width ESTIMATES of a lane's model pulses at each ratio, pattern and error rate.

    The duty-cycle error of the parameter file is the dual-Dirac jitter. Where a Pattern section
    serves the ratio the even and odd pulses already carry that error, so there it is counted twice.
    fits, where given, holds a Pattern section for every ratio by its key, in place of the parameter
    file's own. With curves_at set to a ratio, the bathtubs of random data and PRBS7 at that ratio are
    returned as well, each at the threshold of its opening at the first error rate: (table, curves).
    """
    if params.timing is None:
        raise ValueError("the parameter file has no timing section, so the duty-cycle error is unknown")
    if curves_at is not None and not any(float(ratio) == float(curves_at) for ratio in ratios):
        raise ValueError(f"bathtubs at ratio {curves_at}, which the table leaves out")
    deterministic = params.timing.dcd_ps
    table, curves = {}, {}
    for ratio in ratios:
        lane = params
        if fits is not None:
            if ratio_key(ratio) not in fits or float(fits[ratio_key(ratio)].ratio) != float(ratio):
                raise ValueError(f"no pattern fit at ratio {ratio:g}")
            lane = replace(params, pattern=fits[ratio_key(ratio)])
        pulses, edge_pulses, ui = pulse.far_end_pulses(lane, ratio)
        row = table.setdefault(f"{float(ratio):g}", {})
        eyes = {}
        wanted = set(patterns) | ({"random", "prbs7"} if curves_at is not None and float(ratio) == float(curves_at)
                                  else set())
        for pattern in [one for one in PATTERNS if one in wanted]:
            # PRBS31 is random data's eye, so it is worked out once
            same = "random" if pattern == "prbs31" else pattern
            if same not in eyes:
                eyes[same] = statistical_eye(pulses, ui, edge_pulses, same, noise_mv, random_jitter_ps, deterministic)
            if pattern in patterns:
                row[pattern] = {f"{ber:.0e}": _figures(opening(eyes[same], ber)) for ber in bers}
        if curves_at is not None and float(ratio) == float(curves_at):
            curves = {pattern: _curve(eyes[pattern], bers[0]) for pattern in ("random", "prbs7")}
    return (table, curves) if curves_at is not None else table


def _figures(found):
    return {"height_mv": round(found.height_mv, 3), "width_ui": round(found.width_ui, 4)}


def _curve(eye, ber):
    """Bathtub at the threshold of the opening at ber, or where the rate is least for a closed eye."""
    found = opening(eye, ber)
    if found.height_mv > 0:
        threshold, phase = found.threshold_mv, found.phase_ui
    else:
        row, column = np.unravel_index(np.argmin(eye.log10_ber), eye.log10_ber.shape)
        threshold, phase = float(eye.levels[column]), float(eye.phases[row])
    return {"phase_ui": np.round(eye.phases, 5).tolist(), "log10_ber": np.round(bathtub(eye, threshold), 4).tolist(),
            "threshold_mv": round(threshold, 3), "best_phase_ui": round(phase, 5), "open": found.height_mv > 0}


def best_ratio(table, ber=BERS[0]):
    """The ratio whose random-data eye is highest at ber, and its height; the lower ratio wins a tie."""
    key = f"{ber:.0e}"
    heights = {ratio: row["random"][key]["height_mv"] for ratio, row in table.items()}
    if not heights:
        raise ValueError("the table holds no ratio")
    ratio = max(heights, key=lambda name: (heights[name], -float(name)))
    return ratio, heights[ratio]


def record(path, corner, ratio, params, table, curves):
    """Writes a lane run's random-data and PRBS eyes (estimates) with their assumptions."""
    data = {
        "generator": "model/stateye.py lane_table",
        "estimate": True,
        "corner": corner,
        "ratio": float(ratio),
        "noise_mv": NOISE_MV,
        "random_jitter_ps": RANDOM_JITTER_PS,
        "deterministic_jitter_ps": params.timing.dcd_ps,
        "table": table,
        "curves": curves,
    }
    Path(path).write_text(json.dumps(data) + "\n")


def lane_record(path, corner, params, ratio):
    """A lane run's eyes at its own ratio, every pattern and both bathtubs, written to path.

    Returns the random-data eye height at the first error rate. main gives every ratio of a set of
    runs from their parameter files, so a lane run works out its own ratio only.
    """
    table, curves = lane_table(params, ratios=(ratio,), curves_at=ratio)
    record(path, corner, ratio, params, table, curves)
    return table[f"{float(ratio):g}"]["random"][f"{BERS[0]:.0e}"]["height_mv"]


def read_record(path):
    """A lane run's stateye.json, every curve checked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no statistical-eye record")
    try:
        data = json.loads(path.read_text())
        table, curves, corner, ratio = data["table"], data["curves"], data["corner"], float(data["ratio"])
        for pattern in ("random", "prbs7"):
            phases = np.array(curves[pattern]["phase_ui"], dtype=float)
            logs = np.array(curves[pattern]["log10_ber"], dtype=float)
            if phases.ndim != 1 or phases.shape != logs.shape or phases.size < 3 or not np.all(np.isfinite(logs)) \
                    or np.any(np.diff(phases) <= 0) or np.any(logs > 0):
                raise ValueError(f"the {pattern} curve is garbled")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: cannot read the record ({error})") from None
    return corner, ratio, table, curves


# TABLE OF RUNS

def _cell(figures):
    if figures["height_mv"] <= 0:
        return f"{'closed':>12} {'closed':>11}"
    return f"{figures['height_mv']:12.1f} {figures['width_ui']:11.3f}"


def table_lines(tables, bers=BERS):
    """Lines of the table: every corner, ratio and pattern at each error rate, then the best ratio of each corner."""
    head = f"{'corner':6} {'ratio':>5} {'pattern':8}"
    for ber in bers:
        head += f" {f'height@{ber:.0e}':>12} {f'width@{ber:.0e}':>11}"
    lines = [head + "   (estimates, mV and UI)"]
    for corner, table in tables.items():
        for ratio, row in table.items():
            for pattern, figures in row.items():
                lines.append(f"{corner:6} {ratio:>5} {pattern:8}" + "".join(f" {_cell(figures[f'{ber:.0e}'])}"
                                                                           for ber in bers))
    lines.append("")
    for corner, table in tables.items():
        ratio, height = best_ratio(table, bers[0])
        lines.append(f"Widest random-data eye at {corner} (by height at {bers[0]:.0e}, estimate): ratio {ratio}, "
                     f"{height:.1f} mV")
    return lines


def checkout_commit(folder):
    """Short commit of the git checkout that holds folder, or None."""
    try:
        done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return done.stdout.strip() or None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random-data and PRBS eyes (estimates) of lane runs")
    parser.add_argument("runs", nargs="+", type=Path, help="lane run folders, each holding params.json")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", help="words naming the runs, for the file's head")
    parser.add_argument("--fits", action="store_true",
                        help="take each ratio's pulses from the run's patterns folder (lanedriver.patterndeck)")
    args = parser.parse_args(argv)

    tables, jitter, ratios = {}, {}, {}
    for folder in args.runs:
        params = load_params(folder / "params.json")
        if params.corner in tables:
            raise ValueError(f"corner {params.corner} comes twice")
        fits = None
        if args.fits:
            fits = {ratio_key(ratio): load_pattern(folder / "patterns" / f"ratio_{ratio_key(ratio)}.json")
                    for ratio in RATIOS}
        tables[params.corner] = lane_table(params, fits=fits)
        jitter[params.corner] = params.timing.dcd_ps
        ratios[params.corner] = params.pattern.ratio if params.pattern is not None else math.nan
        print(f"random-eye: {params.corner} done", file=sys.stderr)
    if args.run:
        words = args.run
    else:
        commits = {checkout_commit(folder) for folder in args.runs}
        words = "the lane runs in " + ", ".join(str(folder) for folder in args.runs)
        if len(commits) == 1 and None not in commits:
            words += f", in the checkout of commit {commits.pop()}"
    head = [f"# Generated by `make random-eye` (model/stateye.py) from {words}.",
            "# ESTIMATES from the model's far-end pulses on the schematic's parameters: the statistical eye of random",
            f"# data and of PRBS7, PRBS15 and PRBS31 with {NOISE_MV:.1f} mV rms receiver noise, "
            f"{RANDOM_JITTER_PS:.2f} ps rms random jitter and the",
            "# final stage's duty-cycle error as dual-Dirac jitter (" + ", ".join(
                f"{corner} {value:.2f} ps" for corner, value in jitter.items()) + "). Height is the largest",
            "# vertical opening, width the opening at its middle threshold. PRBS31 is taken as random data."]
    if args.fits:
        head += ["# At every ratio the pulses are even and odd pulses with their edge term, fitted to random bits",
                 "# through the run's own netlist at the codes its calibration gave for that ratio."]
    else:
        head += ["# At each run's own ratio (" + ", ".join(f"{corner} {value:g}" for corner, value in ratios.items())
                 + ") the pulses are the Pattern section's even and odd pulses with",
                 "# their edge term. Other ratios take the Step section's one-edge steps scaled by the pair currents."]
    lines = table_lines(tables)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(head + lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        sys.exit(f"random-eye: {error}")
