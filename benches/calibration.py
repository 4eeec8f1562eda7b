#!/usr/bin/env python3

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.environment import use_project_python  # noqa: E402

use_project_python(__file__)

from lanedriver import blockdecks, blocks  # noqa: E402
from model.params import RATIOS, ratio_key  # noqa: E402

# The lane bench's seed. Its devices carry delvtrand from default_rng(1), sigma 25 mV over the square
# root of nfin; a positive value lowers the threshold.
SEED = 1


def log(message):
    print(message, file=sys.stderr, flush=True)


def main():
    env = blocks.environment()
    folder = env.folder / f"seed{SEED}"

    # PARAMETERS
    netlist = blocks.seeded_netlist(env, SEED, folder)
    run = blocks.measure_seed(env, SEED, folder, netlist=netlist)
    params = env.folder / f"params_seed{SEED}.json"
    run.params.save(params)

    # CALIBRATION ON THE MODEL
    blocks.tb_run(["calibrate", "--out", env.folder / "codes.json", params], env.folder / "calibrate.log")
    entry = blocks.read_codes(env.folder / "codes.json", 1)[0]
    figures = {"calibration_failures": int(entry["state"] == "FAIL")}

    # CODES BACK TO THE TRANSISTORS
    if entry["state"] == "FAIL":
        log(f"calibration: seed {SEED} ended in FAIL (code {entry.get('fail_code')}, ratio index "
            f"{entry.get('fail_ratio')}), so no residual, ratio or swing is measured")
    else:
        applied = blocks.apply_codes(env, run, entry)
        figures["pad_swing_mvppd"] = applied.swing_mvppd
        figures["offset_residual_mv"] = blocks.worst_magnitude(applied.residual_mv[ratio_key(r)] for r in RATIOS)
        figures["ratio_error_pct"] = blocks.worst_magnitude(applied.ratio_error_pct[ratio_key(r)] for r in RATIOS)
        for line in blocks.table([blocks.Row(SEED, run.params, entry, applied)]):
            log("  " + line)
    log(f"calibration: CPU s of the bench and its runs {blocks.cpu_seconds():.0f}")
    blocks.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockdecks.SimulationError, ValueError, RuntimeError, FileNotFoundError) as error:
        log(f"calibration: {error}")
        sys.exit(1)
