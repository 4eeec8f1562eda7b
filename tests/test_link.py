import numpy as np
import pytest

from lanedriver import link, measure

UI = 40e-12


def nrz(bits, amplitude, delay, ui=UI, edge=0.3, step=0.5e-12):
    """Differential NRZ with raised-cosine edges lasting `edge` UI, starting `delay` after t=0."""
    t = np.arange(0, (len(bits) + 4) * ui + delay, step)
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude).astype(float)
    position = (t - delay) / ui
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    fraction = np.where(position < len(bits), position - np.floor(position), 1.0)
    previous = levels[np.clip(index - 1, 0, len(bits) - 1)]
    current = levels[index]
    blend = np.where(fraction < edge, 0.5 - 0.5 * np.cos(np.pi * fraction / edge), 1.0)
    v = previous + (current - previous) * blend
    v[position < 0] = levels[0]
    return t, v


def test_known_latency_height_and_width():
    sent = measure.prbs7(200)
    t, v = nrz(sent, 0.05, delay=7.25 * UI)
    result = link.link_check(t, v, sent, UI, t_start=2 * UI)
    assert result.errors == 0 and not result.inverted
    assert result.latency == 5
    assert result.bits_checked >= 180
    assert result.eye_height == pytest.approx(0.1, rel=0.01)
    # Crossings sit mid-edge in every UI, so the eye is one whole UI wide
    assert result.eye_width == pytest.approx(1.0, abs=0.03)


def test_planted_bit_error_is_counted():
    sent = measure.prbs7(200)
    received = sent.copy()
    received[100] ^= 1
    t, v = nrz(received, 0.05, delay=3 * UI)
    result = link.link_check(t, v, sent, UI, t_start=1 * UI)
    assert result.errors == 1


def test_inverted_stream_is_reported():
    sent = measure.prbs7(200)
    t, v = nrz(1 - sent, 0.05, delay=3 * UI)
    result = link.link_check(t, v, sent, UI, t_start=1 * UI)
    assert result.inverted
    # Every bit is wrong against the bits as sent
    assert result.errors == result.bits_checked


def test_half_amplitude_halves_the_height():
    sent = measure.prbs7(200)
    full = link.link_check(*nrz(sent, 0.05, delay=3 * UI), sent, UI, t_start=UI)
    half = link.link_check(*nrz(sent, 0.025, delay=3 * UI), sent, UI, t_start=UI)
    assert half.eye_height == pytest.approx(full.eye_height / 2, rel=0.01)


def test_too_short_waveform_fails():
    sent = measure.prbs7(50)
    t, v = nrz(sent[:10], 0.05, delay=0)
    with pytest.raises(ValueError):
        link.link_check(t, v, sent, UI, t_start=5 * UI)


# CLOCK SWING

CLOCK = 80e-12


def test_swing_of_a_known_clock():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = 0.55 + 0.15 * np.sin(2 * np.pi * 12.5e9 * t)
    assert link.swing(t, v, 0.5e-9, CLOCK) == pytest.approx(0.3, rel=0.01)
    assert link.swing(t, 0.55 + 0.075 * np.sin(2 * np.pi * 12.5e9 * t), 0.5e-9, CLOCK) == pytest.approx(0.15, rel=0.01)


def test_swing_ignores_the_start_up():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = 0.55 + 0.15 * np.sin(2 * np.pi * 12.5e9 * t)
    v[t < 0.4e-9] = 0.0
    assert link.swing(t, v, 0.5e-9, CLOCK) == pytest.approx(0.3, rel=0.01)


def test_swing_takes_the_lowest_period_of_a_drooping_clock():
    # Three cycles at half the swing in the middle of the record; the whole record reads 0.3
    t = np.arange(0, 3e-9, 0.5e-12)
    amplitude = np.where((t > 1.2e-9) & (t < 1.2e-9 + 3 * CLOCK), 0.075, 0.15)
    v = 0.55 + amplitude * np.sin(2 * np.pi * 12.5e9 * t)
    assert link.swing(t, v, 0.5e-9, CLOCK) == pytest.approx(0.15, abs=0.01)
    assert link.swing(t, v, 1.6e-9, CLOCK) == pytest.approx(0.3, rel=0.01)


def test_swing_of_a_sagging_level_takes_the_lowest_period():
    # Both sides of a period: a clock whose low level rises for a few cycles and then recovers
    t = np.arange(0, 3e-9, 0.5e-12)
    wave = 0.15 * np.sin(2 * np.pi * 12.5e9 * t)
    lift = np.where((t > 2.0e-9) & (t < 2.0e-9 + 4 * CLOCK), 0.1, 0.0)
    v = 0.55 + wave + lift * (wave < 0)
    assert link.swing(t, v, 0.5e-9, CLOCK) == pytest.approx(0.2, abs=0.01)


def test_swing_finds_a_dip():
    t = np.arange(0, 4e-9, 0.5e-12)
    amplitude = 0.15 - 0.03 * np.exp(-(((t - 2e-9) / 0.3e-9) ** 2))
    v = 0.5 + amplitude * np.sin(2 * np.pi * 12.5e9 * t)
    assert link.swing(t, v, 0.2e-9, 80e-12, 3.8e-9) == pytest.approx(0.24, abs=0.002)
    assert link.swing(t, v, 3.0e-9, 80e-12, 3.8e-9) == pytest.approx(0.3, abs=0.003)


def test_swing_needs_two_periods():
    t = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(ValueError):
        link.swing(t, np.sin(t * 1e11), 0.0, 80e-12, 0.1e-9)


def test_swing_fails_on_bad_input():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        link.swing(t, np.zeros(10), 0, CLOCK)
    with pytest.raises(ValueError):
        link.swing(t, np.zeros_like(t), 0.999e-9, CLOCK)
    with pytest.raises(ValueError):
        link.swing(t, np.zeros_like(t), 0, 0.0)
    v = np.zeros_like(t)
    v[-1] = np.nan
    with pytest.raises(ValueError):
        link.swing(t, v, 0, CLOCK)
