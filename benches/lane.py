#!/usr/bin/env python3

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.environment import use_project_python  # noqa: E402

use_project_python(__file__)

from lanedriver import blockdecks, blocks, lanedeck, link, measure, netlist, patterndeck, plots, timing  # noqa: E402
from model import plots as model_plots  # noqa: E402
from model import bathtub_plot, pulse, stateye  # noqa: E402
from model.params import ratio_key  # noqa: E402

# Mismatch seed of the lane run, one of the blocks bench's seeds
LANE_SEED = 1
# Bits are compared from word 4 after the first wclk edge, the eye from word 6
EYE_START_WORDS = 6

def log(message):
    print(message, file=sys.stderr)


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane bench: {', '.join(missing)} not set; run it through signoff")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# CPU seconds of each ngspice run, by deck path
CPU_SECONDS = {}


def cpu_per_bit(cpu_seconds, stop, ui):
    """CPU seconds a simulated bit period of a run that ends at stop."""
    if cpu_seconds is None or not cpu_seconds > 0:
        raise ValueError(f"no CPU time for the run ({cpu_seconds!r})")
    if stop is None or ui is None or not stop > 0 or not ui > 0:
        raise ValueError(f"stop {stop!r} s and UI {ui!r} s must be positive")
    return cpu_seconds / (stop / ui)


def run_ngspice(folder, deck_name):
    return blockdecks.run_bench_deck(folder, deck_name, CPU_SECONDS)


def calibrate(env, setup):
    """Measures the blocks at the lane's seed, calibrates with the RTL on the model, sets codes and bias start."""
    folder = env["dir"]
    block_env = blocks.environment()
    netlist_path = blocks.seeded_netlist(block_env, LANE_SEED, folder / "blocks")
    run = blocks.measure_seed(block_env, LANE_SEED, folder / "blocks", netlist=netlist_path, with_corner=True)
    params_path = folder / "params.json"
    run.params.save(params_path)
    codes_path = folder / "codes.json"
    blocks.tb_run(["calibrate", "--out", codes_path, "--trace", folder / "trace.json", params_path],
                  folder / "calibrate.log")
    entry = blocks.read_codes(codes_path, 1)[0]
    if entry["state"] != "RUN":
        raise SystemExit(f"lane bench: calibration at seed {LANE_SEED} ended in FAIL "
                         f"(code {entry['fail_code']}, ratio index {entry['fail_ratio']})")

    key = f"{setup.ratio:g}"
    setup.offset_code = blocks.code_of(entry, "offset", key)
    setup.tap_code = blocks.code_of(entry, "tap", key) if setup.ratio != 1.0 else 0
    setup.cmptrim_code = blocks.code_of(entry, "cmptrim", "parked")
    # The seeded netlist holds the level files, one copy of a cell per instance
    setup.levels = []
    log(f"lane: seed {LANE_SEED}, offset {setup.offset_code}, tap {setup.tap_code}, "
        f"cmptrim {setup.cmptrim_code}")

    # The bias loop starts at the corner's own operating point, because from the typical values its
    # reference takes about 8 ns to settle at ss
    (folder / "bias.sp").write_text(lanedeck.bias_deck(env["header"], netlist_path))
    setup.bias_start = lanedeck.bias_start(run_ngspice(folder, "bias.sp").read_text(errors="replace"))

    # The model's pad pulses come from the lane's own codes, so they are measured after the calibration
    run.params.pattern = pattern_section(env, netlist_path, folder / "pattern", setup)
    run.params.save(params_path)
    return run.params, netlist_path



