import pytest

from lanedriver import plots

STEP = {"kind": "offset", "decision": 1, "cmptrim": 3, "offset": -31, "tap": 0}


def test_training_plot_is_written(tmp_path):
    steps = [STEP, dict(STEP, offset=31, decision=0), dict(STEP, kind="tap", tap=-31)]
    plots.training_png(tmp_path / "training.png", steps, "trace")
    assert (tmp_path / "training.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_training_plot_refuses_an_empty_trace(tmp_path):
    with pytest.raises(ValueError):
        plots.training_png(tmp_path / "training.png", [], "trace")


def test_training_plot_refuses_a_step_without_its_codes(tmp_path):
    with pytest.raises(ValueError, match="lacks tap"):
        plots.training_png(tmp_path / "training.png", [{k: v for k, v in STEP.items() if k != "tap"}], "trace")
