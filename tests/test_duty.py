import numpy as np
import pytest

from lanedriver import duty

PS = 1e-12
AMPLITUDE = 0.2


def square(high, low, periods=12, edge=10 * PS, offset=0.0, step=0.1 * PS, first=20 * PS):
    """Trapezoid of linear edges, each edge centred on its crossing of offset."""
    corners_t, corners_v = [0.0], [offset - AMPLITUDE]
    for k in range(periods):
        rise = first + k * (high + low)
        for centre, before, after in ((rise, -1, 1), (rise + high, 1, -1)):
            corners_t += [centre - edge / 2, centre + edge / 2]
            corners_v += [offset + before * AMPLITUDE, offset + after * AMPLITUDE]
    stop = first + periods * (high + low)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners_t, corners_v)


# KNOWN ANSWERS

def test_long_high_bit():
    time, value = square(44 * PS, 36 * PS)
    result = duty.duty_cycle(time, value, period=80 * PS)
    assert result.high == pytest.approx(44 * PS, abs=0.01 * PS)
    assert result.low == pytest.approx(36 * PS, abs=0.01 * PS)
    assert result.error == pytest.approx(4 * PS, abs=0.01 * PS)
    assert result.periods >= 10


def test_swapped_high_and_low():
    time, value = square(36 * PS, 44 * PS)
    assert duty.duty_cycle(time, value).error == pytest.approx(-4 * PS, abs=0.01 * PS)


def test_even_duty():
    time, value = square(40 * PS, 40 * PS)
    assert duty.duty_cycle(time, value).error == pytest.approx(0.0, abs=0.01 * PS)


def test_settled_level_follows_the_offset():
    time, value = square(41 * PS, 39 * PS, offset=0.016)
    assert duty.settled_level(time, value) == pytest.approx(0.016, abs=1e-6)
    assert duty.duty_cycle(time, value).error == pytest.approx(1 * PS, abs=0.01 * PS)


def test_zero_level_adds_the_offset_over_the_slope():
    # 16 mV at 40 mV/ps moves each crossing by 0.4 ps, so the high bit gains 0.8 ps and the low bit loses it
    time, value = square(40 * PS, 40 * PS, offset=0.016)
    result = duty.duty_cycle(time, value, level=0.0)
    assert result.error == pytest.approx(0.8 * PS, abs=0.01 * PS)
    assert result.level == 0.0


def test_crossings_interpolate():
    rises, falls = duty.crossings([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, 1.0, -3.0], 0.0)
    assert rises.tolist() == [0.5]
    assert falls.tolist() == [2.25]


# BAD INPUT

def test_wrong_rate_raises():
    time, value = square(80 * PS, 80 * PS)
    with pytest.raises(ValueError, match="period"):
        duty.duty_cycle(time, value, period=80 * PS)


def test_too_few_periods_raise():
    time, value = square(40 * PS, 40 * PS, periods=3)
    with pytest.raises(ValueError):
        duty.duty_cycle(time, value)


def test_flat_input_raises():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        duty.duty_cycle(time, np.full(time.shape, 0.3))


def test_non_finite_input_raises():
    time, value = square(40 * PS, 40 * PS)
    value[500] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        duty.duty_cycle(time, value, level=0.0)


def test_unequal_arrays_raise():
    time, value = square(40 * PS, 40 * PS)
    with pytest.raises(ValueError):
        duty.duty_cycle(time[:-1], value, level=0.0)


def test_backward_time_raises():
    time, value = square(40 * PS, 40 * PS)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(ValueError, match="backwards"):
        duty.duty_cycle(time, value, level=0.0)


def test_scattered_bits_raise():
    time, value = square(40 * PS, 40 * PS)
    # A glitch cuts one high bit in two
    value[(time > 30 * PS) & (time < 31 * PS)] = -AMPLITUDE
    with pytest.raises(ValueError):
        duty.duty_cycle(time, value, level=0.0)


# WAVEFORM FILES AND REPORT

