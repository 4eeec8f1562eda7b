import numpy as np
import pytest

from lanedriver.measure import (compare_bits, energy_per_bit, eye, prbs7, read_wrdata, relative_error_pct,
                                sample)

UI = 40e-12
AMPLITUDE = 0.05


def nrz(bits, levels=None, rise_offsets=(0.0,), fall_offsets=(0.0,), edge=0.5, shift=0.0,
        points_per_ui=32, guard=2):
    """Differential NRZ with raised-cosine edges of `edge` UI centred on the bit boundaries.

    Offsets (UI) are applied to successive rising and falling edges in turn. The waveform
    starts `guard` UI before bit 0, and `shift` UI delays every edge.
    """
    bits = np.asarray(bits)
    if levels is None:
        levels = np.where(bits == 1, AMPLITUDE, -AMPLITUDE)
    t = (np.arange((bits.size + 2 * guard) * points_per_ui + 1) / points_per_ui - guard) * UI

    v = np.full(t.shape, levels[0], dtype=float)
    rises = falls = 0
    for k in range(1, bits.size):
        step = levels[k] - levels[k - 1]
        if bits[k] > bits[k - 1]:
            offset = rise_offsets[rises % len(rise_offsets)]
            rises += 1
        elif bits[k] < bits[k - 1]:
            offset = fall_offsets[falls % len(fall_offsets)]
            falls += 1
        else:
            offset = 0.0
        x = np.clip((t / UI - k - offset - shift) / edge, -0.5, 0.5)
        v += step * 0.5 * (1 + np.sin(np.pi * x))
    return t, v


# READ_WRDATA

WRDATA_HEADER = " time            v(txp)          time            v(txn)          \n"
WRDATA_ROWS = (
    " 0.00000000e+00  7.00000000e-01  0.00000000e+00  4.00000000e-01 \n"
    " 1.00000000e-13  6.99000000e-01  1.00000000e-13  4.01000000e-01 \n"
    " 2.00000000e-13  6.90000000e-01  2.00000000e-13  4.10000000e-01 \n"
)


@pytest.mark.parametrize("header", ["", WRDATA_HEADER])
def test_wrdata_with_and_without_names(tmp_path, header):
    path = tmp_path / "wave.txt"
    path.write_text(header + WRDATA_ROWS)
    time, values = read_wrdata(path, 4)
    assert time.tolist() == [0.0, 1e-13, 2e-13]
    assert values.shape == (3, 2)
    assert values[:, 0].tolist() == [0.7, 0.699, 0.69]
    assert values[:, 1].tolist() == [0.4, 0.401, 0.41]


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", 4)


@pytest.mark.parametrize("text", ["", "\n\n", WRDATA_HEADER])
def test_wrdata_empty(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="empty|no data"):
        read_wrdata(path, 4)


@pytest.mark.parametrize("garbage", [
    " 3.00000000e-13  6.8e-01  3.00000000e-13  nan-ish \n",
    "Error: no such vector v(txq) here\n",
    "\n",
    WRDATA_HEADER,
])
def test_wrdata_garbled_line(tmp_path, garbage):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA_ROWS + garbage + " 4.0e-13  0.68  4.0e-13  0.42 \n")
    with pytest.raises(ValueError, match=":4:"):
        read_wrdata(path, 4)


@pytest.mark.parametrize("columns", [2, 6])
def test_wrdata_wrong_column_count(tmp_path, columns):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA_ROWS)
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(path, columns)


def test_wrdata_time_backwards(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA_ROWS + " 1.50000000e-13  0.68  1.50000000e-13  0.42 \n")
    with pytest.raises(ValueError, match="backwards"):
        read_wrdata(path, 4)


def test_wrdata_time_columns_disagree(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA_ROWS + " 3.0e-13  0.68  3.1e-13  0.42 \n")
    with pytest.raises(ValueError, match="disagree"):
        read_wrdata(path, 4)


# PRBS7

def test_prbs7_first_bits_from_all_ones():
    assert prbs7(14).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_period_and_weight():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert all(not np.array_equal(bits[:127], bits[p:p + 127]) for p in range(1, 127))
    assert int(bits[:127].sum()) == 64


def test_prbs7_recurrence():
    bits = prbs7(300, state=0x35)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_zero_state_fails():
    with pytest.raises(ValueError):
        prbs7(10, state=0)


# SAMPLE

