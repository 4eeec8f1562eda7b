import importlib.util
import json
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from lanedriver import blocks, lanedeck, mismatch

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "lane.py"

BIAS_PRINTOUT = ("iref_node = 4.000000e-01\nvbcs = 4.300000e-01\nvbref = 4.680000e-01\n"
                 "xbias.amptail = 1.240000e-01\nxbias.common = 2.460000e-01\nxbias.mirror = 2.780000e-01\n"
                 "xbias.replica = 3.960000e-01\nxbias.stage1 = 3.180000e-01\nxbias.target = 4.000000e-01\n"
                 "xbias.fold = 4.070000e-01\nxbias.foldsource = 2.000000e-01\nxbias.pfoldsource = 6.200000e-01\n"
                 "xbias.pcopysource = 6.200000e-01\nxbias.folddrain = 4.770000e-01\nxbias.copydrain = 4.770000e-01\n"
                 "xbias.refsource = 3.720000e-01\nxbias.refgate = 4.680000e-01\nxbias.copymirror = 4.490000e-01\n"
                 "xbias.copyamptail = 2.540000e-01\nxbias.copyampsource = 1.700000e-01\n")
CODES = {"offset": {"2": 5}, "tap": {"2": -7}, "cmptrim": {"parked": 3}}


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def seed_of(netlist):
    """Seed written into a stub seeded netlist's first line."""
    return int(Path(netlist).read_text().split()[-1])


def positional(arguments):
    words = [str(a) for a in arguments]
    return [w for k, w in enumerate(words) if not w.startswith("--") and (k == 0 or not words[k - 1].startswith("--"))]


# CALIBRATION STEP WITH THE SIMULATORS STUBBED

@pytest.fixture
def calibration(tmp_path, monkeypatch):
    """Runs the lane bench's calibrate() and records every seed that reaches a netlist, a measurement,
    the RTL calibration, the bias operating point or the pad pattern."""
    bench = load(BENCH, "lane_bench_calibration")
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    seen = {"netlist": [], "measured": [], "calibrated": [], "bias": [], "pattern": []}

    def refuse(command, *args, **kwargs):
        raise AssertionError(f"the calibration step started {command}")

    def write(files, seed, path):
        seen["netlist"].append(seed)
        Path(path).write_text(f"* cells of seed {seed}\n")
        return Path(path)

    def measure_seed(env, seed, folder, netlist=None, with_corner=False, trim_from=None):
        netlist = netlist or blocks.seeded_netlist(env, seed, folder)
        seen["measured"].append((seed, seed_of(netlist), with_corner))
        params = SimpleNamespace(pattern=None, save=lambda path: Path(path).write_text(json.dumps({"seed": seed})))
        return blocks.SeedRun(seed, params, netlist, Path(folder))

    def tb_run(arguments, log_path):
        mode, *params = positional(arguments)
        assert mode == "calibrate"
        seen["calibrated"].append([json.loads(Path(p).read_text())["seed"] for p in params])
        words = [str(a) for a in arguments]
        out = Path(words[words.index("--out") + 1])
        out.write_text(json.dumps([dict(state="RUN", **CODES) for _ in params]))

    def run_ngspice(folder, deck_name):
        text = (Path(folder) / deck_name).read_text()
        assert deck_name == "bias.sp"
        included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
        seen["bias"].append(seed_of(included[-1]))
        log = Path(folder) / "bias.log"
        log.write_text(BIAS_PRINTOUT)
        return log

    def pattern_section(env, netlist_path, folder, setup):
        seen["pattern"].append(seed_of(netlist_path))
        return "pattern section"

    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(mismatch, "write", write)
    monkeypatch.setattr(blocks, "measure_seed", measure_seed)
    monkeypatch.setattr(blocks, "tb_run", tb_run)
    monkeypatch.setattr(bench, "run_ngspice", run_ngspice)
    monkeypatch.setattr(bench, "pattern_section", pattern_section)

    setup = lanedeck.LaneSetup()
    params, cells = bench.calibrate(bench.environment(), setup)
    return SimpleNamespace(bench=bench, seen=seen, setup=setup, params=params, cells=cells)


def test_calibration_measures_the_lane_seed_alone(calibration):
    seed = calibration.bench.LANE_SEED
    seen = calibration.seen
    assert seen["netlist"] == [seed]
    assert seen["measured"] == [(seed, seed, True)]
    assert seen["calibrated"] == [[seed]]
    assert seen["bias"] == [seed]
    assert seen["pattern"] == [seed]
    assert seed_of(calibration.cells) == seed


def test_calibration_sets_the_codes_of_the_lane_ratio(calibration):
    setup = calibration.setup
    assert (setup.offset_code, setup.tap_code, setup.cmptrim_code) == (5, -7, 3)
    assert setup.levels == []
    assert setup.bias_start["xlane.vbcsclock"] == pytest.approx(0.43)
    assert setup.bias_start["xlane.xdata.vbcs"] == pytest.approx(0.43)
    assert setup.bias_start["xlane.xdata.xreplica.common"] == pytest.approx(0.246)
    assert setup.bias_start["xlane.vbref"] == pytest.approx(0.468)
    assert calibration.params.pattern == "pattern section"


def test_lane_seed_is_that_of_the_calibration_bench_and_a_blocks_seed():
    lane = load(BENCH, "lane_bench_seed")
    assert lane.LANE_SEED == load(ROOT / "benches" / "calibration.py", "calibration_bench").SEED
    assert lane.LANE_SEED in load(ROOT / "benches" / "blocks.py", "blocks_bench").SEEDS


@pytest.mark.parametrize("latency_ui", [10, 13, 16])
def test_default_words_compare_enough_bits(latency_ui):
    # The far end carries bit n at first_wclk_edge + (n + 13) UI at tt; the corners move it a few UI
    import numpy as np

    from lanedriver import link

    bench = load(BENCH, "lane_bench_words")
    setup = lanedeck.LaneSetup()
    sent = setup.bits()
    ui = lanedeck.UI
    time = np.arange(0, setup.stop, ui / 16)
    index = np.floor((time - setup.first_wclk_edge) / ui).astype(int) - latency_ui
    rx = np.where((index >= 0) & (index < sent.size), 0.2 * (2.0 * sent[np.clip(index, 0, sent.size - 1)] - 1), -0.2)
    start = setup.first_wclk_edge
    counted = link.link_check(time, rx, sent, ui, t_start=start + 4 * lanedeck.WORD_PERIOD)
    eye = link.link_check(time, rx, sent, ui, t_start=start + bench.EYE_START_WORDS * lanedeck.WORD_PERIOD)
    assert counted.errors == 0 and eye.errors == 0
    assert 254 + 12 <= counted.bits_checked <= 254 + 32
    assert eye.bits_checked >= 127 + 16
