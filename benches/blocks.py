#!/usr/bin/env python3

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.environment import use_project_python  # noqa: E402

use_project_python(__file__)

from lanedriver import blockdecks, blocks, halfdeck  # noqa: E402
from model.params import RATIOS, ratio_key  # noqa: E402

# Mismatch seeds of the sign-off run. Every FinFET of the IP carries delvtrand from
# default_rng(seed), sigma 25 mV over the square root of nfin; a positive value lowers its threshold.
SEEDS = tuple(range(1, 21))
# This seed also gets the step responses and timing, and the idle-exit and rate-change cases
MODE_SEED = 1
def log(message):
    print(message, file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, help="first N seeds only, while designing (sign-off runs all)")
    args = parser.parse_args()
    seeds = SEEDS[:args.seeds] if args.seeds else SEEDS
    env = blocks.environment()
    folder = env.folder
    log(f"blocks: corner {env.corner}, seeds {seeds[0]}..{seeds[-1]}, sigma "
        f"{blocks.mismatch.SIGMA_ONE_FIN * 1e3:g} mV over the square root of nfin")

    # HALF SPEED
    # One ngspice run beside the seed loop, on the mode seed's devices with every code at 0, since
    # it needs no calibration and an untrimmed offset is the harder case
    started = time.monotonic()
    mode_netlist = blocks.seeded_netlist(env, MODE_SEED, folder / f"seed{MODE_SEED}")
    background = ThreadPoolExecutor(max_workers=1)
    half = background.submit(halfdeck.half_rate, env.header, mode_netlist, env.vdd, folder / "half", blockdecks.run)
    pool = ThreadPoolExecutor(max_workers=blocks.workers())
    log(f"blocks: {blocks.workers()} workers for {blocks.GROUPS} seed groups")

    # PARAMETERS PER SEED
    # The mode seed goes first, because every other seed takes its comparator trim transfer
    mode_run = blocks.measure_seed(env, MODE_SEED, folder / f"seed{MODE_SEED}", with_corner=True, netlist=mode_netlist)
    others = [seed for seed in seeds if seed != MODE_SEED]
    measured_runs = {MODE_SEED: mode_run}
    def measure(own, seed):
        run = blocks.measure_seed(own, seed, folder / f"seed{seed}", trim_from=mode_run)
        log(f"blocks: seed {seed} measured ({run.strobes} comparator strobes)")
        return run
    log(f"blocks: seed {MODE_SEED} measured ({mode_run.strobes} comparator strobes) in "
        f"{time.monotonic() - started:.0f} s")
    measured_runs.update(zip(others, blocks.in_groups(pool, env, others, measure)))
    for seed in seeds:
        measured_runs[seed].params.save(folder / f"params_seed{seed}.json")
    runs = [measured_runs[seed] for seed in seeds]
    paths = [folder / f"params_seed{seed}.json" for seed in seeds]
    measured = time.monotonic()

    # CALIBRATION ON THE MODEL
    # One logic run a group, each with its own simulation folder beside its codes file
    parts = blocks.groups(list(range(len(paths))))
    def calibrate(part):
        index = parts.index(part)
        blocks.tb_run(["calibrate", "--out", folder / f"codes{index}.json", *(paths[k] for k in part)],
                      folder / f"calibrate{index}.log")
        return blocks.read_codes(folder / f"codes{index}.json", len(part))
    found = [entry for entries in pool.map(calibrate, parts) for entry in entries]
    entries = blocks.match_codes(found, paths)
    calibrated = time.monotonic()

    # CODES BACK TO THE TRANSISTORS
    rows = [blocks.Row(run.seed, run.params, entry) for run, entry in zip(runs, entries)]
    for row in rows:
        if row.entry["state"] == "FAIL":
            log(f"blocks: seed {row.seed} ended in FAIL (code {row.entry.get('fail_code')}, ratio index "
                f"{row.entry.get('fail_ratio')}), so its residual and ratios are not applied")
    applicable = [index for index, row in enumerate(rows) if row.entry["state"] != "FAIL"]
    applied_runs = blocks.in_groups(pool, env, applicable, lambda own, index: blocks.apply_codes(own, runs[index],
                                                                                        rows[index].entry))
    for index, applied_run in zip(applicable, applied_runs):
        rows[index].applied = applied_run
    applied = time.monotonic()

    # IDLE EXIT AND RATE CHANGE ON THE MODEL
    # The mode cases start from RUN, so they need the mode seed's calibration to have reached it
    modes = {}
    mode_entry = entries[seeds.index(MODE_SEED)]
    if mode_entry["state"] == "RUN":
        blocks.tb_run(["modes", "--out", folder / "modes.json", paths[seeds.index(MODE_SEED)]], folder / "modes.log")
        modes = blocks.read_modes(folder / "modes.json")
    else:
        log(f"blocks: the idle-exit and rate-change cases were not run, because the calibration of seed {MODE_SEED} "
            f"ended in FAIL (code {mode_entry.get('fail_code')}), so no mode figure is printed")
    half_result, _ = half.result()
    background.shutdown()
    pool.shutdown()
    finished = time.monotonic()

    # TABLE
    log("blocks: per-seed table (pad mV, comparator flip points at the pad, codes from the logic on the model)")
    for line in blocks.table(rows):
        log("  " + line)
    log(f"blocks: wall s parameters {measured - started:.0f}, calibration {calibrated - measured:.0f}, "
        f"residuals {applied - calibrated:.0f}, modes and the rest of half speed {finished - applied:.0f}; "
        f"CPU s of the bench and its runs {blocks.cpu_seconds():.0f}")
    log(f"blocks: half speed at ratio {halfdeck.HalfSetup().ratio:g}, seed {MODE_SEED}, codes 0: "
        f"{half_result.errors} errors in {half_result.bits_checked} bits, eye {half_result.eye_height_mv:.1f} mV "
        f"and {half_result.eye_width_ui:.3f} UI at the far end")
    timing = runs[seeds.index(MODE_SEED)].params.timing
    log(f"blocks: seed {MODE_SEED} wake {timing.wake_ns:.3f} ns, rate settle {timing.rate_settle_ns:.3f} ns, "
        f"final-stage duty-cycle error {timing.dcd_ps:.2f} ps")
    trim = runs[seeds.index(MODE_SEED)].params.comparator.trim
    log(f"blocks: comparator trim transfer of the corner (seed {MODE_SEED}), code:mV "
        + " ".join(f"{code}:{mv:+.2f}" for code, mv in zip(trim.codes, trim.mv)))

    # FIGURES
    done = [row for row in rows if row.applied]
    failures = len(rows) - len(done)
    figures = {
        "offset_raw_mv": blocks.worst_magnitude(run.params.driver.parked_mv[ratio_key(r)] for run in runs for r in RATIOS),
        "calibration_failures": failures,
        "half_rate_bit_errors": half_result.errors,
        "half_rate_bits_checked": half_result.bits_checked,
        "half_rate_eye_height_mv": half_result.eye_height_mv,
        "half_rate_eye_width_ui": half_result.eye_width_ui,
        "half_rate_setup_ps": half_result.setup_ps,
        "half_rate_hold_ps": half_result.hold_ps,
    }
    if done:
        figures["pad_swing_mvppd"] = blocks.worst_low(row.applied.swing_mvppd for row in done)
        figures["offset_residual_mv"] = blocks.worst_magnitude(
            row.applied.residual_mv[ratio_key(r)] for row in done for r in RATIOS)
        figures["ratio_error_pct"] = blocks.worst_magnitude(
            row.applied.ratio_error_pct[ratio_key(r)] for row in done for r in RATIOS)
        figures["comparator_residual_mv"] = blocks.worst_magnitude(row.applied.comparator_residual_mv for row in done)
    figures.update(modes)
    blocks.print_figures(figures)
    if not done:
        log("blocks: every seed ended in FAIL, so no residual, ratio or swing was measured")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockdecks.SimulationError, ValueError, RuntimeError, FileNotFoundError) as error:
        log(f"blocks: {error}")
        sys.exit(1)
