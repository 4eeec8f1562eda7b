#!/usr/bin/env python3

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.environment import use_project_python  # noqa: E402

use_project_python(__file__)

from lanedriver import blockdecks, blocks, timing  # noqa: E402


def log(message):
    print(message, file=sys.stderr, flush=True)


def main():
    env = blocks.environment()
    includes = [env.header, env.netlist, *(ROOT / path for path in timing.LEVELS)]
    speed = timing.SPEEDS["full"]

    def simulate(deck):
        blockdecks.run_bench_deck(deck.parent, deck.name)

    result = timing.run_case(env.corner, speed, env.folder, simulate=simulate,
                             text=lambda start: timing.timing_deck(speed, start, includes))
    final, feed = result.final, result.feed
    log(f"final_timing: corner {env.corner}, wirescale {env.wirescale:g}, {final.transitions} transitions, "
        f"setup set by {final.setup_input}, hold by {final.hold_input}")
    figures = {
        "final_setup_ps": final.setup_ps,
        "final_hold_ps": final.hold_ps,
        "final_transitions": final.transitions,
        "feed_setup_ps": feed.setup_ps,
        "feed_hold_ps": feed.hold_ps,
    }
    blocks.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, FileNotFoundError) as error:
        log(f"final_timing: {error}")
        sys.exit(1)
