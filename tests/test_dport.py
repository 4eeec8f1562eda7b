import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lanedriver import dport
from lanedriver.lanedeck import WORD_PERIOD

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "dport"
VDD = 0.7
FIRST = 1.0e-9
RAMP = 10e-12
CLOCK_TO_Q = 45e-12


# SYNTHETIC WAVEFORMS

def levels(time, start, changes):
    """Rail-to-rail waveform whose vdd/2 crossings are the (instant, new level) pairs of changes."""
    wave = np.full(time.shape, VDD * start)
    for instant, level in sorted(changes):
        ramp = np.clip((time - instant) / RAMP + 0.5, 0.0, 1.0)
        target = VDD * level
        wave = np.where(time >= instant - RAMP / 2, wave + (target - wave) * ramp, wave)
    return wave


def port(sequence=None, shift=0.0, moved=(), wclk_inverted=False, late_capture=False):
    sequence = sequence or dport.words()
    edges = dport.planned_edges(FIRST, len(sequence))
    time = np.arange(0.0, edges[-1] + WORD_PERIOD, 0.5e-12)
    clock = []
    for k in range(-1, len(sequence) + 1):
        edge = FIRST + k * WORD_PERIOD
        clock += [(edge, 1), (edge + WORD_PERIOD / 2, 0)]
    wclk = levels(time, 0, clock)
    if wclk_inverted:
        wclk = VDD - wclk

    delays = {(k, rising): 0.0 for k in range(dport.BITS) for rising in (True, False)}
    changes = dport.transitions(sequence, edges, delays)
    extra = dict(moved)
    d = np.column_stack([
        levels(time, 1 - dport.bit(sequence[0], k),
               [(c.source + shift + extra.get((k, n), 0.0), int(c.rising))
                for n, c in enumerate(x for x in changes if x.bit == k)])
        for k in range(dport.BITS)])

    lag = 1 if late_capture else 0
    qn = np.column_stack([
        levels(time, 1, [(edges[i] + CLOCK_TO_Q, 1 - dport.bit(sequence[max(i - lag, 0)], k))
                         for i in range(len(sequence))])
        for k in range(dport.BITS)])
    return time, wclk, d, qn, sequence, edges, changes


# CAPTURE CHECK

def test_clean_port_captures_every_word_at_the_window_ends():
    time, wclk, d, qn, sequence, edges, _ = port()
    capture = dport.check_capture(time, wclk, d, qn, sequence, edges, VDD)
    assert capture.words == 16
    assert capture.errors == 0
    assert capture.hold_ps == pytest.approx(39.0, abs=0.2)
    assert capture.setup_ps == pytest.approx(59.0, abs=0.2)


def test_one_wrong_bit_counts_exactly_one_error():
    time, wclk, d, qn, sequence, edges, _ = port()
    sample = np.searchsorted(time, edges[7] + WORD_PERIOD / 2)
    window = slice(sample - 200, sample + 200)
    qn[window, 5] = VDD - qn[window, 5]
    capture = dport.check_capture(time, wclk, d, qn, sequence, edges, VDD)
    assert capture.errors == 1
    assert capture.misses == [(5, 7)]


def test_half_way_qn_is_an_error():
    time, wclk, d, qn, sequence, edges, _ = port()
    sample = np.searchsorted(time, edges[3] + WORD_PERIOD / 2)
    qn[sample - 200:sample + 200, 9] = VDD / 2
    assert dport.check_capture(time, wclk, d, qn, sequence, edges, VDD).misses == [(9, 3)]


def test_word_captured_an_edge_late_is_caught():
    time, wclk, d, qn, sequence, edges, _ = port(late_capture=True)
    capture = dport.check_capture(time, wclk, d, qn, sequence, edges, VDD)
    expected = sum(dport.bit(sequence[i], k) != dport.bit(sequence[i - 1], k)
                   for k in range(dport.BITS) for i in range(1, len(sequence)))
    assert expected > 4 * dport.BITS
    assert capture.errors == expected


def test_inverted_wclk_is_caught():
    time, wclk, d, qn, sequence, edges, _ = port(wclk_inverted=True)
    with pytest.raises(ValueError, match="rising wclk edges near"):
        dport.check_capture(time, wclk, d, qn, sequence, edges, VDD)


@pytest.mark.parametrize("shift, hold, setup", [(0.5e-12, 39.5, 58.5), (-0.5e-12, 38.5, 59.5)])
def test_offsets_have_the_right_sign(shift, hold, setup):
    time, wclk, d, qn, sequence, edges, _ = port(shift=shift)
    capture = dport.check_capture(time, wclk, d, qn, sequence, edges, VDD)
    assert capture.hold_ps == pytest.approx(hold, abs=0.2)
    assert capture.setup_ps == pytest.approx(setup, abs=0.2)
    assert capture.words == 16