def pattern_section(env, netlist_path, folder, setup):
    """The model's pad pulses and driver admittance: random bits through the running clock path, the
    4:2 and final stages and the driver at the lane's codes into the bench pads."""
    def run(run_folder, name, text):
        (run_folder / f"{name}.sp").write_text(text)
        return run_ngspice(run_folder, f"{name}.sp").read_text(errors="replace")

    codes = patterndeck.Codes(offset=setup.offset_code, tap=setup.tap_code, cmptrim=setup.cmptrim_code)
    result = patterndeck.pad_pattern(env["header"], netlist_path, env["vdd"], folder, run, setup.ratio, codes,
                                     setup.bias_start)
    section = patterndeck.pattern_section(result, setup.ratio, codes)
    cpu = sum(seconds for path, seconds in CPU_SECONDS.items() if path.parent == folder)
    log(f"lane: pad pattern of {result.bits.size} random bits (seed {patterndeck.FIT_SEED}), misfit "
        f"{section.residual_mv:.2f} mV rms, driver {section.driver_r_ohm:.2f} ohm and {section.driver_c_ff:.1f} fF "
        f"a side, 4:2 inputs {result.feed_setup_ps:.1f} / {result.feed_hold_ps:.1f} ps from ck42, {cpu:.1f} CPU s")
    return section


def lane(env, setup):
    folder = env["dir"]
    params, cells = calibrate(env, setup)

    # Statistical eyes of the model's pulses at the lane's ratio, estimates that no row holds. They
    # need only the parameter file, so they run before the lane deck. `make random-eye` takes every
    # ratio from the runs' parameter files.
    random_height = stateye.lane_record(folder / "stateye.json", env["corner"], params, setup.ratio)
    log(f"lane: random-data eye at 1e-12, estimate, {random_height:.1f} mV at ratio {setup.ratio:g}")

    deck = lanedeck.deck(setup, env["header"], cells)
    (folder / "lane.sp").write_text(deck)
    problems = netlist.ip_violations(netlist.read(folder / "lane.sp", ROOT))
    if problems:
        raise SystemExit("lane bench: the deck holds elements the lane may not hold:\n  "
                         + "\n  ".join(problems))
    log("lane: simulating " + str(folder / "lane.sp"))
    run_ngspice(folder, "lane.sp")

    time, values = measure.read_wrdata(folder / "lane.txt", columns=2 * len(lanedeck.WAVEFORM_COLUMNS))
    signals = dict(zip(lanedeck.WAVEFORM_COLUMNS, values.T))

    sent = setup.bits()
    settled = setup.first_wclk_edge + lanedeck.WORD_PERIOD
    result = link.link_check(time, signals["rx"], sent, lanedeck.UI,
                             t_start=setup.first_wclk_edge + 4 * lanedeck.WORD_PERIOD)
    # The eye starts two words later than the bit count, because the channel's slowest skin branch
    # (L/R of 1.6 ns) still carries the level held before the first word, a run PRBS7 never holds
    settled_eye = link.link_check(time, signals["rx"], sent, lanedeck.UI,
                                  t_start=setup.first_wclk_edge + EYE_START_WORDS * lanedeck.WORD_PERIOD)
    energy = measure.energy_per_bit(time, signals["i_vdd"] + signals["i_rx"], env["vdd"],
                                    t_start=setup.first_wclk_edge + 2 * lanedeck.WORD_PERIOD,
                                    bit_rate=lanedeck.BIT_RATE, drawn_is_negative=True)

    # Final-stage inputs and the tree's hand-offs against the clock edges that sample them, once the tree carries words
    margins = timing.final_stage_margins(time, {"even": signals["even"], "odd": signals["odd"]},
                                         signals["ckf_diff"], setup.first_wclk_edge + 2 * lanedeck.WORD_PERIOD)
    handoffs = timing.handoff_margins(time, signals, setup.first_wclk_edge + 2 * lanedeck.WORD_PERIOD)

    # Model eye at the same corner, seed and ratio
    model_height, model_width, far_end = pulse.lane_eye(params, ratio=setup.ratio)
    height = 1e3 * settled_eye.eye_height

    # The lane's own pads through the model's channel, over the same bits
    grid, far_from_pads = pulse.far_end_from_pads(time, signals["tx"])
    from_pads = link.link_check(grid, far_from_pads, sent, lanedeck.UI,
                                t_start=setup.first_wclk_edge + EYE_START_WORDS * lanedeck.WORD_PERIOD)
    figures = {
        "bit_errors": result.errors,
        "bits_checked": result.bits_checked,
        "eye_height_mv": height,
        "eye_width_ui": settled_eye.eye_width,
        "eye_bits": settled_eye.bits_checked,
        "energy_pj_per_bit": 1e12 * energy,
        "ckf_swing_mv": 1e3 * link.swing(time, signals["ckf"], settled, lanedeck.CLOCK_PERIOD),
        "cin_swing_mv": 1e3 * link.swing(time, signals["cin"], settled, lanedeck.CLOCK_PERIOD),
        "final_setup_ps": margins.setup_ps,
        "final_hold_ps": margins.hold_ps,
        "handoff84_setup_ps": handoffs["s16"].setup_ps,
        "handoff84_hold_ps": handoffs["s16"].hold_ps,
        "handoff42_setup_ps": handoffs["s8"].setup_ps,
        "handoff42_hold_ps": handoffs["s8"].hold_ps,
        "model_eye_height_mv": model_height,
        "model_eye_width_ui": model_width,
        "pad_to_far_end_eye_mv": 1e3 * from_pads.eye_height,
        "driver_r_ohm": params.pattern.driver_r_ohm,
        "driver_c_ff": params.pattern.driver_c_ff,
        "pattern_misfit_mv": params.pattern.residual_mv,
        "random_eye_height_1e12_mv": random_height,
    }
    # A closed transistor eye leaves the agreement row without its figure, so the row fails
    if height > 0:
        figures["model_eye_error_pct"] = measure.relative_error_pct(model_height, height)
        figures["pad_to_far_end_error_pct"] = measure.relative_error_pct(1e3 * from_pads.eye_height, height)
    else:
        log(f"lane: the transistor eye is closed ({height:.2f} mV), so the model is not compared")
    if result.inverted or settled_eye.inverted:
        log("lane: the far-end stream is inverted against the bits sent")
    plots.eye_png(folder / "eye.png", time, signals["rx"], lanedeck.UI, settled_eye,
                  title=f"Far-end eye, ratio {setup.ratio:g}, {env['corner']}, seed {LANE_SEED} (schematic)")
    model_plots.comparison_png(folder / "eye_model.png", far_end, folder / "eye.png",
                               title=f"Model, ratio {setup.ratio:g}, {env['corner']}, seed {LANE_SEED}")
    bathtub_plot.bathtub_record(folder / "bathtub.json", env["corner"], settled_eye.phases,
                                1e3 * settled_eye.openings, *pulse.eye_openings(far_end))
    trace = json.loads((folder / "trace.json").read_text())
    plots.training_png(folder / "training.png", trace["steps"],
                       f"Calibration on the model, {env['corner']}, seed {LANE_SEED} (model and RTL)")
    return figures


