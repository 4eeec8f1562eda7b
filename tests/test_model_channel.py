import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import channel

ROOT = Path(__file__).resolve().parents[1]

LINE = """
.subckt side in out
T1 in 0 out 0 z0=50 td=0.5n rel=10
.ends side
.subckt channel inp inn outp outn
Xp inp outp side
Xn inn outn side
.ends channel
"""

DIVIDER = """
.subckt series a b
R1 a b 100
.ends series
.subckt shunt a
R1 a 0 50
.ends shunt
.subckt side in out
Xs in mid series
Xp mid shunt
Xq mid out series
.ends side
.subckt channel inp inn outp outn
Xp inp outp side
Xn inn outn side
.ends channel
"""


def fit_module():
    spec = importlib.util.spec_from_file_location("channel_fit", ROOT / "channel" / "fit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def lane_channel():
    return channel.Channel.read()


# KNOWN TWO-PORTS

def test_matched_lossless_line_passes_everything_with_its_delay():
    line = channel.Channel(channel.parse_netlist(LINE))
    f = np.linspace(0.1e9, 30e9, 300)
    s11, s21 = line.s_parameters(f)
    assert np.allclose(np.abs(s21), 1.0, atol=1e-12)
    assert np.allclose(np.abs(s11), 0.0, atol=1e-12)
    assert np.allclose(s21, np.exp(-2j * np.pi * f * 0.5e-9), atol=1e-9)


def test_resistive_divider_abcd_and_s21():
    divider = channel.Channel(channel.parse_netlist(DIVIDER))
    abcd = divider.abcd(np.array([1e9]))[0, 0]

    # 100 ohm, 50 ohm to ground, 100 ohm: [[1 + 100/50, 100 + 100 + 100*100/50], [1/50, 1 + 100/50]]
    assert np.allclose(abcd, [[3, 400], [0.02, 3]], atol=1e-9)
    _, s21 = divider.s_parameters(np.array([1e9]))
    assert s21[0] == pytest.approx(2 / (3 + 400 / 50 + 0.02 * 50 + 3))


def test_series_resistor_between_terminations():
    text = DIVIDER.replace("Xp mid shunt\n", "").replace("R1 a b 100", "R1 a b 50")
    _, s21 = channel.Channel(channel.parse_netlist(text)).s_parameters(np.array([0.0, 5e9]))
    assert np.allclose(s21, 2 / (1 + 100 / 50 + 1))


def test_norton_source_into_a_matched_line():
    line = channel.Channel(channel.parse_netlist(LINE))
    f = np.array([0.0, 3e9])
    source = channel.driver_admittance(f, 50.0, 0.0, pad_f=0.0)
    z = line.transimpedance(f, source, pad_f=0.0)
    assert np.allclose(z, 25.0 * np.exp(-2j * np.pi * f * 0.5e-9))


# CHANNEL NETLIST

def test_ladder_matches_the_fit(lane_channel):
    ladder = fit_module().fit()
    f = np.linspace(10e6, 50e9, 400)
    s11, s21 = lane_channel.s_parameters(f)
    assert np.max(np.abs(s21 - ladder.s21(f))) < 1e-4
    assert np.max(np.abs(s11 - ladder.s11(f))) < 1e-4


def test_channel_loss_resistance_and_return_loss(lane_channel):
    _, s21 = lane_channel.s_parameters(np.array([12.5e9]))
    assert channel.loss_db(s21[0]) == pytest.approx(14.0, abs=0.05)
    abcd = lane_channel.abcd(np.array([0.0]))
    assert abcd[0, 0, 0, 1].real == pytest.approx(1.5, abs=1e-3)
    assert abcd[1, 0, 0, 1].real == pytest.approx(1.5, abs=1e-3)
    s11, _ = lane_channel.s_parameters(np.linspace(0.1e9, 25e9, 500))
    assert 20 * np.log10(np.abs(s11).max()) == pytest.approx(-13.0, abs=0.3)


def test_delay(lane_channel):
    f = np.linspace(12.4e9, 12.6e9, 21)
    _, s21 = lane_channel.s_parameters(f)
    delay = -np.gradient(np.unwrap(np.angle(s21)), 2 * np.pi * f)[10]
    assert delay == pytest.approx(0.8e-9, abs=0.01e-9)


def test_loaded_transfer_at_dc(lane_channel):
    # 50 ohm driver beside 1.5 ohm and the 50 ohm receiver
    f = np.array([0.0])
    z = lane_channel.transimpedance(f, channel.driver_admittance(f, 50.0, 0.0))
    assert z[0].real == pytest.approx(50 * 51.5 / 101.5 * 50 / 51.5, rel=1e-6)


def test_pads_cut_the_loaded_transfer(lane_channel):
    f = np.array([12.5e9])
    bare = lane_channel.transimpedance(f, channel.driver_admittance(f, 50.0, 0.0, pad_f=0.0), pad_f=0.0)
    padded = lane_channel.transimpedance(f, channel.driver_admittance(f, 50.0, 0.0))
    assert abs(padded[0]) < abs(bare[0])


# GARBLED INPUT

@pytest.mark.parametrize("old, new", [
    ("R1 a b 100", "R1 a b oops"),
    ("R1 a b 100", "R1 a b"),
    ("R1 a b 100", "Q1 a b 100"),
    ("R1 a b 100", "R1 a b {100*width}"),
    ("Xq mid out series", "Xq out mid series"),
    ("Xq mid out series", "Xq mid out missing"),
    ("Xq mid out series", "Xq mid out series share=2"),
    (".ends shunt", ""),
    ("Xn inn outn side", ""),
    ("R1 a 0 50", "R1 a 0 -50"),
    ("Xp mid shunt", ".include other.sp"),
])
def test_unreadable_netlist_raises(old, new):
    text = DIVIDER.replace(old, new, 1)
    assert text != DIVIDER
    with pytest.raises(ValueError):
        channel.Channel(channel.parse_netlist(text)).abcd(np.array([1e9]))


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(ValueError):
        channel.read_netlist(tmp_path / "absent.sp")


def test_suffixes():
    assert channel.number("150f", "x") == pytest.approx(150e-15)
    assert channel.number("1meg", "x") == pytest.approx(1e6)
    assert channel.number("2.5n", "x") == pytest.approx(2.5e-9)
    assert channel.number("3M", "x") == pytest.approx(3e-3)


def test_summary(lane_channel):
    figures = channel.summary(lane_channel)
    assert figures["insertion_loss_db"] == pytest.approx(14.0, abs=0.05)
    assert figures["worst_return_loss_db"] == pytest.approx(13.0, abs=0.3)
    assert figures["worst_return_loss_ghz"] == pytest.approx(25.0, abs=0.5)
    assert figures["dc_resistance_ohm"] == pytest.approx(1.5, abs=1e-3)
    assert figures["delay_ns"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("line", [".subckt", ".subckt lonely", ".subckt odd a share=1 b", ".ends", "R9 a b 1"])
def test_misplaced_lines_raise(line):
    with pytest.raises(ValueError):
        channel.parse_netlist(line + "\n" + DIVIDER)


@pytest.mark.parametrize("old, new", [("*share}", "*shares}"), ("z0=50", "z0=fifty"), ("C1 a 0", "C1 a")])
def test_garbled_channel_file_raises(tmp_path, old, new):
    text = channel.NETLIST.read_text()
    assert old in text
    path = tmp_path / "channel.sp"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        channel.Channel.read(path).abcd(np.array([1e9]))


# RETURN LOSS

def test_matched_line_reflects_nothing():
    f = np.linspace(0.1e9, 25e9, 250)
    abcd = channel.line_abcd(f, 50.0, 0.5e-9)
    s11, _ = channel.s_parameters(abcd)
    assert np.all(channel.magnitude_db(s11) < -200)
    assert np.allclose(channel.input_impedance(abcd), 50.0, atol=1e-9)
    assert np.all(np.abs(channel.reflection(channel.input_impedance(abcd))) < 1e-12)


def test_short_reflects_everything():
    f = np.linspace(0.1e9, 25e9, 250)
    short = channel.shunt_abcd(np.full(f.shape, 1e9, dtype=complex))
    s11, s21 = channel.s_parameters(short)
    assert np.allclose(channel.magnitude_db(s11), 0.0, atol=1e-6)
    assert np.allclose(s11, -1.0, atol=1e-6)
    assert np.all(np.abs(s21) < 1e-6)
    line = channel.line_abcd(f, 50.0, 0.5e-9)
    assert np.allclose(channel.magnitude_db(channel.reflection(channel.input_impedance(line, 0.0))), 0.0,
                       atol=1e-9)


def test_quarter_wave_turns_a_short_into_an_open():
    f = np.array([1e9])
    line = channel.line_abcd(f, 50.0, 0.25e-9)
    assert abs(channel.input_impedance(line, 0.0)[0]) > 1e9
    assert channel.reflection(channel.input_impedance(line, 0.0))[0] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("load_ohm, gamma", [(100.0, 1 / 3), (25.0, -1 / 3)])
def test_mismatched_load_at_the_end_of_a_matched_line(load_ohm, gamma):
    f = np.array([1e9, 5e9])
    delay = 0.5e-9
    zin = channel.input_impedance(channel.line_abcd(f, 50.0, delay), load_ohm)
    assert np.allclose(channel.reflection(zin), gamma * np.exp(-4j * np.pi * f * delay), atol=1e-12)
    assert np.allclose(channel.magnitude_db(channel.reflection(zin)), 20 * np.log10(1 / 3), atol=1e-9)


def test_characteristic_impedance_of_a_lossless_cell():
    omega = 2 * np.pi * 1e9
    assert channel.characteristic_impedance(1j * omega * 250e-9, 1j * omega * 100e-12) == pytest.approx(50.0)
    assert channel.characteristic_impedance(1j * omega * 400e-9, 1j * omega * 100e-12) == pytest.approx(63.2456,
                                                                                                      rel=1e-5)


def test_lane_channel_return_loss_and_impedance(lane_channel):
    f = np.array([0.1e9, 12.5e9, 25e9])
    s11, _ = lane_channel.s_parameters(f)
    abcd = lane_channel.abcd(f)
    assert np.allclose(channel.reflection(channel.input_impedance(abcd)).mean(0), s11, atol=1e-12)
    assert channel.magnitude_db(s11[2]) == pytest.approx(-13.0, abs=0.1)
    ladder = fit_module().fit()
    z0 = channel.characteristic_impedance(ladder.series_impedance(f), ladder.shunt_admittance(f))
    assert z0[0].real == pytest.approx(85.2, abs=0.5)
    assert z0[1].real == pytest.approx(39.0, abs=0.5)
