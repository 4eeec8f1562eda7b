from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_OVERLAP_BITS = 14


@dataclass(frozen=True)
class BitComparison:
    latency: int  # received[k + latency] is the copy of sent[k]
    errors: int  # counted at the detected polarity
    bits_checked: int
    inverted: bool

    @property
    def error_free(self):
        return not self.inverted and self.errors == 0


@dataclass(frozen=True)
class Eye:
    height: float  # waveform units
    width: float  # UI
    phase: float  # UI from the start of the labelled UI


# WAVEFORM FILES

def read_wrdata(path, columns, single_scale=False):
    """Read an ngspice wrdata file of time/value column pairs.

    Returns (time, values) with values shaped (samples, columns // 2).
    With single_scale (ngspice's wr_singlescale) the file holds one scale column followed by
    columns - 1 value columns (a complex vector takes two), and values has columns - 1 columns.
    A first line of names (wr_vecnames) is accepted.
    """
    if single_scale and columns < 2:
        raise ValueError(f"columns must be at least 2, got {columns}")
    if not single_scale and (columns < 2 or columns % 2):
        raise ValueError(f"columns must be a positive even count, got {columns}")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if number == 1 and _is_header(fields):
                continue
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: header but no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    # Equal neighbours are allowed because wrdata prints 9 digits, which can merge two close time steps
    time = data[:, 0]
    if not single_scale and np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0)) + 2
        raise ValueError(f"{path}: time goes backwards at data row {row}")
    if time[-1] <= time[0]:
        raise ValueError(f"{path}: time does not advance")

    return time, (data[:, 1:] if single_scale else data[:, 1::2])


def _is_header(fields):
    for field in fields:
        try:
            float(field)
            return False
        except ValueError:
            pass
    return True


# BIT STREAMS

def prbs7(count, state=0x7F):
    """PRBS7 from x^7 + x^6 + 1 as a Fibonacci LFSR.

    Convention: 7-bit state shifting left, new = s6 xor s5 is both the output bit and the new s0.
    """
    if not 0 < state < 0x80:
        raise ValueError(f"PRBS7 state must be 1..127, got {state}")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")

    bits = np.empty(count, dtype=np.uint8)
    for k in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[k] = new
    return bits


def compare_bits(sent, received):
    """Align received to sent by correlation and count the errors.

    Both polarities are searched. An inverted stream is reported, not accepted, so a
    non-inverting lane must check `inverted` (or use `error_free`).
    """
    sent = _as_bits(sent, "sent")
    received = _as_bits(received, "received")
    if min(sent.size, received.size) < MIN_OVERLAP_BITS:
        raise ValueError(f"need at least {MIN_OVERLAP_BITS} bits in each stream, "
                         f"got {sent.size} sent and {received.size} received")

    # Correlation of +-1 streams
    sent_signed = 2 * sent.astype(np.int64) - 1
    received_signed = 2 * received.astype(np.int64) - 1
    best = None
    for latency in range(-(sent.size - MIN_OVERLAP_BITS), received.size - MIN_OVERLAP_BITS + 1):
        first = max(0, -latency)
        last = min(sent.size, received.size - latency)
        score = int(np.dot(sent_signed[first:last], received_signed[first + latency:last + latency]))
        key = (abs(score), -abs(latency))
        if best is None or key > best[0]:
            best = (key, latency, score, first, last)

    # Errors at the detected polarity
    _, latency, score, first, last = best
    inverted = score < 0
    expected = sent[first:last] ^ np.uint8(inverted)
    errors = int(np.count_nonzero(expected != received[first + latency:last + latency]))
    return BitComparison(latency=latency, errors=errors, bits_checked=last - first, inverted=inverted)


def _as_bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size and not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


# WAVEFORM MEASUREMENTS

def sample(t, v, t0, ui, count):
    """Values of v at t0 + k*ui for k in 0..count-1, linearly interpolated."""
    t, v = _as_waveform(t, v)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    return _interpolate(t, v, t0 + ui * np.arange(count))


def eye_openings(t, v, ui, t_start, bits, latency=0, points_per_ui=64):
    """Eye opening against sampling phase (bathtub) of a differential waveform labelled by the sent bits.

    Returns (phases in UI, openings in waveform units). bits[k] is taken as the bit whose UI nominally
    starts at t_start + (k + latency)*ui, and the phases run over 2 UI, from half a UI before to half a
    UI after that UI, so the waveform must cover the span. The opening at a phase is the lowest sample
    of a one less the highest sample of a zero, negative where the eye is shut.
    """
    t, v = _as_waveform(t, v)
    bits = _as_bits(bits, "bits")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if points_per_ui < 8:
        raise ValueError(f"points_per_ui must be at least 8, got {points_per_ui}")
    ones = bits == 1
    if not ones.any() or ones.all():
        raise ValueError("bits must hold both ones and zeros")
    steps = np.diff(bits.astype(np.int8))
    if not (steps > 0).any() or not (steps < 0).any():
        raise ValueError("bits must hold both a rising and a falling transition")
    if not np.all(np.isfinite(v)):
        raise ValueError("waveform holds values that are not finite")

    phases = -0.5 + np.arange(2 * points_per_ui) / points_per_ui
    starts = t_start + (np.arange(bits.size) + latency) * ui
    instants = starts[:, None] + phases[None, :] * ui
    values = _interpolate(t, v, instants.ravel()).reshape(instants.shape)
    return phases, values[ones].min(axis=0) - values[~ones].max(axis=0)


