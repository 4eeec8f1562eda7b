import importlib.util
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lanedriver import blocks, pairdeck, pairlink

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pair.py"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ENTRIES = [{"lane": 0, "state": "RUN", "offset": {"2": 3}, "tap": {"2": 2}, "cmptrim": {"parked": -8}},
           {"lane": 1, "state": "RUN", "offset": {"2": -2}, "tap": {"2": -1}, "cmptrim": {"parked": -4}}]


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench with the simulators stubbed, recording what each lane's seed reaches."""
    module = load("pair_bench")
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_CSCALE": "1.15"}.items():
        monkeypatch.setenv(name, str(value))
    seen = {"netlist": [], "measured": [], "calibrated": None, "written": None}

    def seeded_netlist(env, seed, folder):
        seen["netlist"].append(seed)
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder) / f"cells_seed{seed}.spice"

    def measure_seed(env, seed, folder, netlist=None, with_corner=False, trim_from=None):
        seen["measured"].append((seed, netlist.name, with_corner, trim_from.seed if trim_from else None))
        params = SimpleNamespace(save=lambda path: Path(path).write_text(json.dumps({"seed": seed})))
        return blocks.SeedRun(seed, params, netlist, Path(folder))

    def tb_run(arguments, log_path):
        seen["command"] = arguments[0]
        seen["calibrated"] = [json.loads(Path(a).read_text())["seed"] for a in arguments if str(a).endswith(".json")
                              and "params" in str(a)]
        Path(arguments[arguments.index("--out") + 1]).write_text(json.dumps(seen.get("entries", ENTRIES)))

    def write(sources, seed, target, top="tx_lane", reseed=None):
        seen["written"] = (seed, top, reseed, [Path(s).name for s in sources])
        return Path(target)

    monkeypatch.setattr(module.blocks, "seeded_netlist", seeded_netlist)
    monkeypatch.setattr(module.blocks, "measure_seed", measure_seed)
    monkeypatch.setattr(module.blocks, "tb_run", tb_run)
    monkeypatch.setattr(module.mismatch, "write", write)
    return module, seen


def test_each_lane_is_measured_and_calibrated_on_its_own_seed(bench):
    module, seen = bench
    setup = pairdeck.PairSetup()
    module.calibrate(module.environment(), setup)
    assert module.SEEDS == (1, 2)
    assert seen["netlist"] == [1, 2]
    # Seed 2 takes the corner's comparator trim transfer from seed 1, as in the blocks bench
    assert seen["measured"] == [(1, "cells_seed1.spice", False, None), (2, "cells_seed2.spice", False, 1)]
    assert seen["command"] == "calibrate-pair" and seen["calibrated"] == [1, 2]
    assert setup.codes[0].offset == 3 and setup.codes[0].tap == 2 and setup.codes[0].cmptrim == -8
    assert setup.codes[1].offset == -2 and setup.codes[1].tap == -1 and setup.codes[1].cmptrim == -4


def test_a_lane_that_fails_calibration_stops_the_bench(bench):
    module, seen = bench
    seen["entries"] = [ENTRIES[0], {"lane": 1, "state": "FAIL", "fail_code": 3, "fail_ratio": 2}]
    with pytest.raises(SystemExit, match="lane 1"):
        module.calibrate(module.environment(), pairdeck.PairSetup())


def test_codes_out_of_lane_order_stop_the_bench(bench):
    module, seen = bench
    seen["entries"] = [ENTRIES[1], ENTRIES[0]]
    with pytest.raises(SystemExit, match="lane 0 and then lane 1"):
        module.calibrate(module.environment(), pairdeck.PairSetup())


def test_the_pair_netlist_reseeds_lane_1(bench, tmp_path):
    module, seen = bench
    module.pair_netlist(module.environment(), tmp_path)
    seed, top, reseed, sources = seen["written"]
    assert (seed, top, reseed) == (1, "tx_pair", {"Xdata1": (2, ["tx_clock"])})
    assert sources[0] == "cells.spice" and sources[-1] == "tx_pair.sp"
    assert "tx_lane.sp" not in sources and {"tx_clock.sp", "tx_data.sp"} <= set(sources)


def test_the_coupling_follows_the_corner(bench, monkeypatch):
    module, _ = bench
    assert module.environment()["cscale"] == 1.15
    monkeypatch.delenv("SIGNOFF_CSCALE")
    with pytest.raises(SystemExit, match="SIGNOFF_CSCALE"):
        module.environment()


@pytest.mark.parametrize("text, argument, expected", [("0", False, False), ("1", False, True), ("0", True, True),
                                                      ("1.0", False, True)])
def test_wake_from_the_argument_or_signoff(monkeypatch, text, argument, expected):
    module = load("pair_bench_wake")
    monkeypatch.setenv("SIGNOFF_WAKE", text)
    assert module.wake_requested(argument) is expected


