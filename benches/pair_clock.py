#!/usr/bin/env python3

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.environment import use_project_python  # noqa: E402

use_project_python(__file__)

from lanedriver import blockdecks, blocks, pairclock  # noqa: E402


def log(message):
    print(message, file=sys.stderr, flush=True)


def main():
    env = blocks.environment()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result, runs, start = pairclock.run(env.header, env.netlist, env.folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log(f"pair_clock: corner {env.corner}, seeds {pairclock.SEEDS[0]} and {pairclock.SEEDS[1]}, {runs} run(s), "
        f"4:2 data from {start * 1e9:.4f} ns, {cpu:.0f} CPU s")
    for lane, figures in zip(pairclock.LANES, result.lanes):
        log(f"pair_clock: lane {lane} setup set by {figures.final.setup_input}, hold by {figures.final.hold_input}, "
            f"{figures.final.transitions} transitions")
    figures = pairclock.printed(result)
    figures["cpu_seconds"] = cpu
    figures["cpu_seconds_bench"] = blocks.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockdecks.SimulationError, ValueError, RuntimeError, FileNotFoundError) as error:
        log(f"pair_clock: {error}")
        sys.exit(1)
