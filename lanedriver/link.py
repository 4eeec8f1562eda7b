from dataclasses import dataclass, field

import numpy as np

from lanedriver import measure

PHASES = 16


@dataclass(frozen=True)
class LinkResult:
    errors: int
    bits_checked: int
    latency: int          # received UI index of sent bit 0, counted from t_start
    inverted: bool
    eye_height: float     # waveform units
    eye_width: float      # UI
    eye_phase: float      # UI after the start of a labelled UI
    t_start: float
    phases: np.ndarray = field(repr=False, default=None)      # bathtub grid, UI
    openings: np.ndarray = field(repr=False, default=None)    # waveform units


def link_check(t, v, sent, ui, t_start):
    """Slices v at 0 on a grid of phases, keeps the phase with fewest errors, and opens the eye."""
    t = np.asarray(t, dtype=float)
    count = int(np.floor((t[-1] - t_start) / ui)) - 2
    if count < measure.MIN_OVERLAP_BITS:
        raise ValueError(f"only {count} UI of waveform after t_start")

    # Decision phase, the middle of the widest run of best phases
    comparisons = []
    for step in range(PHASES):
        phase = (step + 0.5) / PHASES
        received = (measure.sample(t, v, t_start + phase * ui, ui, count) > 0).astype(np.uint8)
        comparisons.append(measure.compare_bits(sent, received))
    scores = [(c.inverted, c.errors) for c in comparisons]
    best = min(scores)
    good = [score == best for score in scores]
    if all(good):
        middle = PHASES // 2
    else:
        start = good.index(False)
        run, run_start, longest = 0, None, (0, 0)
        for offset in range(1, PHASES + 1):
            step = (start + offset) % PHASES
            if good[step]:
                run_start = step if run == 0 else run_start
                run += 1
                longest = max(longest, (run, run_start))
            else:
                run = 0
        middle = (longest[1] + (longest[0] - 1) // 2) % PHASES
    comparison = comparisons[middle]

    # Eye over the compared span
    latency = comparison.latency
    first = max(0, -latency)
    last = min(len(sent), count - latency)
    phases, openings = measure.eye_openings(t, v, ui, t_start, sent[first:last], latency=latency + first)
    eye = measure.eye_from_openings(phases, openings)
    # The lane must not invert, so an inverted stream counts its errors against the bits as sent
    errors = comparison.errors
    if comparison.inverted:
        errors = comparison.bits_checked - comparison.errors
    return LinkResult(errors=errors, bits_checked=comparison.bits_checked,
                      latency=latency, inverted=comparison.inverted, eye_height=eye.height,
                      eye_width=eye.width, eye_phase=eye.phase, t_start=t_start,
                      phases=phases, openings=openings)


def swing(t, v, t_start, period, t_stop=None):
    """Lowest peak-to-peak of a single-ended clock net over whole periods from t_start to t_stop
    (the record's end by default), in the waveform's units.

    Each window spans one period and is cut at the window edges by interpolation, so a clock that
    droops for a few cycles reads its lowest cycle, not the best of the record.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and value must be one-dimensional and of one length")
    if t.size < 16:
        raise ValueError(f"{t.size} samples, fewer than 16")
    if not np.all(np.isfinite(v)):
        raise ValueError("the waveform holds values that are not finite")
    t_stop = t[-1] if t_stop is None else t_stop
    if not period > 0 or t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"period {period} must be positive and {t_start} to {t_stop} inside the waveform")
    count = int(np.floor((t_stop - t_start) / period * (1 + 1e-9)))
    if count < 2:
        raise ValueError(f"fewer than two periods of {period} s between {t_start} and {t_stop}")
    swings = []
    for index in range(count):
        low, high = t_start + index * period, t_start + (index + 1) * period
        inside = (t >= low) & (t <= high)
        if np.count_nonzero(inside) < 8:
            raise ValueError(f"fewer than 8 samples in the period from {low}")
        values = np.concatenate([v[inside], np.interp([low, high], t, v)])
        swings.append(values.max() - values.min())
    return float(min(swings))