@pytest.mark.parametrize("text", ["yes", "2"])
def test_garbled_wake_setting_fails(monkeypatch, text):
    module = load("pair_bench_garbled")
    monkeypatch.setenv("SIGNOFF_WAKE", text)
    with pytest.raises(SystemExit):
        module.wake_requested(False)


def test_sign_off_words_compare_enough_bits_on_each_lane():
    # Bits compared run from word 4 to the end of the run, a UI short at each end of the window
    # Lane 0's window ends at its first calibration step, lane 1's at the end of the run
    module = load("pair_bench_words")
    setup = pairdeck.PairSetup(words=module.WORDS)
    steps = module.calibration_steps(setup)
    lane0_end = (steps[0][0] - setup.first_wclk_edge) / (16 * 40e-12)
    assert 254 + 12 <= 16 * (lane0_end - module.BIT_START_WORDS) - 3 <= 254 + 32
    eye_window = 16 * (lane0_end - module.EYE_START_WORDS) - 3
    assert eye_window >= pairlink.PRBS_PERIOD + 16
    # Lane 1 runs 3.5 words past the last step, longer than the 1.8 ns a shared reference took
    assert setup.stop - steps[-1][0] >= 1.8e-9 + 2 * 40e-12
    assert steps[0][1] == 0b111111111000 and steps[0][2] == "0000" and steps[1][1:] == (0, "0111")
    wake = pairdeck.PairSetup(words=module.WAKE_WORDS)
    assert wake.stop < setup.stop


def test_energy_per_lane_of_a_known_draw():
    # 10 mA at 0.7 V is 7 mW, over two lanes of 25 Gb/s 0.14 pJ a bit
    t = np.linspace(0, 20e-9, 2001)
    energy = pairlink.energy_per_bit_per_lane(t, np.full(t.size, -10e-3), 0.7, 1e-9)
    assert energy == pytest.approx(0.14e-12, rel=1e-6)
    assert pairlink.energy_per_bit_per_lane(t, np.full(t.size, -10e-3), 0.7, 1e-9, lanes=1) == pytest.approx(0.28e-12)
    with pytest.raises(ValueError):
        pairlink.energy_per_bit_per_lane(t, np.full(t.size, 10e-3), 0.7, 1e-9)


# TREE HAND-OFFS

def toggles(time, instants):
    """A line that crosses zero at each instant, with 10 ps linear edges."""
    level = np.full(time.shape, -0.25)
    sign = 1
    for instant in instants:
        level = level + sign * 0.5 * np.clip((time - instant) / 10e-12 + 0.5, 0, 1)
        sign = -sign
    return level


def pair_tree(time, lane, s16_offset, s8_offset):
    period = 160e-12
    signals = {f"lane{lane}_ck84": -np.sin(2 * np.pi * time / (2 * period)),
               f"lane{lane}_ck42": -np.sin(2 * np.pi * time / period)}
    for index in range(8):
        instants = [k * 2 * period + s16_offset for k in range(3 + index % 2, 20, 2)]
        signals[f"lane{lane}_s16_{index}"] = toggles(time, instants)
    for index in range(4):
        signals[f"lane{lane}_s8_{index}"] = toggles(time, [k * period + s8_offset for k in range(5 + index, 36, 3)])
    return signals


@pytest.mark.parametrize("lane", [0, 1])
def test_each_lane_hand_offs_come_from_its_own_tree(lane):
    module = load("pair_bench_handoffs")
    time = np.arange(0, 7e-9, 0.25e-12)
    signals = {**pair_tree(time, lane, 90e-12, 40e-12), **pair_tree(time, 1 - lane, 250e-12, 130e-12),
               "lane0_vbcs": np.zeros(time.shape)}
    setup = SimpleNamespace(first_wclk_edge=0.1e-9)
    figures = module.handoff_figures(time, signals, setup, lane)
    assert figures == pytest.approx({f"lane{lane}_handoff84_setup_ps": 230.0, f"lane{lane}_handoff84_hold_ps": 90.0,
                                     f"lane{lane}_handoff42_setup_ps": 120.0, f"lane{lane}_handoff42_hold_ps": 40.0},
                                    abs=0.3)
    other = module.handoff_figures(time, signals, setup, 1 - lane)
    assert other[f"lane{1 - lane}_handoff84_hold_ps"] == pytest.approx(250.0, abs=0.3)
    assert other[f"lane{1 - lane}_handoff42_setup_ps"] == pytest.approx(30.0, abs=0.3)


def test_a_lane_without_its_tree_fails():
    module = load("pair_bench_handoffs")
    time = np.arange(0, 7e-9, 0.25e-12)
    signals = pair_tree(time, 0, 90e-12, 40e-12)
    del signals["lane0_s8_1"]
    with pytest.raises(ValueError, match="s8_1"):
        module.handoff_figures(time, signals, SimpleNamespace(first_wclk_edge=0.1e-9), 0)
    with pytest.raises(ValueError, match="ck84"):
        module.handoff_figures(time, pair_tree(time, 0, 90e-12, 40e-12), SimpleNamespace(first_wclk_edge=0.1e-9), 1)
