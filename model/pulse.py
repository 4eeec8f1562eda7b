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
    main_pulse: np.ndarray      # far-end pulses on the GRID, mV
    post_pulse: np.ndarray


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
    """Far-end voltage over the step bench's pad voltage, for one Norton current.

    The bench measured V = I Zbench, so I = V / Zbench, and the far end sees I times the loaded
    channel's transimpedance.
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


def superpose(bits, main_pulse, post_pulse, samples_per_ui):
    """Steady-state waveform of the repeating stream: sum of (d[n] - 1/2) main pulses and
    (d[n-1] - 1/2) post pulses, the post pulse carrying its own negative sign."""
    bits = np.asarray(bits, dtype=float)
    count = bits.size * samples_per_ui
    train = np.zeros(count)
    train[::samples_per_ui] = bits - 0.5
    delayed = np.roll(train, samples_per_ui)
    spectrum = (np.fft.rfft(train) * np.fft.rfft(fold(main_pulse, count))
                + np.fft.rfft(delayed) * np.fft.rfft(fold(post_pulse, count)))
    return np.fft.irfft(spectrum, count)


def far_end_steps(pad_main, pad_post, driver_r_ohm, driver_c_ff, channel, pad_f=channel_model.PAD_F):
    """Far-end main and post steps on the GRID from the pad steps of the step bench."""
    f = np.fft.rfftfreq(pad_main.size, GRID)
    transfer = pad_to_far_end(f, channel, driver_r_ohm, driver_c_ff, pad_f)
    return filtered_step(pad_main, transfer), filtered_step(pad_post, transfer)


def far_end_eye(pad_main, pad_post, driver_r_ohm, driver_c_ff, ui=UI, bits=PRBS_PERIOD * 4, channel=None,
                pad_f=channel_model.PAD_F):
    """Far-end PRBS7 eye from pad steps on the GRID, threshold-free and labelled by sent bits."""
    if bits < PRBS_PERIOD or bits % PRBS_PERIOD:
        raise ValueError(f"bits must be a whole number of PRBS7 periods, got {bits}")
    samples_per_ui = int(round(ui / GRID))
    if abs(samples_per_ui * GRID - ui) > 1e-6 * ui:
        raise ValueError(f"UI {ui} is not a whole number of {GRID} s samples")
    channel = channel or channel_model.Channel.read()
    main_step, post_step = far_end_steps(pad_main, pad_post, driver_r_ohm, driver_c_ff, channel, pad_f)
    main_pulse = pulse_from_step(main_step, samples_per_ui)
    post_pulse = pulse_from_step(post_step, samples_per_ui)

    # Three periods, labelled from the main cursor
    stream = measure.prbs7(bits)
    period = superpose(stream, main_pulse, post_pulse, samples_per_ui)
    time = np.arange(3 * period.size) * GRID
    above = np.flatnonzero(main_pulse >= main_pulse.max() / 2)
    cursor = (above[0] + above[-1]) // 2 - samples_per_ui // 2
    t_start = (cursor % period.size) * GRID
    if t_start < ui:
        t_start += period.size * GRID
    eye = measure.eye(time, np.tile(period, 3), ui, t_start, stream)
    return FarEnd(time=time, mv=np.tile(period, 3), ui=ui, t_start=t_start, bits=stream, eye=eye,
                  main_pulse=main_pulse, post_pulse=post_pulse)


# LANE ENTRY

def lane_eye(params, ratio=2.0, bits=PRBS_PERIOD * 4, half=False, channel=None):
    """Model far-end eye of the lane: (height in mV, width in UI, FarEnd)."""
    step = params.step
    if step is None:
        raise ValueError("the parameter file has no step section")
    count = window_count(max(step.time_ps) * 1e-12)
    main, post = lane_steps(params, ratio, count)
    result = far_end_eye(main, post, step.driver_r_ohm, step.driver_c_ff, HALF_UI if half else UI, bits,
                         channel)
    return result.eye.height, result.eye.width, result


# BATHTUB

def eye_openings(far_end, points_per_ui=64):
    """Far-end opening (mV) against sampling phase (UI from the start of the labelled UI).

    The curve's peak is far_end.eye's height, as both come from the same phase grid.
    """
    return measure.eye_openings(far_end.time, far_end.mv, far_end.ui, far_end.t_start, far_end.bits,
                                points_per_ui=points_per_ui)