def write_wave(path, time, pad):
    columns = [time, 0.5 + pad / 2, time, 0.5 - pad / 2]
    for _ in range(len(duty.SAVED) - 2):
        columns += [time, np.full(time.shape, 0.5)]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def test_wave_file(tmp_path):
    time, pad = square(41 * PS, 39 * PS, periods=40, step=0.25 * PS)
    path = tmp_path / "wave.txt"
    write_wave(path, time, pad)
    midpoint, zero = duty.measure_wave(path)
    assert midpoint.error == pytest.approx(1 * PS, abs=0.01 * PS)
    assert zero.error == pytest.approx(1 * PS, abs=0.01 * PS)


def test_short_wave_file_raises(tmp_path):
    time, pad = square(40 * PS, 40 * PS, periods=40, step=0.25 * PS)
    path = tmp_path / "wave.txt"
    write_wave(path, time, pad)
    with pytest.raises(ValueError, match="ends at"):
        duty.measure_wave(path, stop=time[-1] + 10 * PS)


def test_missing_wave_file_raises(tmp_path):
    with pytest.raises(ValueError):
        duty.measure_wave(tmp_path / "absent.txt")


def case(code, error, zero_error=None):
    zero_error = error if zero_error is None else zero_error
    return duty.Case("tt", 1, 2, code, duty.DutyCycle(40 * PS + error, 40 * PS - error, 0.0, 10),
                     duty.DutyCycle(40 * PS + zero_error, 40 * PS - zero_error, 0.0, 10))


def test_report_moves_against_code_zero():
    text = duty.report([case(-31, -0.5 * PS), case(0, 0.25 * PS), case(31, 1.0 * PS)], "today")
    assert text.splitlines()[0] == "generated by `make offset-duty`"
    rows = [line for line in text.splitlines() if line.startswith("| tt |")]
    assert [row.split("|")[7].strip() for row in rows] == ["-0.750", "0.000", "0.750"]
    assert "Summary: PASS, 3 of 3" in text


@pytest.mark.parametrize("codes", [(-31, 31), (31, -31)])
def test_report_fails_over_the_allowance(codes):
    cases = [case(0, 0.0), case(codes[0], 4.5 * PS), case(codes[1], 0.5 * PS)]
    text = duty.report(cases, "today")
    assert "Summary: FAIL, 2 of 3" in text
    assert f"+4.500 ps (tt, wire scale 1, ratio 2, code {codes[0]:+d})" in text


def test_report_fails_on_the_zero_crossing_alone():
    text = duty.report([case(0, 0.0), case(31, 0.5 * PS, 4.5 * PS)], "today")
    assert "Summary: FAIL" in text


# DECK

def test_deck_runs_each_ratio_and_code():
    text = duty.deck(periods=4)
    runs = [line for line in text.splitlines() if line.startswith("wrdata")]
    assert len(runs) == len(duty.RATIOS) * len(duty.CODES)
    assert "alterparam offc=-31" in text and "alterparam offc=31" in text
    assert "Rmainp mainpsrc mainp 50" in text and "Cpadp txp 0 150f" in text


def test_post_stream_one_ui_late():
    lines = {line.split()[0]: line for line in duty.deck(periods=4).splitlines() if line.startswith("V")}
    main_first = float(lines["Vmainp"].split()[5])
    post_first = float(lines["Vpostp"].split()[5])
    assert post_first - main_first == pytest.approx(duty.UI)


def test_report_names_changed_cells():
    text = duty.report([case(0, 0.0), case(31, 0.5 * PS)], "today", ["circuits/bias.sp"])
    assert "differed from the commit then: circuits/bias.sp." in text


def test_snapshot_copies_every_cell(tmp_path):
    circuits, changed = duty.snapshot(tmp_path)
    for cell in duty.CELLS:
        assert (circuits / cell).read_bytes() == (duty.ROOT / "circuits" / cell).read_bytes()
    assert all(name.startswith("circuits/") for name in changed)
    assert f".include {circuits}/offset_dac.sp" in duty.deck(periods=4, circuits=circuits)