def lane_setup(words=None, ratio=None):
    """Bench settings with the words and ratio given, else those of the environment, else the defaults.

    signoff sim passes --at ratio=3 or --at words=12 as SIGNOFF_RATIO and SIGNOFF_WORDS.
    """
    setup = lanedeck.LaneSetup()
    words = words or os.environ.get("SIGNOFF_WORDS")
    ratio = ratio or os.environ.get("SIGNOFF_RATIO")
    try:
        if words:
            setup.words = int(float(words))
            if setup.words <= EYE_START_WORDS or setup.words != float(words):
                raise ValueError(f"words must be a whole number above {EYE_START_WORDS}, got {words}")
        if ratio:
            setup.ratio = float(ratio_key(float(ratio)))
    except ValueError as error:
        raise SystemExit(f"lane bench: {error}") from None
    return setup


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["lane"])
    parser.add_argument("--words", type=int, help="shorter run while designing (sign-off uses the default)")
    parser.add_argument("--ratio", type=float, help="emphasis ratio, 2 by default")
    args = parser.parse_args()
    env = environment()
    setup = lane_setup(args.words, args.ratio)
    log(f"lane: ratio {setup.ratio:g}, {setup.words} words")
    figures = lane(env, setup)

    # Cost of the lane deck alone, ngspice's own user and system time
    cpu = CPU_SECONDS.get(env["dir"] / "lane.sp")
    per_bit = cpu_per_bit(cpu, setup.stop, lanedeck.UI)
    figures.update(cpu_seconds=cpu, cpu_seconds_per_bit=per_bit, cpu_seconds_bench=blocks.cpu_seconds())
    log(f"lane: {cpu:.1f} CPU s for {setup.stop / lanedeck.UI:.0f} bit periods, {per_bit:.3f} CPU s a bit")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
