import math
from dataclasses import dataclass

import numpy as np

from lanedriver import measure
from model import channel as channel_model
from model.params import POST_ENABLES, POST_SLICES, SLICES, ratio_key

BIT_RATE = 25e9
UI = 1 / BIT_RATE
HALF_UI = 2 * UI
GRID = 0.25e-12             # 160 samples a UI
WINDOW = 16e-9              # room for the channel's delay, echoes and skin-effect tail
PRBS_PERIOD = 127
RATIO_TOLERANCE = 0.15      # measured steps against the Step section's ratio
SETTLE_SPAN = 20e-12
SETTLE_TOLERANCE = 0.02


@dataclass(frozen=True)
class FarEnd:
    time: np.ndarray            # s, three periods of the repeating stream
    mv: np.ndarray              # far-end differential
    ui: float
    t_start: float              # start of the labelled UI of bits[0]
    bits: np.ndarray
    eye: measure.Eye            # height in mV, width and phase in UI
    pulses: tuple               # far-end bit pulses on the GRID, mV: one for every bit, or even and odd
    edge_pulses: tuple = ()     # far-end edge pulses, even and odd, or none


# PAD STEPS

def step_on_grid(time_ps, mv, count, name="step"):
    """A measured step (change from the level before time 0) on the uniform GRID from time 0."""
    time = np.asarray(time_ps, dtype=float) * 1e-12
    values = np.asarray(mv, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError(f"{name}: time and values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{name}: time must rise strictly")
    if time[0] > 0:
        raise ValueError(f"{name}: the record starts after the step at time 0")
    if time[-1] < time[0] + SETTLE_SPAN or time[-1] > count * GRID:
        raise ValueError(f"{name}: record of {time[-1] * 1e12:.1f} ps is too short or too long")

    # The waveform is held at its last value, so the record must end settled
    late = np.interp(time[-1] - SETTLE_SPAN, time, values)
    scale = max(abs(values[-1]), np.abs(values).max() * 0.1, 1e-9)
    if abs(values[-1] - late) > SETTLE_TOLERANCE * scale:
        raise ValueError(f"{name}: still moving at the end of the record ({late:.3f} to {values[-1]:.3f} mV)")
    return np.interp(np.arange(count) * GRID, time, values, right=values[-1])


def window_count(record_s=0.0):
    return int(math.ceil((record_s + WINDOW) / GRID))


def filtered_step(step, transfer):
    """A settled step through a linear transfer, by its increments so that DC and wrap-around stay right."""
    increments = np.diff(step, prepend=0.0)
    return np.cumsum(np.fft.irfft(np.fft.rfft(increments) * transfer, step.size))


def pulse_from_step(step, samples_per_ui):
    """p(t) = s(t) - s(t - UI)."""
    pulse = step.copy()
    pulse[samples_per_ui:] -= step[:-samples_per_ui]
    return pulse


# TRANSFERS

def pad_to_far_end(f, channel, driver_r_ohm, driver_c_ff, pad_f=channel_model.PAD_F,
                   receiver_ohm=channel_model.RECEIVER_OHM):
    """Far-end voltage over the pad voltage of a step or pattern bench, for one Norton current.

    The bench pads (150 fF and 50 ohm to vdd a side) gave V = I Zbench, so I = V / Zbench, and the
    far end sees I times the loaded channel's transimpedance.
    """
    source = channel_model.driver_admittance(f, driver_r_ohm, driver_c_ff, pad_f)
    bench = channel_model.bench_impedance(f, driver_r_ohm, driver_c_ff, pad_f)
    return channel.transimpedance(f, source, pad_f, receiver_ohm) / bench


def ideal_pad_steps(main_ma, post_ma, edge=10e-12, driver_r_ohm=50.0, driver_c_ff=0.0,
                    pad_f=channel_model.PAD_F, count=None):
    """Pad steps of an ideal current switch with linear edges into the step bench.

    Main 0 to 1 moves the differential current by +2 main_ma, post 0 to 1 by -2 post_ma,
    as the post pairs subtract at the pad.
    """
    count = count or window_count()
    ramp = np.clip(np.arange(count) * GRID / edge, 0.0, 1.0)
    f = np.fft.rfftfreq(count, GRID)
    bench = channel_model.bench_impedance(f, driver_r_ohm, driver_c_ff, pad_f)
    shape = filtered_step(ramp * 1e-3, bench) * 1e3         # mV per mA of differential current
    return 2 * main_ma * shape, -2 * post_ma * shape


# STREAM CURRENTS

def stream_currents(driver, ratio):
    """Main and post currents (mA) of a ratio from the measured pair currents."""
    enables = POST_ENABLES[float(ratio)]
    post = [index for index in range(POST_SLICES) if enables >> index & 1]
    main = sum(driver.main_ma[index] for index in range(SLICES) if index - (SLICES - POST_SLICES) not in post)
    return main, sum(driver.post_ma[index] for index in post)


def lane_steps(params, ratio, count):
    """The Step section's main and post pad steps, scaled by pair currents to another ratio."""
    step = params.step
    if step is None:
        raise ValueError("the parameter file has no step section")
    ratio_key(ratio)
    main = step_on_grid(step.time_ps, step.main_mv, count, "main step")
    post = step_on_grid(step.time_ps, step.post_mv, count, "post step")

    # Post pairs subtract, so a post step that settles positive has its sign swapped
    if main[-1] <= 0 or post[-1] > 1e-3 * main[-1] or post[-1] <= -main[-1]:
        raise ValueError(f"main step must settle positive and post step negative, got {main[-1]:.2f} "
                         f"and {post[-1]:.2f} mV")
    measured = (main[-1] - post[-1]) / (main[-1] + post[-1])
    if abs(measured / step.ratio - 1) > RATIO_TOLERANCE:
        raise ValueError(f"steps give ratio {measured:.3f}, the step section says {step.ratio}")
    if float(ratio) == float(step.ratio):
        return main, post

    main_ma, post_ma = stream_currents(params.driver, ratio)
    step_main_ma, step_post_ma = stream_currents(params.driver, step.ratio)
    post_shape = post / step_post_ma if step_post_ma > 0 else -main / step_main_ma
    return main * main_ma / step_main_ma, post_shape * post_ma


# SUPERPOSITION

def fold(pulse, count):
    periods = -(-pulse.size // count)
    padded = np.zeros(periods * count)
    padded[:pulse.size] = pulse
    return padded.reshape(periods, count).sum(0)


def superpose(weights, pulses, samples_per_ui):
    """Steady-state waveform of a repeating stream, the sum of w[n] p(t - n UI).

    weights holds one weight a bit, such as d[n] - 1/2, and pulses one pulse for every bit, or two,
    for the bits of even and of odd n, which then need an even stream length (J. G. Proakis,
    Digital Communications, 4th ed., section 9.2).
    """
    weights = np.asarray(weights, dtype=float)
    if len(pulses) not in (1, 2) or (len(pulses) == 2 and weights.size % 2):
        raise ValueError("one pulse for every bit, or an even and an odd pulse for a stream of even length")
    count = weights.size * samples_per_ui
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    for parity, pulse in enumerate(pulses):
        train = np.zeros(count)
        train[parity * samples_per_ui::len(pulses) * samples_per_ui] = weights[parity::len(pulses)]
        spectrum += np.fft.rfft(train) * np.fft.rfft(fold(pulse, count))
    return np.fft.irfft(spectrum, count)


def edge_weights(bits):
    """4 (d[n-1] - 1/2)(d[n] - 1/2)(d[n+1] - 1/2) of a repeating stream, +1/2 or -1/2 a bit.

    A bit's edges move with its neighbours. The pre-drivers limit the sum, and each final-stage mux
    still passes a little of its unselected input, whose latch already holds the next bit, so an edge
    between d[n-1] and d[n] lands with d[n+1] as well, which no sum of single-bit pulses can follow.
    """
    centred = np.asarray(bits, dtype=float) - 0.5
    return 4 * np.roll(centred, 1) * centred * np.roll(centred, -1)


def far_end_steps(pad_main, pad_post, driver_r_ohm, driver_c_ff, channel, pad_f=channel_model.PAD_F):
    """Far-end main and post steps on the GRID from the pad steps of the step bench."""
    f = np.fft.rfftfreq(pad_main.size, GRID)
    transfer = pad_to_far_end(f, channel, driver_r_ohm, driver_c_ff, pad_f)
    return filtered_step(pad_main, transfer), filtered_step(pad_post, transfer)


def samples_per_ui(ui):
    samples = int(round(ui / GRID))
    if abs(samples * GRID - ui) > 1e-6 * ui:
        raise ValueError(f"UI {ui} is not a whole number of {GRID} s samples")
    return samples


def stream_eye(pulses, ui, bits, edge_pulses=()):
    """Far-end PRBS7 eye of far-end bit pulses and edge pulses, threshold-free and labelled by sent bits."""
    if bits < PRBS_PERIOD or bits % PRBS_PERIOD:
        raise ValueError(f"bits must be a whole number of PRBS7 periods, got {bits}")
    samples = samples_per_ui(ui)

    # Three periods, labelled from the main cursor
    stream = measure.prbs7(bits)
    period = superpose(stream - 0.5, pulses, samples)
    if len(edge_pulses):
        period += superpose(edge_weights(stream), edge_pulses, samples)
    time = np.arange(3 * period.size) * GRID
    mean = np.mean(pulses, axis=0)
    above = np.flatnonzero(mean >= mean.max() / 2)
    cursor = (above[0] + above[-1]) // 2 - samples // 2
    t_start = (cursor % period.size) * GRID
    if t_start < ui:
        t_start += period.size * GRID
    eye = measure.eye(time, np.tile(period, 3), ui, t_start, stream)
    return FarEnd(time=time, mv=np.tile(period, 3), ui=ui, t_start=t_start, bits=stream, eye=eye,
                  pulses=tuple(pulses), edge_pulses=tuple(edge_pulses))


def far_end_eye(pad_main, pad_post, driver_r_ohm, driver_c_ff, ui=UI, bits=PRBS_PERIOD * 4, channel=None,
                pad_f=channel_model.PAD_F):
    """Far-end PRBS7 eye from pad steps on the GRID; a bit's pulse is its main pulse and its post
    pulse one UI later."""
    return stream_eye((step_bit_pulse(pad_main, pad_post, driver_r_ohm, driver_c_ff, ui, channel, pad_f),), ui, bits)


def step_bit_pulse(pad_main, pad_post, driver_r_ohm, driver_c_ff, ui=UI, channel=None, pad_f=channel_model.PAD_F):
    """Far-end bit pulse from pad steps on the GRID: the main pulse and the post pulse one UI later."""
    samples = samples_per_ui(ui)
    channel = channel or channel_model.Channel.read()
    main_step, post_step = far_end_steps(pad_main, pad_post, driver_r_ohm, driver_c_ff, channel, pad_f)
    return pulse_from_step(main_step, samples) + np.roll(pulse_from_step(post_step, samples), samples)


# PATTERN PULSES

PATTERN_LEAD_UI = 2         # a bit's pulse window opens this many UI before its own UI
PATTERN_SPAN_UI = 10


def bit_pulses(time, pad_mv, stream, t_first, ui, fit_from, fit_to, lead_ui=PATTERN_LEAD_UI,
               span_ui=PATTERN_SPAN_UI):
    """Even- and odd-bit pad pulses and edge pulses that fit a measured pattern in the least-squares sense.

    Bit n of stream is launched at t_first + n UI, and each UI n from fit_from to fit_to - 1 gives
    one equation at each sample s of the GRID within it:
        v(t_first + n UI + s) = level(s) + sum over k of (d[m] - 1/2) p[m even or odd](k UI + s)
                                         + sum over k of e[m] q[m even or odd](k UI + s),  m = n - k,
    with e[m] the edge weight of bit m (edge_weights), for k from -lead_ui to span_ui - lead_ui - 1,
    solved as A x = b in the least-squares sense (G. Strang, Introduction to Linear Algebra, 4th ed.,
    section 4.3).
    Returns time_ps from -lead_ui UI, the pulses p and q (mV) of even and odd bits and the rms misfit (mV).
    """
    time = np.asarray(time, dtype=float)
    pad_mv = np.asarray(pad_mv, dtype=float)
    stream = np.asarray(stream)
    samples = samples_per_ui(ui)
    if time.ndim != 1 or time.shape != pad_mv.shape or time.size < 2:
        raise ValueError("time and pad values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pad_mv))) or np.any(np.diff(time) <= 0):
        raise ValueError("the pad record must be finite with time rising strictly")
    if stream.ndim != 1 or not set(np.unique(stream)) <= {0, 1}:
        raise ValueError("the stream must hold bits")
    offsets = np.arange(-lead_ui, span_ui - lead_ui)
    rows = np.arange(fit_from, fit_to)
    if rows.size < 8 * span_ui or fit_from - offsets[-1] < 1 or fit_to - offsets[0] >= stream.size:
        raise ValueError(f"UIs {fit_from} to {fit_to} need bits outside the stream of {stream.size}, "
                         f"or are too few for {4 * span_ui} pulse samples a phase")
    times = t_first + rows[:, None] * ui + np.arange(samples)[None, :] * GRID
    if times[0, 0] < time[0] or times[-1, -1] > time[-1]:
        raise ValueError("the fitted UIs run outside the pad record")

    centred = stream.astype(float) - 0.5
    edges = np.zeros(stream.size)
    edges[1:-1] = 4 * centred[:-2] * centred[1:-1] * centred[2:]
    matrix = np.zeros((rows.size, 4 * offsets.size + 1))
    every = np.arange(rows.size)
    for column, offset in enumerate(offsets):
        sent = rows - offset
        matrix[every, 2 * column + sent % 2] = centred[sent]
        matrix[every, 2 * (offsets.size + column) + sent % 2] = edges[sent]
    matrix[:, -1] = 1.0
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the stream does not separate the even and odd pulses and their edges")
    measured = np.interp(times, time, pad_mv)
    solution = np.linalg.lstsq(matrix, measured, rcond=None)[0]
    misfit = measured - matrix @ solution
    half = 2 * offsets.size
    pulses = [solution[start:stop:2].reshape(-1) for start, stop in ((0, half), (1, half), (half, 2 * half),
                                                                     (half + 1, 2 * half))]
    time_ps = (np.arange(pulses[0].size) * GRID - lead_ui * ui) * 1e12
    return (time_ps, *pulses, float(np.sqrt(np.mean(misfit ** 2))))


def pattern_pulses(pattern, count):
    """The Pattern section's pad pulses on the GRID (even, odd, even edge, odd edge), with its lead in samples."""
    time = np.asarray(pattern.time_ps, dtype=float) * 1e-12
    names = ("even", "odd", "even edge", "odd edge")
    pulses = [np.asarray(values, dtype=float) for values in (pattern.even_mv, pattern.odd_mv,
                                                              pattern.even_edge_mv, pattern.odd_edge_mv)]
    if time.ndim != 1 or time.size < 2 or any(p.shape != time.shape for p in pulses):
        raise ValueError("pattern: time and pulses must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and all(np.all(np.isfinite(p)) for p in pulses)):
        raise ValueError("pattern: non-finite sample")
    if np.max(np.abs(np.diff(time) - GRID)) > 1e-3 * GRID or time.size > count:
        raise ValueError(f"pattern: pulses must lie on the {GRID * 1e12:g} ps grid and fit the window")
    lead = -time[0] / GRID
    if abs(lead - round(lead)) > 1e-3 or lead < 0:
        raise ValueError(f"pattern: the pulses must start a whole number of samples before the UI, not at {time[0]}")

    # A pulse held at its end would be a step, so the record must end near zero
    peak = min(pulses[0].max(), pulses[1].max())
    for name, values in zip(names, pulses):
        if name in ("even", "odd") and (values.max() <= 0 or values.max() < abs(values.min())):
            raise ValueError(f"pattern: the {name} pulse does not peak positive")
        if name not in ("even", "odd") and np.abs(values).max() > peak:
            raise ValueError(f"pattern: the {name} pulse outgrows the bit pulses")
        if abs(values[-1]) > SETTLE_TOLERANCE * 5 * peak:
            raise ValueError(f"pattern: the {name} pulse still holds {values[-1]:.2f} mV at the end of its record")
    placed = [np.zeros(count) for _ in pulses]
    for target, values in zip(placed, pulses):
        target[:values.size] = values
    return placed, int(round(lead))


def pattern_eye(pattern, ui=UI, bits=PRBS_PERIOD * 4, channel=None, pad_f=channel_model.PAD_F):
    """Far-end PRBS7 eye from the even and odd pad pulses and edge pulses through the loaded channel."""
    far = pattern_far_end(pattern, ui, channel, pad_f)
    return stream_eye(far[:2], ui, bits, far[2:])


def pattern_far_end(pattern, ui=UI, channel=None, pad_f=channel_model.PAD_F):
    """Far-end even, odd, even-edge and odd-edge pulses of the Pattern section on the GRID, from the bit's launch."""
    if abs(pattern.ui_ps * 1e-12 - ui) > 1e-6 * ui:
        raise ValueError(f"the pattern was measured at a UI of {pattern.ui_ps} ps, not {ui * 1e12:g} ps")
    channel = channel or channel_model.Channel.read()
    count = window_count(len(pattern.time_ps) * GRID)
    pads, lead = pattern_pulses(pattern, count)
    f = np.fft.rfftfreq(count, GRID)
    transfer = pad_to_far_end(f, channel, pattern.driver_r_ohm, pattern.driver_c_ff, pad_f)
    return [np.roll(np.fft.irfft(np.fft.rfft(pad) * transfer, count), -lead) for pad in pads]


# CHANNEL FROM THE PADS

def far_end_from_pads(time, pad, channel=None, pad_f=channel_model.PAD_F, receiver_ohm=channel_model.RECEIVER_OHM):
    """Far-end waveform on the GRID of a pad waveform that starts from rest at time[0].

    The channel's far end over its input voltage does not depend on the source, so the pad
    waveform of any driver passes through it.
    """
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    if time.ndim != 1 or time.shape != pad.shape or time.size < 2:
        raise ValueError("time and pad values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pad))) or np.any(np.diff(time) <= 0):
        raise ValueError("the pad record must be finite with time rising strictly")
    channel = channel or channel_model.Channel.read()
    count = window_count(time[-1] - time[0])
    grid = time[0] + np.arange(count) * GRID
    f = np.fft.rfftfreq(count, GRID)
    transfer = channel.voltage_transfer(f, pad_f, receiver_ohm)
    far = filtered_step(np.interp(grid, time, pad), transfer)
    inside = grid <= time[-1]
    return grid[inside], far[inside]


# LANE ENTRY

def lane_eye(params, ratio=2.0, bits=PRBS_PERIOD * 4, half=False, channel=None):
    """Model far-end eye of the lane: (height in mV, width in UI, FarEnd).

    The Pattern section serves its own ratio at full speed. Other ratios and half speed take the
    Step section's steps, scaled by the pair currents.
    """
    pulses, edge_pulses, ui = far_end_pulses(params, ratio, half, channel)
    result = stream_eye(pulses, ui, bits, edge_pulses)
    return result.eye.height, result.eye.width, result


def far_end_pulses(params, ratio=2.0, half=False, channel=None):
    """The far-end bit pulses and edge pulses of lane_eye on the GRID, and their UI: (pulses, edge_pulses, ui)."""
    pattern = params.pattern
    if pattern is not None and not half and float(ratio) == float(pattern.ratio):
        far = pattern_far_end(pattern, UI, channel)
        return tuple(far[:2]), tuple(far[2:]), UI
    step = params.step
    if step is None:
        raise ValueError("the parameter file has no step section")
    count = window_count(max(step.time_ps) * 1e-12)
    main, post = lane_steps(params, ratio, count)
    ui = HALF_UI if half else UI
    return (step_bit_pulse(main, post, step.driver_r_ohm, step.driver_c_ff, ui, channel),), (), ui


# BATHTUB

def eye_openings(far_end, points_per_ui=64):
    """Far-end opening (mV) against sampling phase (UI from the start of the labelled UI).

    The curve's peak is far_end.eye's height, as both come from the same phase grid.
    """
    return measure.eye_openings(far_end.time, far_end.mv, far_end.ui, far_end.t_start, far_end.bits,
                                points_per_ui=points_per_ui)