@pytest.mark.parametrize("first, second", [(2, 13), (13, 2)])
def test_least_offsets_are_found_in_either_bit(first, second):
    # Change 1 of a bit is the hold end of word 0, change 2 the setup end of word 1. Changes 3 and 4 ps
    # inside their ends are no longer at them, so words 0 and 1 are not counted.
    moved = {(first, 1): -3e-12, (second, 1): -1e-12, (first, 2): 1e-12, (second, 2): 4e-12}
    time, wclk, d, qn, sequence, edges, _ = port(moved=moved)
    capture = dport.check_capture(time, wclk, d, qn, sequence, edges, VDD)
    assert capture.hold_ps == pytest.approx(36.0, abs=0.2)
    assert capture.setup_ps == pytest.approx(55.0, abs=0.2)
    assert capture.words == 14


@pytest.mark.parametrize("shift, name", [(1.5e-12, "after"), (-1.5e-12, "before")])
def test_capture_outside_the_window_fails(shift, name):
    # A later change leaves d valid past the hold end, an earlier one before the setup end
    time, wclk, d, qn, sequence, edges, _ = port(shift=shift)
    with pytest.raises(ValueError, match=f"ps {name} a wclk edge, outside"):
        dport.check_capture(time, wclk, d, qn, sequence, edges, VDD)


def nth(bit, edge, offset):
    """Place of a planned change among its bit's changes."""
    time, wclk, d, qn, sequence, edges, changes = port()
    own = [(c.edge, c.offset) for c in changes if c.bit == bit]
    return own.index((edge, offset))


@pytest.mark.parametrize("bit", [0, 15])
@pytest.mark.parametrize("end, move", [(dport.HOLD, 1.2e-12), (-dport.SETUP, -1.2e-12)])
def test_one_loose_change_fails(bit, end, move):
    time, wclk, d, qn, sequence, edges, _ = port(moved={(bit, nth(bit, 5, end)): move})
    with pytest.raises(ValueError, match="outside"):
        dport.check_capture(time, wclk, d, qn, sequence, edges, VDD)


def test_d_without_changes_fails():
    time, wclk, d, qn, sequence, edges, _ = port()
    d[:, 4] = 0.0
    with pytest.raises(ValueError, match="d4"):
        dport.check_capture(time, wclk, d, qn, sequence, edges, VDD)


@pytest.mark.parametrize("end, words", [(15, 15), (10, 10), (10.6, 11)])
def test_words_are_counted_from_the_record(end, words):
    time, wclk, d, qn, sequence, edges, _ = port()
    keep = time < edges[0] + end * WORD_PERIOD
    capture = dport.check_capture(time[keep], wclk[keep], d[keep], qn[keep], sequence, edges, VDD)
    assert capture.words == words


def test_record_before_the_first_sample_fails():
    time, wclk, d, qn, sequence, edges, _ = port()
    keep = time < edges[0] + 0.1e-9
    with pytest.raises(ValueError, match="before the first word"):
        dport.check_capture(time[keep], wclk[keep], d[keep], qn[keep], sequence, edges, VDD)


def test_missing_column_fails():
    time, wclk, d, qn, sequence, edges, _ = port()
    with pytest.raises(ValueError, match="columns"):
        dport.check_capture(time, wclk, d[:, :15], qn, sequence, edges, VDD)


# D PLACEMENT

def test_placement_gives_each_miss_with_its_sign():
    assert (nth(0, 0, dport.HOLD), nth(6, 1, -dport.SETUP)) == (1, 2)
    time, wclk, d, qn, sequence, edges, changes = port(moved={(0, 1): 3e-12, (6, 2): -2.5e-12})
    misses = dport.placement(time, d, changes, edges, VDD)
    order = {(c.bit, n): index for index, c in enumerate(changes)
             for n in [sum(1 for x in changes[:index] if x.bit == c.bit)]}
    # Change 1 is a hold end, aimed 1 ps early, change 2 a setup end, aimed 1 ps late
    assert misses[order[(0, 1)]] == pytest.approx(2e-12, abs=0.1e-12)
    assert misses[order[(6, 2)]] == pytest.approx(-1.5e-12, abs=0.1e-12)
    depths = dport.inward(changes, misses)
    assert depths[order[(0, 1)]] == pytest.approx(-2e-12, abs=0.1e-12)
    assert depths[order[(6, 2)]] == pytest.approx(-1.5e-12, abs=0.1e-12)
    others = np.delete(depths, [order[(0, 1)], order[(6, 2)]])
    ends = others[np.isfinite(others)]
    assert ends.size == 2 * 16 * 16 - 2
    assert np.max(np.abs(ends - dport.AIM)) < 0.1e-12


def test_placement_fails_on_a_missing_change():
    time, wclk, d, qn, sequence, edges, changes = port()
    d[:, 3] = VDD
    with pytest.raises(ValueError, match="d3"):
        dport.placement(time, d, changes, edges, VDD)


# PLAN

def test_transitions_of_two_words():
    edges = [1e-9, 1e-9 + WORD_PERIOD]
    delays = {(k, rising): 10e-12 if rising else 14e-12 for k in range(dport.BITS) for rising in (True, False)}
    changes = [c for c in dport.transitions([0x0001, 0x0001], edges, delays) if c.bit == 0]
    assert [(c.rising, c.edge, c.offset) for c in changes] == [
        (True, 0, -dport.SETUP), (False, 0, dport.HOLD), (True, 1, -dport.SETUP), (False, 1, dport.HOLD)]
    assert changes[0].source == pytest.approx(1e-9 - 60e-12 + 1e-12 - 10e-12)
    assert changes[1].source == pytest.approx(1e-9 + 40e-12 - 1e-12 - 14e-12)


