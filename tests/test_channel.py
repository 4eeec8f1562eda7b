import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("channel_fit", ROOT / "channel" / "fit.py")
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)

# Launch of the pulse bench, 100 ps delay plus half of the 5 ps edge and the 40 ps UI
PULSE_CENTRE = 100e-12 + 2.5e-12 + 20e-12


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    rundir = tmp_path_factory.mktemp("channel_ac")
    figures = fit.run_bench("channel/ac_tb.sp", rundir)
    table = fit.read_table(rundir / "ac.txt", 3)
    return figures, table[:, 0], table[:, 1] + 1j * table[:, 2]


@pytest.fixture(scope="module")
def pulse_run(tmp_path_factory):
    rundir = tmp_path_factory.mktemp("channel_pulse")
    figures = fit.run_bench("channel/pulse_tb.sp", rundir)
    return figures, fit.read_table(rundir / "pulse.txt", 3)


def test_loss_at_nyquist(ac_run):
    figures, f, s21 = ac_run
    assert figures["il_12g5_db"] == pytest.approx(14.0, abs=0.3)
    assert np.interp(12.5e9, f, fit.loss_db(s21)) == pytest.approx(14.0, abs=0.3)

    # The netlist writer must reproduce the fitted ladder over the whole band
    model = fit.loss_db(fit.fit().s21(f))
    assert np.max(np.abs(fit.loss_db(s21) - model)) < 0.05


def test_dc_resistance_and_delay(ac_run, pulse_run):
    figures, f, s21 = ac_run
    assert figures["dc_r_ohm"] == pytest.approx(1.5, abs=0.3)
    assert figures["dc_rn_ohm"] == pytest.approx(1.5, abs=0.3)
    assert fit.delay_from_s21(f, s21) == pytest.approx(0.8e-9, abs=0.05e-9)

    pulse_figures, _ = pulse_run
    assert pulse_figures["peak_time"] - PULSE_CENTRE == pytest.approx(0.8e-9, abs=0.05e-9)


def test_pulse_matches_fft_of_s21(pulse_run):
    """Transient pulse against the FFT of the ABCD S21, RMS error and peak each within 1 % of the peak."""
    _, table = pulse_run
    time, output, source = table.T
    grid, reference = fit.pulse_reference(fit.fit(), time, source)
    inside = grid <= time[-1]
    simulated = np.interp(grid[inside], time, output)
    peak = reference.max()

    assert np.sqrt(np.mean((simulated - reference[inside]) ** 2)) < 0.01 * peak
    assert simulated.max() == pytest.approx(peak, rel=0.01)
    assert 0.1 < peak / 0.4 < 0.8


def test_delay_of_known_line():
    f = np.linspace(1e9, 20e9, 200)
    assert fit.delay_from_s21(f, 0.5 * np.exp(-2j * np.pi * f * 0.8e-9)) == pytest.approx(0.8e-9, rel=1e-6)
    assert fit.delay_from_s21(f, np.exp(-2j * np.pi * f * 0.3e-9)) == pytest.approx(0.3e-9, rel=1e-6)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time vout\n",
        " time vout v\n 0.0 0.1 0.2\n 1e-12 oops 0.2\n",
        " time vout v\n 0.0 0.1 0.2\n 1e-12 0.1\n",
        " time vout v\n 0.0 0.1 0.2\n 1e-12 nan 0.2\n",
        " time vout v\n 1e-12 0.1 0.2\n 0.0 0.1 0.2\n",
    ],
)
def test_reader_rejects_garbled_output(tmp_path, text):
    path = tmp_path / "pulse.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        fit.read_table(path, 3)


def test_reader_rejects_missing_output(tmp_path):
    with pytest.raises(ValueError):
        fit.read_table(tmp_path / "absent.txt", 3)


def test_failed_run_raises(tmp_path):
    deck = tmp_path / "broken_tb.sp"
    deck.write_text("broken channel bench\n.include channel/absent.sp\nR1 a 0 50\n.op\n.end\n")
    with pytest.raises(RuntimeError):
        fit.run_bench(deck, tmp_path / "run")
