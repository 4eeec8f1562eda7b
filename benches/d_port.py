#!/usr/bin/env python3

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.environment import use_project_python  # noqa: E402

use_project_python(__file__)

from lanedriver import blockdecks, blocks, dport  # noqa: E402


def log(message):
    print(message, file=sys.stderr, flush=True)


def main():
    env = blocks.environment()
    start = blocks.cpu_seconds()
    result = dport.run(env.header, env.netlist, env.vdd, env.folder)
    capture = result.capture
    log(f"d_port: corner {env.corner}, {capture.words} words sampled with d changing at both window ends from the "
        f"wclk edge at {result.first_edge * 1e9:.3f} ns, D crossings within {result.placement_ps:.2f} ps of the ends"
        f"{' after re-centring' if result.recentred else ''}, {blocks.cpu_seconds() - start:.0f} CPU s")
    for bit, word in capture.misses:
        log(f"d_port: d{bit} of word {word} captured wrong")
    figures = {
        "d_port_words": capture.words,
        "d_port_errors": capture.errors,
        "d_hold_offset_ps": capture.hold_ps,
        "d_setup_offset_ps": capture.setup_ps,
    }
    blocks.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockdecks.SimulationError, ValueError, RuntimeError, FileNotFoundError) as error:
        log(f"d_port: {error}")
        sys.exit(1)
