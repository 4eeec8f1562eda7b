import json
import re

import numpy as np
import pytest

from lanedriver import lanedeck, netlist, patterndeck, timing
from model import pulse

UI = patterndeck.UI
CODES = patterndeck.Codes(offset=-5, tap=3, cmptrim=18)
BIAS = {"iref_node": 0.4, "xlane.vbcsclock": 0.43, "xlane.xdata.vbcs": 0.44, "xlane.xclock.xbias.fold": 0.39,
        "xlane.xdata.xreplica.target": 0.41}


# DECKS

def source_lines(text):
    """Ideal or behavioural elements of a deck, the control section left out."""
    elements = text.split(".control")[0].splitlines()
    return [line for line in elements if line[:1].upper() in netlist.IDEAL_ELEMENTS]


def test_pattern_deck_holds_the_lane_load_and_codes():
    text = patterndeck.pattern_deck("header.spice", "cells.spice", BIAS, 0.7, 2.0, CODES, 1.8e-9, "pattern.txt")
    assert not source_lines(text)
    assert re.search(r"(?m)^Xcmp vdd 0 txp txn zero zero zero trim5 trim4 trim3 trim2 trim1 trim0 cmpout sense_cmp$", text)
    assert "Cpadp txp 0 150f" in text and "Rfarn txn vdd 50" in text

    # -5 in sign-magnitude is 100101, 3 is 000011 and 18 is 010010
    for prefix, bits in (("off", "100101"), ("tap", "000011"), ("trim", "010010")):
        for index, bit in zip(range(5, -1, -1), bits):
            assert f"V{prefix}{index} {prefix}{index} 0 {{vdd*{bit}}}" in text

    # Ratio 2 enables post slices 9 to 11, and the dividers run
    assert "Vpost0 post0 0 {vdd*1}" in text and "Vpost3 post3 0 {vdd*0}" in text
    assert "Vhalf half_src 0 0" in text and "Xdiv42 vdd 0 ckfp ckfn rst ck42p ck42n div2_medium" in text
    assert "v(vbcs)=0.44" in text and "v(vbcsclock)=0.43" in text and "v(xbias.fold)=0.39" in text
    assert "v(xreplica.target)=0.41" in text

    # Every data source goes through 200 ohm to its 4:2 input
    for name in patterndeck.INPUTS.values():
        for side in "pn":
            assert f"R{name}{side} {name}{side}_src {name}{side} 200" in text


def test_input_sources_follow_the_bits():
    text = patterndeck.pattern_deck("h", "c", BIAS, 0.7, 2.0, CODES, 1.8e-9, "pattern.txt")
    sent = patterndeck.bits()
    line = next(l for l in text.splitlines() if l.startswith("Va0p "))
    values = re.findall(r"\{(vdd|vdd-0\.3\*vdd/0\.7)\}", line)
    levels = [1 if value == "vdd" else 0 for value in values]
    # The first level, then two points at each change of bits 0, 4, 8 ...
    expected = [int(sent[0])]
    for previous, level in zip(sent[0::4], sent[4::4]):
        if level != previous:
            expected += [int(previous), int(level)]
    assert levels == expected


def test_impedance_deck_probes_the_pads_differentially():
    text = patterndeck.impedance_deck("h", "c", 1.5, CODES, "impedance.txt")
    assert "Iprobe txn txp dc 0 ac 1" in text and "let zdiff = v(txp)-v(txn)" in text
    assert "Vpost1 post1 0 {vdd*1}" in text and "Vpost2 post2 0 {vdd*0}" in text
    assert [line for line in source_lines(text)] == []


# OUTPUT IMPEDANCE

def impedance_record(path, f, z):
    path.write_text("".join(f"{a:.10e} {b.real:.10e} {a:.10e} {b.imag:.10e}\n" for a, b in zip(f, z)))


def test_output_rc_from_a_known_driver(tmp_path):
    f = np.linspace(1e9, 20e9, 20)
    omega = 2 * np.pi * f
    driver = 1 / 48.0 + 1j * omega * 104e-15
    z_differential = 2 / (driver + 1 / 50.0 + 1j * omega * 150e-15)
    impedance_record(tmp_path / "impedance.txt", f, z_differential)
    read_f, read_z = patterndeck.read_impedance(tmp_path / "impedance.txt")
    assert np.allclose(read_f, f) and np.allclose(read_z, z_differential)
    r, c = patterndeck.output_rc(read_f, patterndeck.driver_admittance(read_f, read_z))
    assert r == pytest.approx(48.0, rel=1e-6) and c == pytest.approx(104.0, rel=1e-6)


def test_output_rc_refuses_a_capacitance_below_zero():
    f = np.linspace(1e9, 20e9, 20)
    with pytest.raises(ValueError):
        patterndeck.output_rc(f, 1 / 48.0 - 1j * 2 * np.pi * f * 10e-15)
    with pytest.raises(ValueError):
        patterndeck.output_rc(f[:2], 1 / 48.0 + 1j * 2 * np.pi * f[:2] * 10e-15)


