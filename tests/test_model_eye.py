import json
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lanedriver import lanedeck, link, measure
from model import channel, params, plots, pulse

ROOT = Path(__file__).resolve().parents[1]
UI = pulse.UI

LINE = """
.subckt side in out
T1 in 0 out 0 z0=50 td=0.5n rel=10
.ends side
.subckt channel inp inn outp outn
Xp inp outp side
Xn inn outn side
.ends channel
"""

# Ideal switch split as the lane splits it (mA), main and post per ratio
SPLITS = {1.0: (8.0, 0.0), 2.0: (6.0, 2.0), 3.0: (16 / 3, 8 / 3)}


@pytest.fixture(scope="module")
def lane_channel():
    return channel.Channel.read()


@pytest.fixture(scope="module")
def matched_line():
    return channel.Channel(channel.parse_netlist(LINE))


def transfer_points(mv_at_31):
    return params.Transfer(codes=[-31, 0, 31], mv=[-mv_at_31, 0.0, mv_at_31])


def lane_params(step):
    keys = ["1", "1.5", "2", "3"]
    driver = params.Driver(
        vdd=0.7, r_pad_ohm=25.0, main_ma=[2 / 3] * 12, post_ma=[2 / 3] * 4,
        parked_mv={key: 0.0 for key in keys}, offset_parked={key: transfer_points(16.0) for key in keys},
        offset_running=transfer_points(16.0), tap=transfer_points(-14.0),
        common_mode_mv={key: 600.0 for key in ["parked", "1.5", "2", "3"]})
    comparator = params.Comparator(offset_mv={key: 0.0 for key in ["parked", "1.5", "2", "3"]},
                                   common_mode_mv={key: 600.0 for key in ["parked", "1.5", "2", "3"]},
                                   trim=transfer_points(39.0))
    return params.LaneParams(corner="tt", seed=0, wirescale=1.0, source="schematic", driver=driver,
                             comparator=comparator, step=step, timing=params.Timing(0.5, 2.0, 20.0))


def ideal_step(ratio=2.0, record=400e-12):
    main, post = pulse.ideal_pad_steps(*SPLITS[ratio])
    count = int(round(record / pulse.GRID))
    time_ps = np.arange(count) * pulse.GRID * 1e12
    return params.Step(ratio=ratio, time_ps=list(time_ps), main_mv=list(main[:count]),
                       post_mv=list(post[:count]), driver_r_ohm=50.0, driver_c_ff=0.0)


# SUPERPOSITION

def test_trapezoid_pulses_give_the_known_eye(matched_line):
    # 300 mV main and -100 mV post pulses with 10 ps edges: ones never below 100 mV, zeros never
    # above -100 mV, and every edge crosses zero half an edge after the UI boundary
    main, post = pulse.ideal_pad_steps(6.0, 2.0, pad_f=0.0)
    assert main[-1] == pytest.approx(300.0) and post[-1] == pytest.approx(-100.0)
    result = pulse.far_end_eye(main, post, 50.0, 0.0, channel=matched_line, pad_f=0.0)
    assert result.eye.height == pytest.approx(200.0, abs=0.5)

    # Rising edges cross half an edge late, falling ones from a repeated bit a third of an edge late
    assert result.eye.width == pytest.approx(1 - 10 / 6 / 40, abs=0.005)


@pytest.mark.parametrize("sign, transition, repeat", [(1, 200.0, 100.0), (-1, 100.0, 200.0)])
def test_post_pulse_lowers_repeated_bits(matched_line, sign, transition, repeat):
    main, post = pulse.ideal_pad_steps(6.0, 2.0, pad_f=0.0)
    result = pulse.far_end_eye(main, sign * post, 50.0, 0.0, channel=matched_line, pad_f=0.0)
    centres = result.t_start + (np.arange(result.bits.size) + result.eye.phase) * result.ui
    values = np.interp(centres, result.time, result.mv)
    previous = np.roll(result.bits, 1)
    assert np.allclose(values[(result.bits == 1) & (previous == 0)], transition, atol=0.5)
    assert np.allclose(values[(result.bits == 1) & (previous == 1)], repeat, atol=0.5)
    assert np.allclose(values[(result.bits == 0) & (previous == 1)], -transition, atol=0.5)