def test_sample_ramp():
    t = np.array([0.0, 10e-12, 25e-12, 100e-12])
    v = 2e9 * t + 0.1
    values = sample(t, v, 5e-12, 20e-12, 5)
    assert values == pytest.approx([0.11, 0.15, 0.19, 0.23, 0.27], abs=1e-12)


@pytest.mark.parametrize("t0, count", [(-1e-12, 2), (50e-12, 4)])
def test_sample_outside_fails(t0, count):
    t = np.linspace(0, 100e-12, 11)
    with pytest.raises(ValueError, match="outside"):
        sample(t, t, t0, 20e-12, count)


# COMPARE_BITS

def test_compare_known_latency_and_errors():
    sent = prbs7(300)
    received = np.concatenate(([1, 0, 1, 1, 0, 0, 1, 1, 1], sent))
    for position in (5, 100, 250):
        received[9 + position] ^= 1
    result = compare_bits(sent, received)
    assert (result.latency, result.errors, result.bits_checked, result.inverted) == (9, 3, 300, False)
    assert not result.error_free


def test_compare_negative_latency_and_truncation():
    sent = prbs7(300)
    result = compare_bits(sent, sent[5:260])
    assert (result.latency, result.errors, result.bits_checked) == (-5, 0, 255)
    assert result.error_free


def test_compare_reports_inversion():
    sent = prbs7(200)
    received = np.concatenate(([0, 0, 0, 0], 1 - sent))
    received[50] ^= 1
    result = compare_bits(sent, received)
    assert (result.latency, result.errors, result.inverted) == (4, 1, True)
    assert not result.error_free


@pytest.mark.parametrize("sent_count, received_count", [(13, 100), (100, 13)])
def test_compare_too_few_bits(sent_count, received_count):
    with pytest.raises(ValueError, match="at least 14"):
        compare_bits(prbs7(sent_count), prbs7(received_count))


def test_compare_rejects_non_bits():
    with pytest.raises(ValueError):
        compare_bits(prbs7(50), np.full(50, 0.5))


# EYE

def test_eye_clean_nrz():
    bits = prbs7(127)
    t, v = nrz(bits)
    result = eye(t, v, UI, 0.0, bits)
    assert result.height == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert result.width == pytest.approx(1.0, abs=0.01)
    assert 0.25 <= result.phase <= 0.75


@pytest.mark.parametrize("shift, centre", [(0.45, 0.95), (-0.45, 0.05)])
def test_eye_centre_near_boundary(shift, centre):
    bits = prbs7(127)
    t, v = nrz(bits, edge=1.0, shift=shift)
    result = eye(t, v, UI, 0.0, bits)
    assert result.height == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert result.width == pytest.approx(1.0, abs=0.01)
    assert result.phase == pytest.approx(centre, abs=1 / 64)


def test_eye_latency_labels():
    bits = prbs7(127)
    t, v = nrz(np.concatenate(([0, 1, 1], bits)), guard=2)
    result = eye(t, v, UI, 0.0, bits, latency=3)
    assert result.height == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert eye(t, v, UI, 0.0, bits, latency=0).height < 0


@pytest.mark.parametrize("low_one, high_zero", [(0.1, 0.3), (0.3, 0.1)])
@pytest.mark.parametrize("one_first", [True, False])
def test_eye_height_takes_worst_of_each(low_one, high_zero, one_first):
    bits = prbs7(127)
    levels = np.where(bits == 1, AMPLITUDE, -AMPLITUDE)
    ones, zeros = np.flatnonzero(bits == 1), np.flatnonzero(bits == 0)
    one_index, zero_index = (ones[10], zeros[-10]) if one_first else (ones[-10], zeros[10])
    levels[one_index] -= low_one * AMPLITUDE
    levels[zero_index] += high_zero * AMPLITUDE
    t, v = nrz(bits, levels=levels)
    result = eye(t, v, UI, 0.0, bits)
    assert result.height == pytest.approx((2 - low_one - high_zero) * AMPLITUDE, rel=0.01)


@pytest.mark.parametrize("rise_offsets, fall_offsets, width", [
    ((0.1, -0.1), (0.1, -0.1), 0.8),
    ((0.0, 0.1), (0.0,), 0.95),
    ((0.0,), (0.0, 0.1), 0.95),
    ((0.0, 0.1), (-0.1, 0.0), 0.9),
    ((0.1,), (-0.1,), 1.0),
])
def test_eye_width_with_edge_jitter(rise_offsets, fall_offsets, width):
    bits = prbs7(127)
    t, v = nrz(bits, rise_offsets=rise_offsets, fall_offsets=fall_offsets)
    result = eye(t, v, UI, 0.0, bits)
    assert result.width == pytest.approx(width, abs=0.01)
    assert result.height == pytest.approx(2 * AMPLITUDE, rel=0.01)