@pytest.mark.parametrize("text", ["", "1e9 50 1e9\n2e9 50 2e9\n3e9 50 3e9\n",
                                  "1e9 50 1e9 -1\n2e9 50 2.5e9 -1\n3e9 50 3e9 -1\n",
                                  "1e9 50 1e9 -1\n2e9 nan 2e9 -1\n3e9 50 3e9 -1\n"])
def test_garbled_impedance_record_raises(tmp_path, text):
    path = tmp_path / "impedance.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        patterndeck.read_impedance(path)


def test_missing_impedance_record_raises(tmp_path):
    with pytest.raises(ValueError):
        patterndeck.read_impedance(tmp_path / "absent.txt")


# PATTERN ALIGNMENT AND PULSES

def pads(t_first, even_height=300.0, odd_height=280.0, inverted=False, serial=None):
    """Pad waveform of the serial stream with first-order edges, bit n launched at t_first + n UI."""
    serial = patterndeck.stream(patterndeck.bits()) if serial is None else serial
    time = np.arange(0.0, t_first + (serial.size + 6) * UI, 0.5e-12)
    wave = np.zeros(time.size)
    for index, bit in enumerate(serial):
        height = even_height if index % 2 == 0 else odd_height
        start = t_first + index * UI
        for edge, sign in ((start, 1.0), (start + UI, -1.0)):
            wave += sign * (bit - 0.5) * height * (1 - np.exp(-np.clip(time - edge, 0, None) / 5e-12))
    return time, -wave if inverted else wave


def test_stream_start_finds_the_launch():
    t_first = 0.4e-9 + 7.3e-12
    time, wave = pads(t_first)
    found = patterndeck.stream_start(time, wave, patterndeck.stream(patterndeck.bits()), UI, 0.3e-9, 0.6e-9, 30, 150)
    # Windows against the bits correlate best at the median of the edge's impulse response, 5 ln 2 ps
    assert found == pytest.approx(t_first + 5e-12 * np.log(2), abs=1e-12)


def test_stream_start_refuses_an_inverted_or_missing_stream():
    time, wave = pads(0.4e-9, inverted=True)
    with pytest.raises(ValueError):
        patterndeck.stream_start(time, wave, patterndeck.stream(patterndeck.bits()), UI, 0.3e-9, 0.5e-9, 30, 150)
    with pytest.raises(ValueError):
        patterndeck.stream_start(time, np.zeros(time.size), patterndeck.stream(patterndeck.bits()), UI, 0.3e-9, 0.5e-9, 30,
                                    150)
    with pytest.raises(ValueError):
        patterndeck.stream_start(time, wave, patterndeck.stream(patterndeck.bits()), UI, 0.3e-9, 2e-9, 30, 180)


@pytest.mark.parametrize("heights", [(300.0, 250.0), (250.0, 300.0)])
def test_pattern_section_takes_each_parity_its_own_pulse(heights):
    first_change = 0.4e-9
    time, wave = pads(first_change - patterndeck.PREFIX * UI + 10e-12, *heights)
    result = patterndeck.PadPattern(time=time, tx=wave * 1e-3, bits=patterndeck.bits(), first_change=first_change,
                                    feed_setup_ps=70.0, feed_hold_ps=90.0, frequency=None, admittance=None,
                                    driver_r_ohm=48.0, driver_c_ff=104.0)
    section = patterndeck.pattern_section(result, 2.0, CODES)
    assert section.residual_mv < 0.5
    assert max(section.even_mv) == pytest.approx(heights[0], rel=0.02)
    assert max(section.odd_mv) == pytest.approx(heights[1], rel=0.02)
    assert section.codes == {"offset": -5, "tap": 3, "cmptrim": 18}
    assert section.time_ps[0] == pytest.approx(-pulse.PATTERN_LEAD_UI * UI * 1e12)


def pad_pattern(sent, first_change=0.4e-9):
    time, wave = pads(first_change - patterndeck.PREFIX * UI + 10e-12, serial=patterndeck.stream(sent))
    return patterndeck.PadPattern(time=time, tx=wave * 1e-3, bits=sent, first_change=first_change, feed_setup_ps=70.0,
                                  feed_hold_ps=90.0, frequency=None, admittance=None, driver_r_ohm=48.0,
                                  driver_c_ff=104.0)


def test_fit_bits_are_no_shift_of_the_lane_prbs7():
    sent = patterndeck.bits()
    assert np.array_equal(sent, patterndeck.bits()) and sent.size == patterndeck.BITS
    lane = lanedeck.LaneSetup().bits()
    for shift in range(127):
        shifted = np.roll(np.tile(lane[:127], 2), -shift)[:127]
        assert not np.array_equal(np.resize(shifted, sent.size), sent)
        assert not np.array_equal(np.resize(1 - shifted, sent.size), sent)
    assert not patterndeck.judged_sequence(sent)


def test_judged_sequence_finds_prbs7_from_any_state():
    lane = lanedeck.LaneSetup().bits()
    assert patterndeck.judged_sequence(lane[37:37 + patterndeck.BITS])
    assert patterndeck.judged_sequence(1 - lane[5:5 + patterndeck.BITS])
    flipped = lane[:patterndeck.BITS].copy()
    flipped[90] ^= 1
    assert not patterndeck.judged_sequence(flipped)