def test_words_cover_both_directions_at_both_ends():
    sequence = dport.words()
    assert len(sequence) >= 16
    for counts in dport.coverage(sequence):
        assert min(counts.values()) >= 2
    for k in range(dport.BITS):
        bits = [dport.bit(w, k) for w in sequence]
        assert 0 < sum(bits) < len(bits)


def test_coverage_sees_a_bit_that_never_rises_at_setup():
    counts = dport.coverage([0x0000, 0x0001, 0x0000])
    assert counts[0] == {"setup_rise": 1, "setup_fall": 2, "hold_rise": 2, "hold_fall": 1}
    assert counts[1] == {"setup_rise": 0, "setup_fall": 3, "hold_rise": 3, "hold_fall": 0}


def test_every_bit_changes_at_both_ends_of_every_word():
    edges = dport.planned_edges(1e-9, 4)
    delays = {(k, rising): 0.0 for k in range(dport.BITS) for rising in (True, False)}
    changes = dport.transitions([0x00FF, 0x00FF, 0xFF00, 0x0F0F], edges, delays)
    for k in range(dport.BITS):
        ends = [(c.edge, c.offset) for c in changes if c.bit == k and c.offset != dport.MIDDLE]
        assert ends == [(edge, end) for edge in range(4) for end in (-dport.SETUP, dport.HOLD)]
    # Between words 1 and 2 only the bits that differ change in the middle as well
    middle = sorted(c.bit for c in changes if c.offset == dport.MIDDLE and c.edge == 1)
    assert middle == list(range(16))
    assert sorted(c.bit for c in changes if c.offset == dport.MIDDLE and c.edge == 0) == []


# DECK AND KIT CELL

def test_deck_wires_the_port_as_the_lane():
    edges = dport.planned_edges(1e-9, 2)
    delays = {(k, rising): 0.0 for k in range(dport.BITS) for rising in (True, False)}
    text = dport.deck("h.spice", "n.spice", Path("kit.spice"), dport.transitions([0x1234, 0x1234], edges, delays),
                      [0] * dport.BITS, 3e-9, "out.txt")
    lines = text.splitlines()
    assert lines[0].startswith("lanedriverslice")
    assert "Xwclk vdd 0 ck168n ck168p wclk cml2cmos" in lines
    assert sum(line.startswith("Xlaunch") and line.endswith("DFFHQNx1_ASAP7_75t_R") for line in lines) == 16
    assert sum(line.startswith("Xdriver") and line.endswith(dport.DATA_DRIVER) for line in lines) == 16
    assert "Cport wclk 0 {20f*cscale}" in lines
    assert sum("{0.15f*wirescale}" in line for line in lines) == 2 * 16 + 2
    assert any(line.startswith(".tran") and line.endswith("uic") for line in lines)


def test_driver_source_is_the_complement_of_d():
    edges = [1e-9]
    delays = {(k, rising): 0.0 for k in range(dport.BITS) for rising in (True, False)}
    text = dport.deck("h", "n", None, dport.transitions([0x0001], edges, delays), [0] * dport.BITS, 2e-9, "o")
    source = next(line for line in text.splitlines() if line.startswith("Vsource0 "))
    assert source.split("pwl(")[1].split()[:2] == ["0", "{vdd*1}"]
    assert source.rstrip(")").split()[-1] == "{vdd*1}"


def test_kit_cell_is_converted_for_the_osdi_models():
    text = dport.kit_cell("INVx1_ASAP7_75t_R", CASES / "kit.sp")
    assert ".subckt PM_INVx1_ASAP7_75t_R%A vss 3 9" in text
    assert "NM0 Y N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3" in text
    assert "W=" not in text and "$" not in text
    assert "BUFx2" not in text
    assert text.index("PM_INVx1_ASAP7_75t_R%A vss") < text.index(".subckt INVx1_ASAP7_75t_R ")


def test_kit_cell_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="nokit_cell"):
        dport.kit_cell("nokit_cell", CASES / "kit.sp")
    with pytest.raises(FileNotFoundError):
        dport.kit_cell("INVx1_ASAP7_75t_R", tmp_path / "nokit.sp")


# WAVEFORM FILE AND BENCH

def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "dport.txt"
    row = " ".join(f"1e-12 {0.1 * k:.3f}" for k in range(1 + 2 * dport.BITS))
    path.write_text(row + "\n" + row.replace("0.300", "nan?") + "\n")
    with pytest.raises(ValueError):
        dport.read_waveform(path)
    path.write_text(row + "\n" + " ".join(row.split()[:-2]) + "\n")
    with pytest.raises(ValueError, match="columns"):
        dport.read_waveform(path)


def test_bench_fails_with_a_one_line_reason(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(CASES / "kit.sp"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/d_port.py")], env=env, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and result.stderr.startswith("d_port: ")
