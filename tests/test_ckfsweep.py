import re

import numpy as np
import pytest

from lanedriver import ckfsweep as sweep

STEP = 0.5e-12
VDD = 0.665
EDGE = 8e-12
DELAY = 6e-12  # output crossing after the nominal UI start


def nrz(time, bits, first_change, ui, amplitude=0.2):
    """Differential NRZ, bits[0] from the start and bits[k] from its crossing at first_change + (k-1)*ui."""
    bits = np.asarray(bits, dtype=float)
    wave = np.full(time.shape, (2 * bits[0] - 1) * amplitude)
    for index in range(1, bits.size):
        centre = first_change + (index - 1) * ui
        wave += (bits[index] - bits[index - 1]) * 2 * amplitude * np.clip((time - centre) / EDGE + 0.5, 0, 1)
    return wave


def clock_side(time, swing, sign):
    middle = VDD - swing / 2
    angle = 2 * np.pi * (time - sweep.CKF_FIRST_RISE) / sweep.CKF_PERIOD
    return np.where(time > sweep.CKF_FIRST_RISE, middle + sign * swing / 2 * np.sin(angle), middle)


def record(swing_mv=250, stop=sweep.STOP, post_late=True, sent=None):
    """Columns of one pass as the deck writes them, with a clean main and post."""
    sent = sweep.sent_bits() if sent is None else sent
    time = np.arange(0, stop, STEP)
    swing = swing_mv * 1e-3
    ck42_rise = sweep.CKF_FIRST_RISE + sweep.CK42_DELAY
    main_first = sweep.CKF_FIRST_RISE + (1 + sweep.LATENCY_UI) * sweep.UI + DELAY
    columns = {
        "main": nrz(time, sent, main_first, sweep.UI),
        "post": nrz(time, sent, main_first + (sweep.UI if post_late else 0), sweep.UI),
        "ckfp": clock_side(time, swing, 1),
        "ckfn": clock_side(time, swing, -1),
        "ck42": 0.3 * np.sin(2 * np.pi * (time - ck42_rise) / (2 * sweep.CKF_PERIOD)),
    }
    for index, name in enumerate(sweep.LINES):
        columns[name] = nrz(time, sent[index::4], sweep.DATA_START + 10e-12, 2 * sweep.CKF_PERIOD)
    return time, columns


def write(path, time, columns):
    data = np.column_stack([time, *(columns[name] for name in sweep.COLUMNS)])
    header = "time " + " ".join(sweep.COLUMNS)
    np.savetxt(path, data, fmt="%.10e", header=header, comments="")
    return path


# BIT ERRORS

FIRST = 0.2e-9


def stream(edge_after=DELAY):
    """Forty sent bits and a clean output whose crossings come edge_after into each UI."""
    bits = sweep.sent_bits()[:40]
    time = np.arange(0, 2.5e-9, STEP)
    return bits, time, nrz(time, bits, FIRST + sweep.UI + edge_after, sweep.UI)


def test_clean_waveform_known_answer():
    bits, time, wave = stream()
    errors = sweep.bit_errors(time, wave, bits, FIRST)
    assert errors.count == 0
    # Open from the first grid phase past the 6 ps crossing to the end of the UI
    assert errors.open_ps == pytest.approx(32.0)


def test_late_edge_is_counted_at_mid_ui():
    bits, time, on_time = stream(18e-12)
    late = stream(22e-12)[2]
    assert sweep.bit_errors(time, on_time, bits, FIRST).open_ps == pytest.approx(20.0)
    errors = sweep.bit_errors(time, late, bits, FIRST)
    assert errors.count == np.count_nonzero(np.diff(bits))
    assert errors.open_ps == 0.0


def test_flipped_bits_are_counted_once_each():
    bits, time, wave = stream()
    labels = bits.copy()
    labels[[5, 17, 30]] ^= 1
    errors = sweep.bit_errors(time, wave, labels, FIRST)
    assert errors.count == 3
    assert errors.open_ps == 0.0


def test_inverted_waveform_fails():
    bits, time, wave = stream()
    assert sweep.bit_errors(time, -wave, bits, FIRST).count == bits.size