def test_matched_line_delays_the_pad_step(matched_line):
    main, _ = pulse.ideal_pad_steps(4.0, 0.0, pad_f=0.0)
    f = np.fft.rfftfreq(main.size, pulse.GRID)
    far = pulse.filtered_step(main, pulse.pad_to_far_end(f, matched_line, 50.0, 0.0, pad_f=0.0))
    shift = int(round(0.5e-9 / pulse.GRID))
    assert np.max(np.abs(far[shift:] - main[:-shift])) < 1e-6 * main[-1]
    assert far[-1] == pytest.approx(200.0)


def test_pulse_is_the_step_difference():
    step = np.minimum(np.arange(400) / 40.0, 1.0)
    assert np.allclose(pulse.pulse_from_step(step, 160)[200:], 0.0)
    assert pulse.pulse_from_step(step, 160)[100] == pytest.approx(1.0)


# IDEAL SWITCH AGAINST NGSPICE

def current_pwl(bits, amplitude, delay, edge=10e-12):
    points = [(0.0, amplitude * (1 if bits[0] else -1))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = delay + index * UI
            points += [(start, points[-1][1]), (start + edge, amplitude * (1 if bits[index] else -1))]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def ideal_deck(bits, main_ma, post_ma, delay):
    main, post = main_ma * 1e-3, post_ma * 1e-3
    lines = ["ideal current switch through the pads and channel", f".include {ROOT}/{lanedeck.CHANNEL}",
             "Vdd vdd 0 0.7", "Vrx vddrx 0 0.7",
             "Rlp vdd txp 50", "Rln vdd txn 50", "Cpadtxp txp 0 150f", "Cpadtxn txn 0 150f",
             f"Imain txp txn pwl({current_pwl(bits, -main / 2, delay)})",
             f"Ipost txp txn pwl({current_pwl(bits, post / 2, delay + UI)})",
             f"Idcp txp 0 {(main + post) / 2}", f"Idcn txn 0 {(main + post) / 2}",
             "Xchannel txp txn rxp rxn channel",
             "Cpadrxp rxp 0 150f", "Cpadrxn rxn 0 150f", "Rrxp vddrx rxp 50", "Rrxn vddrx rxn 50"]
    lines += [f".tran 0.5p {delay + (len(bits) + 2) * UI:.4e}", ".control", "run",
              "wrdata far.txt v(rxp)-v(rxn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def ngspice_eyes(tmp_path_factory):
    """Five PRBS7 periods through ngspice, the eye taken over the last two.

    The level held before the stream is a run that PRBS7 never holds, and the 0.1 GHz skin branch
    (1.6 ns) keeps it at the far end for several nanoseconds, so the first three periods are dropped
    to compare with the model's repeating stream.
    """
    assert shutil.which("ngspice"), "ngspice is required for the ideal-switch check"
    bits = measure.prbs7(5 * pulse.PRBS_PERIOD)
    delay = 0.2e-9
    eyes = {}
    for ratio in (1.0, 2.0):
        folder = tmp_path_factory.mktemp(f"ideal_{ratio:g}")
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "ideal.sp").write_text(ideal_deck(bits, *SPLITS[ratio], delay))
        run = subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=120)
        assert run.returncode == 0 and "error" not in run.stdout.lower(), run.stdout[-2000:]
        t, values = measure.read_wrdata(folder / "far.txt", columns=2)
        eyes[ratio] = link.link_check(t, 1e3 * values[:, 0], bits, UI,
                                      t_start=delay + 3 * pulse.PRBS_PERIOD * UI + 1e-9)
    return eyes


def test_ideal_switch_matches_ngspice_at_ratio_2(lane_channel, ngspice_eyes):
    spice = ngspice_eyes[2.0]
    assert spice.errors == 0 and not spice.inverted and spice.bits_checked >= 2 * pulse.PRBS_PERIOD - 40
    main, post = pulse.ideal_pad_steps(*SPLITS[2.0])
    model = pulse.far_end_eye(main, post, 50.0, 0.0, channel=lane_channel).eye
    assert 60.0 < spice.eye_height < 75.0
    assert model.height == pytest.approx(spice.eye_height, rel=0.005)
    assert model.width == pytest.approx(spice.eye_width, abs=0.01)