@pytest.mark.parametrize("start", [0, 61])
def test_pattern_section_refuses_a_fit_on_the_judged_prbs7(start):
    sent = lanedeck.LaneSetup().bits()[start:start + patterndeck.BITS]
    with pytest.raises(ValueError, match="PRBS7"):
        patterndeck.pattern_section(pad_pattern(sent), 2.0, CODES)
    assert patterndeck.pattern_section(pad_pattern(patterndeck.bits()), 2.0, CODES).residual_mv < 0.5


def test_stream_holds_the_first_and_last_groups():
    sent = patterndeck.bits()
    serial = patterndeck.stream(sent)
    assert patterndeck.PREFIX % 4 == 0 and sent.size % 4 == 0
    assert list(serial[:patterndeck.PREFIX]) == list(sent[:4]) * (patterndeck.PREFIX // 4)
    assert list(serial[patterndeck.PREFIX:patterndeck.PREFIX + sent.size]) == list(sent)
    assert list(serial[-4:]) == list(sent[-4:])


# CK42

def test_ck42_rise_after_takes_the_full_speed_period():
    time = np.arange(0.0, 3e-9, 1e-12)
    ck42 = np.sin(2 * np.pi * (time - 0.1e-9) / patterndeck.INPUT_PERIOD)
    first = timing.rise_after(time, ck42, 1.6e-9, patterndeck.INPUT_PERIOD, edges=3)
    assert first == pytest.approx(0.1e-9 + 10 * patterndeck.INPUT_PERIOD, abs=0.5e-12)
    with pytest.raises(ValueError, match="160 ps expected"):
        timing.rise_after(time, np.sin(2 * np.pi * time / (2 * patterndeck.INPUT_PERIOD)), 1.0e-9,
                          patterndeck.INPUT_PERIOD, edges=3)
    with pytest.raises(ValueError, match="did not start"):
        timing.rise_after(time, np.full(time.size, 0.1), 1.6e-9, patterndeck.INPUT_PERIOD)

def test_impedance_fallback_starts_from_the_bias_point_without_klu():
    bias = {"iref_node": 0.378, "vbcs": 0.427, "xbias.common": 0.288}
    first = patterndeck.impedance_deck("header.spice", "cells.spice", 2.0, patterndeck.Codes(), "z.txt")
    fallback = patterndeck.impedance_deck("header.spice", "cells.spice", 2.0, patterndeck.Codes(), "z.txt",
                                          bias=bias, klu=False)
    assert ".options klu" in first and ".nodeset" not in first
    assert ".options klu" not in fallback
    assert ".nodeset v(iref_node)=0.378 v(vbcs)=0.427 v(xbias.common)=0.288" in fallback
    assert ".options rshunt=1e12" in fallback and "rshunt" not in first
    assert first.replace(".options klu", ".options rshunt=1e12") == fallback.replace(
        ".nodeset v(iref_node)=0.378 v(vbcs)=0.427 v(xbias.common)=0.288\n", "")


# OTHER RATIOS OF A LANE RUN

def codes_file(folder, state="RUN"):
    entry = {"params": "params.json", "seed": 1, "state": state, "fail_code": 0, "fail_ratio": 0,
             "offset": {"1": 3, "1.5": -4, "2": 5, "3": 2}, "tap": {"1.5": 1, "2": 7, "3": -2},
             "cmptrim": {"parked": -8, "1.5": -10, "2": -10, "3": -9}, "decisions": 254}
    (folder / "codes.json").write_text(json.dumps([entry]))


def test_lane_run_codes_take_each_ratio_its_own(tmp_path):
    codes_file(tmp_path)
    assert patterndeck.lane_run_codes(tmp_path, 2.0) == patterndeck.Codes(offset=5, tap=7, cmptrim=-8)
    assert patterndeck.lane_run_codes(tmp_path, 3.0) == patterndeck.Codes(offset=2, tap=-2, cmptrim=-8)
    assert patterndeck.lane_run_codes(tmp_path, 1.0) == patterndeck.Codes(offset=3, tap=0, cmptrim=-8)


def test_lane_run_codes_refuse_a_failed_or_missing_calibration(tmp_path):
    with pytest.raises(ValueError):
        patterndeck.lane_run_codes(tmp_path, 2.0)
    codes_file(tmp_path, state="FAIL")
    with pytest.raises(ValueError, match="FAIL"):
        patterndeck.lane_run_codes(tmp_path, 2.0)


def test_header_vdd_reads_one_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=0.665\n")
    assert patterndeck.header_vdd(header) == 0.665
    for text in ("* no supply\n", ".param vdd=0.7\n.param vdd=0.63\n", ".param vdd=high\n"):
        header.write_text(text)
        with pytest.raises(ValueError):
            patterndeck.header_vdd(header)


def test_lane_run_pattern_refuses_a_folder_that_is_no_lane_run(tmp_path):
    codes_file(tmp_path)
    with pytest.raises(ValueError, match="not a lane run folder"):
        patterndeck.lane_run_pattern(tmp_path, 3.0)