def eye(t, v, ui, t_start, bits, latency=0, points_per_ui=64):
    """Threshold-free eye of a differential waveform labelled by the sent bits.

    Height is the largest opening of eye_openings, width the span of positive opening around it,
    so the eye centre may sit anywhere within the labelled UI.
    """
    phases, openings = eye_openings(t, v, ui, t_start, bits, latency, points_per_ui)
    return eye_from_openings(phases, openings)


def eye_from_openings(phases, openings):
    """Eye height, width and phase from openings on a uniform phase grid in UI."""
    phases = np.asarray(phases, dtype=float)
    openings = np.asarray(openings, dtype=float)
    if phases.ndim != 1 or phases.shape != openings.shape or phases.size < 3:
        raise ValueError(f"phases and openings must be one-dimensional, of one length and at least 3, "
                         f"got {phases.shape} and {openings.shape}")
    spacing = np.diff(phases)
    if not np.all(np.isfinite(openings)) or not np.all(spacing > 0) or np.ptp(spacing) > 1e-9 * spacing[0]:
        raise ValueError("openings must be finite on a uniform rising phase grid")

    best = int(np.argmax(openings))
    height = float(openings[best])
    if height <= 0:
        return Eye(height=height, width=0.0, phase=float(phases[best]))

    # Open region around the best phase
    left = best
    while left > 0 and openings[left - 1] > 0:
        left -= 1
    right = best
    while right < openings.size - 1 and openings[right + 1] > 0:
        right += 1
    if left == 0 or right == openings.size - 1:
        raise ValueError("eye stays open to the edge of the 2 UI window, so the bits are misaligned")

    # Crossings interpolated between grid points
    step = (phases[-1] - phases[0]) / (phases.size - 1)
    left_phase = phases[left] - step * openings[left] / (openings[left] - openings[left - 1])
    right_phase = phases[right] + step * openings[right] / (openings[right] - openings[right + 1])
    return Eye(height=height, width=float(right_phase - left_phase), phase=float(phases[best]))


def energy_per_bit(t, i_supply, vdd, t_start, bit_rate, word_bits=16, *, drawn_is_negative):
    """Supply energy per bit in joules over the whole words that fit after t_start.

    drawn_is_negative must be given: ngspice reports the current of a supply source that
    feeds the circuit as negative, so pass True for a raw i(vdd) vector.
    """
    t, i_supply = _as_waveform(t, i_supply)
    if vdd <= 0 or bit_rate <= 0 or word_bits < 1:
        raise ValueError("vdd, bit_rate and word_bits must be positive")
    if t_start < t[0]:
        raise ValueError(f"t_start {t_start} precedes the waveform start {t[0]}")

    word = word_bits / bit_rate
    words = int(np.floor((t[-1] - t_start) / word * (1 + 1e-12)))
    if words < 1:
        raise ValueError("no whole word after t_start")
    t_end = t_start + words * word

    # Trapezoidal integral over the window
    inside = (t > t_start) & (t < t_end)
    grid = np.concatenate(([t_start], t[inside], [min(t_end, t[-1])]))
    current = np.interp(grid, t, i_supply)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))
    drawn = (-charge if drawn_is_negative else charge) / (t_end - t_start)
    if drawn < 0:
        raise ValueError(f"supply delivers {drawn:.3e} A on average, so the sign convention is wrong")
    return vdd * drawn / bit_rate


def relative_error_pct(value, reference):
    """|value - reference| in % of reference, which must be positive (an eye height, a swing)."""
    value, reference = float(value), float(reference)
    if not (np.isfinite(value) and np.isfinite(reference)):
        raise ValueError(f"values must be finite, got {value} and {reference}")
    if reference <= 0:
        raise ValueError(f"reference {reference} must be positive")
    return 100.0 * abs(value - reference) / reference


def _as_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("waveform needs at least two points")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time must increase")
    return t, v


def _interpolate(t, v, instants):
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError(f"instants {instants.min():.4e} to {instants.max():.4e} s fall outside "
                         f"the waveform {t[0]:.4e} to {t[-1]:.4e} s")
    return np.interp(instants, t, v)