def test_bits_outside_the_waveform_fail():
    bits = sweep.sent_bits()[:40]
    time = np.arange(0, 1.0e-9, STEP)
    with pytest.raises(ValueError, match="outside"):
        sweep.bit_errors(time, np.zeros(time.shape), bits, FIRST)


# PASS RECORDS

def test_clean_pass(tmp_path):
    result = sweep.read_pass(write(tmp_path / "swing250", *record()), 250)
    assert result.clean
    assert result.bits == sweep.CHECKED
    assert result.ckf_mv == pytest.approx(250.0, abs=0.5)
    assert result.post.open_ps == pytest.approx(result.main.open_ps)


def test_post_not_a_bit_late_has_errors(tmp_path):
    result = sweep.read_pass(write(tmp_path / "swing250", *record(post_late=False)), 250)
    assert result.main.count == 0
    assert result.post.count > 10
    assert not result.clean


def test_main_a_bit_late_has_errors(tmp_path):
    time, columns = record()
    columns["main"] = columns["post"]
    assert sweep.read_pass(write(tmp_path / "swing250", time, columns), 250).main.count > 10


def test_clock_swing_of_another_pass_fails(tmp_path):
    path = write(tmp_path / "swing250", *record(swing_mv=125))
    with pytest.raises(ValueError, match="ckf swings 125"):
        sweep.read_pass(path, 250)


def test_swapped_clock_sides_leave_the_swing(tmp_path):
    time, columns = record()
    columns["ckfp"], columns["ckfn"] = columns["ckfn"], columns["ckfp"]
    assert sweep.read_pass(write(tmp_path / "swing250", time, columns), 250).ckf_mv == pytest.approx(250, abs=0.5)


def test_inputs_on_the_ck42_edge_fail(tmp_path):
    time, columns = record()
    columns["ck42"] = -columns["ck42"]
    with pytest.raises(ValueError, match="falling ck42"):
        sweep.read_pass(write(tmp_path / "swing250", time, columns), 250)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        sweep.read_pass(tmp_path / "swing250", 250)


def test_garbled_record_fails(tmp_path):
    path = write(tmp_path / "swing250", *record())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="cannot parse"):
        sweep.read_pass(path, 250)


def test_record_with_a_column_missing_fails(tmp_path):
    time, columns = record()
    data = np.column_stack([time, *(columns[name] for name in sweep.COLUMNS[:-1])])
    np.savetxt(tmp_path / "swing250", data, fmt="%.10e")
    with pytest.raises(ValueError, match="columns"):
        sweep.read_pass(tmp_path / "swing250", 250)


def test_truncated_record_fails(tmp_path):
    path = write(tmp_path / "swing250", *record(stop=3.5e-9))
    with pytest.raises(ValueError, match="outside"):
        sweep.read_pass(path, 250)


# BRACKET

def fake(swing, main=0, post=0):
    errors = [sweep.Errors(count=count, open_ps=0.0 if count else 20.0) for count in (main, post)]
    return sweep.SwingPass(swing_mv=swing, ckf_mv=float(swing), main=errors[0], post=errors[1], bits=90)


@pytest.mark.parametrize("reverse", [False, True])
def test_bracket_in_both_orders(reverse):
    passes = [fake(300), fake(210), fake(200, post=1), fake(190, main=4, post=2), fake(150, main=30)]
    if reverse:
        passes.reverse()
    assert sweep.bracket(passes) == (210, 200)


@pytest.mark.parametrize("reverse", [False, True])
def test_bracket_of_a_clean_swing_below_an_error(reverse):
    passes = [fake(300), fake(250, main=1), fake(240)]
    if reverse:
        passes.reverse()
    assert sweep.bracket(passes) == (240, 250)


def test_bracket_without_errors_or_without_clean_passes():
    assert sweep.bracket([fake(300), fake(150)]) == (150, None)
    assert sweep.bracket([fake(300, main=1), fake(150, post=1)]) == (None, 300)


# RECORD

