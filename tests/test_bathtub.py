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


def test_curves_are_centred_on_their_best_phase():
    phases, openings = bathtub_plot.centred(*tent(50.0, 0.25))
    assert phases[np.argmax(openings)] == 0.0
    assert np.interp(0.4, phases, openings) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(-0.4, phases, openings) == pytest.approx(0.0, abs=1e-9)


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

def test_plot_of_three_corners(tmp_path):
    runs = [write_run(tmp_path / corner, corner, peak, centre)
            for corner, peak, centre in (("tt", 65.0, 0.3), ("ss", 53.0, 0.2), ("ff", 64.0, 0.4))]
    output = tmp_path / "plots" / "bathtub.png"
    bathtub_plot.main(["--output", str(output)] + [str(run) for run in runs])
    assert output.read_bytes()[:8] == PNG


def test_plot_refuses_a_missing_run(tmp_path):
    runs = [write_run(tmp_path / "tt", "tt"), tmp_path / "ss"]
    with pytest.raises(ValueError, match="no bathtub record"):
        bathtub_plot.main(["--output", str(tmp_path / "bathtub.png")] + [str(run) for run in runs])
    assert not (tmp_path / "bathtub.png").exists()


def test_plot_refuses_a_repeated_corner(tmp_path):
    runs = [write_run(tmp_path / "a", "tt"), write_run(tmp_path / "b", "tt")]
    with pytest.raises(ValueError, match="repeat"):
        bathtub_plot.main(["--output", str(tmp_path / "bathtub.png")] + [str(run) for run in runs])
