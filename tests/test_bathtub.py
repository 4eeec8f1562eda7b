import json

import numpy as np
import pytest

from lanedriver import measure
from model import bathtub_plot, channel, pulse

PNG = b"\x89PNG\r\n\x1a\n"

LINE = """
.subckt side in out
T1 in 0 out 0 z0=50 td=0.5n rel=10
.ends side
.subckt channel inp inn outp outn
Xp inp outp side
Xn inn outn side
.ends channel
"""


def tent(peak_mv, centre_ui, half_width_ui=0.4):
    """Openings that fall linearly from peak_mv at centre_ui and cross zero half_width_ui either side."""
    phases = -0.5 + np.arange(128) / 64
    return phases, peak_mv * (1 - np.abs(phases - centre_ui) / half_width_ui)


def write_run(folder, corner, peak_mv=60.0, centre_ui=0.5):
    folder.mkdir(parents=True, exist_ok=True)
    bathtub_plot.bathtub_record(folder / bathtub_plot.RECORD, corner, *tent(peak_mv, centre_ui),
                                *tent(peak_mv + 3, centre_ui + 0.25))
    return folder


# MODEL CURVE

def test_model_openings_peak_at_the_model_eye():
    # 300 mV main and -100 mV post pulses over a matched line leave a 200 mV eye
    main, post = pulse.ideal_pad_steps(6.0, 2.0, pad_f=0.0)
    line = channel.Channel(channel.parse_netlist(LINE))
    far_end = pulse.far_end_eye(main, post, 50.0, 0.0, channel=line, pad_f=0.0)
    phases, openings = pulse.eye_openings(far_end)
    assert openings.max() == pytest.approx(200.0, abs=0.5)
    assert measure.eye_from_openings(phases, openings) == far_end.eye
    assert openings.min() < -100.0


# RECORD

def test_record_round_trip(tmp_path):
    path = tmp_path / "bathtub.json"
    phases, schematic = tent(53.0, 0.25)
    model_phases, model = tent(61.0, 0.3125)
    bathtub_plot.bathtub_record(path, "ss", phases, schematic, model_phases, model)
    corner, curves = bathtub_plot.read_record(path)
    assert corner == "ss"
    assert np.allclose(curves["schematic"][0], phases)
    assert np.allclose(curves["schematic"][1], schematic, atol=1e-4)
    assert np.allclose(curves["model"][1], model, atol=1e-4)
    assert curves["schematic"][1].max() == pytest.approx(53.0, abs=0.1)


@pytest.mark.parametrize("garble", ["corner", "length", "nan", "grid", "order"])
def test_record_refuses_garbled_curves(tmp_path, garble):
    phases, openings = tent(50.0, 0.5)
    corner = "tt"
    if garble == "corner":
        corner = "typical"
    elif garble == "length":
        openings = openings[:-1]
    elif garble == "nan":
        openings = np.where(np.arange(openings.size) == 40, np.nan, openings)
    elif garble == "grid":
        phases = phases ** 3
    else:
        phases = phases[::-1]
    with pytest.raises(ValueError):
        bathtub_plot.bathtub_record(tmp_path / "bathtub.json", corner, phases, openings, *tent(50.0, 0.5))
    assert not (tmp_path / "bathtub.json").exists()


@pytest.mark.parametrize("text", ["", "{", '{"corner": "tt"}', '{"corner": "xx", "model": {}, "schematic": {}}',
                                  '{"corner": "tt", "model": {"phase_ui": [0, 1], "opening_mv": [1, 2]}, '
                                  '"schematic": {"phase_ui": [0, 1], "opening_mv": [1, 2]}}'])
def test_garbled_record_raises(tmp_path, text):
    path = tmp_path / "bathtub.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        bathtub_plot.read_record(path)


def test_record_with_a_changed_corner_raises(tmp_path):
    folder = write_run(tmp_path / "tt", "tt")
    record = json.loads((folder / bathtub_plot.RECORD).read_text())
    record["corner"] = "sf"
    (folder / bathtub_plot.RECORD).write_text(json.dumps(record))
    with pytest.raises(ValueError, match="corner"):
        bathtub_plot.read_record(folder / bathtub_plot.RECORD)


# PLOT

@pytest.fixture(scope="module")
def lane():
    from tests.test_model_eye import ideal_step, lane_params
    return lane_params(ideal_step())


def write_lane_run(folder, lane, corner="tt", width_ui=0.8):
    folder.mkdir(parents=True, exist_ok=True)
    lane.save(folder / "params.json")
    bathtub_plot.bathtub_record(folder / bathtub_plot.RECORD, corner, *tent(60.0, 0.5, width_ui / 2),
                                *tent(62.0, 0.5))
    return folder


def test_model_curves_open_wider_for_prbs7_than_for_random_data(lane):
    ratio, curves = bathtub_plot.model_curves(lane)
    assert ratio == 2.0
    below = {name: np.sum(np.array(curve["log10_ber"]) < -12) for name, curve in curves.items()}
    assert 0 < below["random"] < below["prbs7"]
    assert min(curves["prbs7"]["log10_ber"]) < min(curves["random"]["log10_ber"])


def test_plot_of_a_lane_run(tmp_path, lane):
    run = write_lane_run(tmp_path / "tt", lane)
    output = tmp_path / "plots" / "bathtub.png"
    bathtub_plot.main(["--output", str(output), "--run", "a test run", str(run)])
    assert output.read_bytes()[:8] == PNG


def test_plot_refuses_a_missing_record(tmp_path, lane):
    run = write_lane_run(tmp_path / "tt", lane)
    (run / bathtub_plot.RECORD).unlink()
    with pytest.raises(ValueError, match="no bathtub record"):
        bathtub_plot.main(["--output", str(tmp_path / "bathtub.png"), str(run)])
    assert not (tmp_path / "bathtub.png").exists()


def test_plot_refuses_a_corner_mismatch(tmp_path, lane):
    run = write_lane_run(tmp_path / "ss", lane, corner="ss")
    with pytest.raises(ValueError, match="parameter file is at tt"):
        bathtub_plot.main(["--output", str(tmp_path / "bathtub.png"), str(run)])


def test_plot_refuses_a_missing_parameter_file(tmp_path, lane):
    run = write_lane_run(tmp_path / "tt", lane)
    (run / "params.json").unlink()
    with pytest.raises(ValueError, match="parameter file"):
        bathtub_plot.main(["--output", str(tmp_path / "bathtub.png"), str(run)])


def test_plot_refuses_a_closed_schematic_eye(tmp_path, lane):
    run = write_lane_run(tmp_path / "tt", lane)
    phases, openings = tent(60.0, 0.5)
    bathtub_plot.bathtub_record(run / bathtub_plot.RECORD, "tt", phases, openings - 100.0, *tent(62.0, 0.5))
    with pytest.raises(ValueError, match="closed"):
        bathtub_plot.main(["--output", str(tmp_path / "bathtub.png"), str(run)])
