import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("lane_bench", Path(__file__).parent.parent / "benches" / "lane.py")
lane_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane_bench)


def test_cpu_per_bit_of_a_known_run():
    # 17 ns at 40 ps a bit is 425 bit periods
    assert lane_bench.cpu_per_bit(425.0, 17e-9, 40e-12) == pytest.approx(1.0)
    assert lane_bench.cpu_per_bit(700.0, 16.987e-9, 40e-12) == pytest.approx(1.6483, abs=1e-4)


def test_cpu_per_bit_scales_with_the_bit_period():
    assert lane_bench.cpu_per_bit(100.0, 8e-9, 80e-12) == pytest.approx(2 * lane_bench.cpu_per_bit(100.0, 8e-9, 40e-12))


@pytest.mark.parametrize("cpu", [None, 0.0, -3.0, float("nan")])
def test_cpu_per_bit_without_a_cpu_time_fails(cpu):
    with pytest.raises(ValueError, match="no CPU time"):
        lane_bench.cpu_per_bit(cpu, 17e-9, 40e-12)


@pytest.mark.parametrize("stop, ui", [(0.0, 40e-12), (17e-9, 0.0), (None, 40e-12)])
def test_cpu_per_bit_without_a_run_length_fails(stop, ui):
    with pytest.raises(ValueError, match="must be positive"):
        lane_bench.cpu_per_bit(425.0, stop, ui)


def test_run_ngspice_records_the_cpu_time_of_its_run(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nawk 'BEGIN { for (k = 0; k < 3000000; k++) x += k }'\necho done\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{Path('/usr/bin')}:{Path('/bin')}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "deck.sp").write_text("* deck\n")
    lane_bench.run_ngspice(tmp_path, "deck.sp")
    assert lane_bench.CPU_SECONDS[tmp_path / "deck.sp"] > 0