def test_ideal_switch_closes_the_eye_at_ratio_1(lane_channel, ngspice_eyes):
    spice = ngspice_eyes[1.0]
    main, post = pulse.ideal_pad_steps(*SPLITS[1.0])
    model = pulse.far_end_eye(main, post, 50.0, 0.0, channel=lane_channel).eye
    assert spice.eye_height < 0 and model.height < 0
    assert model.height == pytest.approx(spice.eye_height, abs=0.2)


# LANE ENTRY

def test_lane_eye_from_a_step_section(lane_channel):
    height, width, result = pulse.lane_eye(lane_params(ideal_step()), 2.0, channel=lane_channel)
    main, post = pulse.ideal_pad_steps(*SPLITS[2.0])
    direct = pulse.far_end_eye(main, post, 50.0, 0.0, channel=lane_channel).eye
    assert height == pytest.approx(direct.height, rel=0.01)
    assert width == pytest.approx(direct.width, abs=0.01)
    assert result.time.size == result.mv.size == 3 * 4 * pulse.PRBS_PERIOD * 160


@pytest.mark.parametrize("ratio", [1.0, 3.0])
def test_lane_eye_scales_to_other_ratios(lane_channel, ratio):
    height, _, _ = pulse.lane_eye(lane_params(ideal_step(2.0)), ratio, channel=lane_channel)
    main, post = pulse.ideal_pad_steps(*SPLITS[ratio])
    direct = pulse.far_end_eye(main, post, 50.0, 0.0, channel=lane_channel).eye
    assert height == pytest.approx(direct.height, abs=0.5)


def test_half_speed_opens_the_eye(lane_channel):
    full, _, _ = pulse.lane_eye(lane_params(ideal_step()), 2.0, bits=127, channel=lane_channel)
    half, width, result = pulse.lane_eye(lane_params(ideal_step()), 2.0, bits=127, half=True,
                                         channel=lane_channel)
    assert result.ui == pytest.approx(80e-12)
    assert half > 1.5 * full and width > 0.85


# GARBLED INPUT

def test_missing_step_raises(lane_channel):
    with pytest.raises(ValueError):
        pulse.lane_eye(lane_params(None), 2.0, channel=lane_channel)


def test_parameter_file_without_step_raises(tmp_path, lane_channel):
    path = tmp_path / "params.json"
    lane_params(ideal_step()).save(path)
    data = json.loads(path.read_text())
    del data["step"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        pulse.lane_eye(params.load(path), 2.0, channel=lane_channel)


@pytest.mark.parametrize("change", [
    lambda step: replace(step, post_mv=[-value for value in step.post_mv]),
    lambda step: replace(step, main_mv=[-value for value in step.main_mv]),
    lambda step: replace(step, ratio=3.0),
    lambda step: replace(step, time_ps=step.time_ps[::-1]),
    lambda step: replace(step, time_ps=[t + 5.0 for t in step.time_ps]),
    lambda step: replace(step, main_mv=step.main_mv[:-1]),
    lambda step: replace(step, main_mv=step.main_mv[:-1] + [float("nan")]),
    lambda step: replace(step, main_mv=list(np.array(step.main_mv) * np.linspace(1, 2, len(step.main_mv))),
                         post_mv=list(np.array(step.post_mv) * np.linspace(1, 2, len(step.post_mv)))),
])
def test_garbled_step_raises(lane_channel, change):
    with pytest.raises(ValueError):
        pulse.lane_eye(lane_params(change(ideal_step())), 2.0, channel=lane_channel)


def test_bits_must_be_whole_periods(lane_channel):
    with pytest.raises(ValueError):
        pulse.lane_eye(lane_params(ideal_step()), 2.0, bits=300, channel=lane_channel)
    with pytest.raises(ValueError):
        pulse.lane_eye(lane_params(ideal_step()), 2.5, channel=lane_channel)


# PLOTS

def test_eye_figures(tmp_path, lane_channel):
    _, _, result = pulse.lane_eye(lane_params(ideal_step()), 2.0, bits=127, channel=lane_channel)
    plots.eye_png(tmp_path / "model.png", result)
    plots.comparison_png(tmp_path / "both.png", result, tmp_path / "model.png")
    for name in ("model.png", "both.png"):
        data = (tmp_path / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 60_000
    with pytest.raises(ValueError):
        plots.comparison_png(tmp_path / "none.png", result, tmp_path / "absent.png")