def test_eye_closed_reports_negative_height():
    bits = prbs7(127)
    t, v = nrz(bits)
    result = eye(t, -v, UI, 0.0, bits)
    assert result.height == pytest.approx(-2 * AMPLITUDE, rel=0.01)
    assert result.width == 0.0


def test_eye_outside_waveform_fails():
    bits = prbs7(127)
    t, v = nrz(bits, guard=0)
    with pytest.raises(ValueError, match="outside"):
        eye(t, v, UI, 0.0, bits)


def test_eye_needs_both_values():
    t, v = nrz(np.ones(20, dtype=int))
    with pytest.raises(ValueError, match="both"):
        eye(t, v, UI, 0.0, np.ones(20, dtype=int))


# ENERGY_PER_BIT

BIT_RATE = 25e9
WORD = 16 / BIT_RATE


@pytest.mark.parametrize("drawn_is_negative, sign", [(True, -1.0), (False, 1.0)])
def test_energy_constant_current(drawn_is_negative, sign):
    t = np.linspace(0, 10 * WORD, 101)
    current = np.full(t.shape, sign * 10e-3)
    energy = energy_per_bit(t, current, 0.7, 0.0, BIT_RATE, drawn_is_negative=drawn_is_negative)
    assert energy * 1e12 == pytest.approx(0.28, rel=1e-9)


@pytest.mark.parametrize("drawn_is_negative, sign", [(True, 1.0), (False, -1.0)])
def test_energy_wrong_sign_fails(drawn_is_negative, sign):
    t = np.linspace(0, 10 * WORD, 101)
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit(t, np.full(t.shape, sign * 10e-3), 0.7, 0.0, BIT_RATE,
                       drawn_is_negative=drawn_is_negative)


def test_energy_whole_words_on_uneven_steps():
    # 2 mA in the first half of each word on fine steps, 6 mA in the second half on coarse ones
    edge = 1e-16
    times, currents = [], []
    for word in range(3):
        start = 100e-12 + word * WORD
        fine = start + np.linspace(0, WORD / 2 - edge, 200)
        coarse = start + np.linspace(WORD / 2, WORD - edge, 5)
        times += [fine, coarse]
        currents += [np.full(fine.size, -2e-3), np.full(coarse.size, -6e-3)]

    # Half a word of heavy current at each end lies outside the whole words
    head = np.linspace(0, 100e-12 - edge, 10)
    tail = 100e-12 + 3 * WORD + np.linspace(0, WORD / 2, 10)
    t = np.concatenate([head] + times + [tail])
    current = np.concatenate([np.full(10, -50e-3)] + currents + [np.full(10, -50e-3)])

    energy = energy_per_bit(t, current, 0.7, 100e-12, BIT_RATE, drawn_is_negative=True)
    assert energy * 1e12 == pytest.approx(0.112, rel=1e-3)


def test_energy_needs_a_whole_word():
    t = np.linspace(0, 0.9 * WORD, 50)
    with pytest.raises(ValueError, match="whole word"):
        energy_per_bit(t, np.full(t.shape, -1e-3), 0.7, 0.0, BIT_RATE, drawn_is_negative=True)


def test_energy_start_before_waveform_fails():
    t = np.linspace(10e-12, 10 * WORD, 50)
    with pytest.raises(ValueError, match="precedes"):
        energy_per_bit(t, np.full(t.shape, -1e-3), 0.7, 0.0, BIT_RATE, drawn_is_negative=True)


# SINGLE-SCALE FILES