def test_report_margins_and_pass():
    outcome = {"ss": {300: fake(300), 220: fake(220), 210: fake(210, post=3)},
               "ss_rc_low": {300: fake(300), 250: fake(250), 240: fake(240, main=1)}}
    results = [(case, "ss", overrides, outcome[case]) for case, _, overrides in sweep.CASES]
    text, failures = sweep.report(results, 600.0, "make ckf-swing")
    assert failures == 0
    assert "Lowest swing with no error 220 mV, 58 mV under the lane's ckf." in text
    assert "Highest swing with an error 210 mV, 68 mV under the lane's ckf." in text
    assert "Lowest swing with no error 250 mV, 16 mV under the lane's ckf." in text
    assert "Summary: PASS" in text
    assert text.startswith("Generated by `make ckf-swing`")


def test_report_fails_on_an_unread_pass_and_on_errors_at_the_lane_swing():
    results = [("ss", "ss", (), {300: fake(300), 290: "ngspice failed: timestep too small"}),
               ("ss_rc_low", "ss", (), {300: fake(300), 270: fake(270, main=2)})]
    text, failures = sweep.report(results, 600.0, "make ckf-swing")
    assert failures == 2
    assert "FAIL (ngspice failed: timestep too small)" in text
    assert "Summary: FAIL" in text


# DECK

def deck():
    return sweep.DECK.read_text()


def test_deck_sweeps_the_swing_in_one_control_loop():
    text = deck()
    loop = re.search(r"^foreach swing (.*)$", text, re.M).group(1).split()
    assert tuple(int(value) for value in loop) == sweep.SWINGS_MV == tuple(range(300, 149, -10))
    control = text[text.index(".control"):]
    for command in ("alterparam swingmv = $swing", "reset", "destroy all"):
        assert command in control
    stop = re.search(r"^  tran 0.5p (\S+) uic$", control, re.M).group(1)
    assert stop == "4.4n" and sweep.STOP == pytest.approx(4.4e-9)


def test_deck_writes_the_columns_the_reader_expects():
    written = re.search(r"^  wrdata swing\$swing (.*)$", deck(), re.M).group(1).split()
    names = {"v(mainp)-v(mainn)": "main", "v(postp)-v(postn)": "post", "v(ckfp)": "ckfp", "v(ckfn)": "ckfn",
             "v(ck42p)-v(ck42n)": "ck42", **{f"v({line}p)-v({line}n)": line for line in sweep.LINES}}
    assert [names[vector] for vector in written] == sweep.COLUMNS
    assert sweep.waveform_name(150) == "swing150"


def test_deck_clocks_match_the_reader():
    text = deck()
    assert re.search(r"^\.param swingmv=300 tfirst=207.5p$", text, re.M)
    assert sweep.CKF_FIRST_RISE == pytest.approx(207.5e-12)
    assert re.search(r"^\.param .* tdiv=17p$", text, re.M) and sweep.CK42_DELAY == pytest.approx(17e-12)
    plus = re.search(r"^Vckfp ckfp 0 sin\((\S+) (\S+) (\S+) (\S+)", text, re.M).groups()
    minus = re.search(r"^Vckfn ckfn 0 sin\((\S+) (\S+) (\S+) (\S+)", text, re.M).groups()
    assert plus[0] == minus[0] == "{vdd-swingmv*0.5m}"
    assert plus[1] == "{swingmv*0.5m}" and minus[1] == "{-swingmv*0.5m}"
    assert plus[2] == minus[2] == "12.5g" and 1 / sweep.CKF_PERIOD == pytest.approx(12.5e9)
    assert plus[3] == minus[3] == "{tfirst}"
    assert f".include {sweep.DATA_FILE}" in text


def test_data_lines_carry_the_sent_bits_in_output_order():
    text = sweep.data_sources()
    sent = sweep.sent_bits()
    for index, name in enumerate(sweep.LINES):
        source = re.search(rf"^V{name}p {name}p_src 0 pwl\((.*)\)$", text, re.M).group(1).split()
        levels = source[1::2]
        assert (levels[0] == "{vdd}") == bool(sent[index])
        assert len(levels) == 1 + 2 * np.count_nonzero(np.diff(sent[index::4]))
        first_change = float(source[2])
        assert first_change == pytest.approx(sweep.DATA_START + 160e-12 * np.argmax(np.diff(sent[index::4]) != 0))