def test_single_scale_file_keeps_every_value_column(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency s21 s21\n 1e9 0.5 -0.25\n 2e9 0.25 -0.5\n")
    scale, values = read_wrdata(path, 3, single_scale=True)
    assert list(scale) == [1e9, 2e9]
    assert values.shape == (2, 2)
    assert values[0, 0] == 0.5 and values[1, 1] == -0.5


def test_single_scale_file_is_not_read_as_pairs(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text(" time vout vin\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    with pytest.raises(ValueError):
        read_wrdata(path, 3)


def test_single_scale_file_with_a_scale_going_back_fails(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text(" time vout vin\n 1e-12 0.1 0.2\n 0 0.3 0.4\n")
    with pytest.raises(ValueError):
        read_wrdata(path, 3, single_scale=True)


# RELATIVE ERROR

def test_relative_error_is_taken_against_the_reference():
    assert relative_error_pct(60.0, 50.0) == pytest.approx(20.0)
    assert relative_error_pct(50.0, 60.0) == pytest.approx(100.0 / 6)
    assert relative_error_pct(40.0, 50.0) == pytest.approx(20.0)


@pytest.mark.parametrize("value, reference", [(10.0, 0.0), (10.0, -5.0), (float("nan"), 5.0), (1.0, float("inf"))])
def test_relative_error_refuses_a_bad_reference(value, reference):
    with pytest.raises(ValueError):
        relative_error_pct(value, reference)


# EYE_OPENINGS

from lanedriver.measure import eye_from_openings, eye_openings  # noqa: E402


def clean_opening(phases):
    """Opening of nrz() with 0.5 UI raised-cosine edges: 2A sin(2 pi d) within a quarter UI of the
    nearest boundary (d from it, positive inside the UI), 2A inside and -2A outside."""
    distance = np.minimum(phases, 1 - phases)
    return 2 * AMPLITUDE * np.sin(2 * np.pi * np.clip(distance, -0.25, 0.25))


def test_openings_of_clean_nrz():
    bits = prbs7(127)
    t, v = nrz(bits)
    phases, openings = eye_openings(t, v, UI, 0.0, bits)
    assert phases.size == 128
    assert phases[0] == -0.5 and phases[-1] == pytest.approx(1.5 - 1 / 64)
    assert np.max(np.abs(openings - clean_opening(phases))) < 0.01 * AMPLITUDE
    assert eye_from_openings(phases, openings).width == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("shift", [0.25, -0.125])
def test_openings_move_with_the_waveform(shift):
    bits = prbs7(127)
    _, reference = eye_openings(*nrz(bits), UI, 0.0, bits)
    phases, moved = eye_openings(*nrz(bits, shift=shift), UI, 0.0, bits)
    samples = int(round(shift * 64))
    if samples > 0:
        assert np.allclose(moved[samples:], reference[:-samples], atol=0.01 * AMPLITUDE)
    else:
        assert np.allclose(moved[:samples], reference[-samples:], atol=0.01 * AMPLITUDE)
    assert np.max(np.abs(moved - clean_opening(phases - shift))) < 0.01 * AMPLITUDE


def test_openings_give_the_eye():
    bits = prbs7(127)
    t, v = nrz(bits, rise_offsets=(0.0, 0.1), fall_offsets=(-0.1, 0.0))
    phases, openings = eye_openings(t, v, UI, 0.0, bits)
    assert eye_from_openings(phases, openings) == eye(t, v, UI, 0.0, bits)
    assert openings.max() == eye(t, v, UI, 0.0, bits).height


def test_openings_of_an_inverted_waveform_are_shut_everywhere():
    bits = prbs7(127)
    t, v = nrz(bits)
    _, openings = eye_openings(t, -v, UI, 0.0, bits)
    assert np.allclose(openings, -2 * AMPLITUDE, rtol=0.01)


@pytest.mark.parametrize("garble", ["nan", "short_time", "bits", "outside", "grid", "ui"])
def test_openings_of_garbled_input_raise(garble):
    bits = prbs7(127)
    t, v = nrz(bits)
    arguments = dict(t=t, v=v, ui=UI, t_start=0.0, bits=bits)
    if garble == "nan":
        arguments["v"] = np.where(np.arange(v.size) == 500, np.nan, v)
    elif garble == "short_time":
        arguments["t"] = t[:-1]
    elif garble == "bits":
        arguments["bits"] = np.where(bits == 1, 2, 0)
    elif garble == "outside":
        arguments["t_start"] = 5 * UI
    elif garble == "grid":
        arguments["points_per_ui"] = 4
    else:
        arguments["ui"] = 0.0
    with pytest.raises(ValueError):
        eye_openings(**arguments)


@pytest.mark.parametrize("phases, openings", [
    (np.linspace(0, 1, 10), np.ones(9)),
    (np.array([0.0, 0.1, 0.3, 0.4]), np.array([-1.0, 1.0, 1.0, -1.0])),
    (np.linspace(0, 1, 4)[::-1], np.array([-1.0, 1.0, 1.0, -1.0])),
    (np.linspace(0, 1, 4), np.array([-1.0, np.nan, 1.0, -1.0])),
])
def test_eye_from_garbled_openings_raises(phases, openings):
    with pytest.raises(ValueError):
        eye_from_openings(phases, openings)
