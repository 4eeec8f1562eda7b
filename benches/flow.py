#!/usr/bin/env python3

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.flowreports import ReportError, figures  # noqa: E402
from lanedriver.flowsdc import ConstraintError, check_word_window  # noqa: E402

DESIGN = Path("results") / "asap7" / "lane_ctrl" / "base"
SDC = ROOT / "flow" / "constraint.sdc"


def fail(reason):
    print(f"flow bench: {reason}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="lane_ctrl through the stock flow on ASAP7")
    parser.add_argument("--out", type=Path, help="run folder when SIGNOFF_DIR is unset")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        fail("no run folder: set SIGNOFF_DIR or give --out")
    folder = Path(folder).resolve()
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")

    # WORD PORT CONSTRAINT
    # The report step times d against the SDC's own window, so a loosened window is caught here,
    # before the flow runs.
    try:
        window = check_word_window(SDC)
    except ConstraintError as error:
        fail(str(error))
    print(f"flow bench: d output delays {window.max_ps:g} ps -max and {window.min_ps:g} ps -min "
          "match the word port's window", file=sys.stderr)

    # FLOW
    # The stock makefile skips every step whose result exists, so a new run starts from an empty folder.
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)])
    if run.returncode != 0:
        fail(f"flow/run.sh exited with {run.returncode}, log in {work / 'flow.log'}")

    # FIGURES
    try:
        values = figures(work)
    except ReportError as error:
        fail(str(error))

    # LAYOUT PICTURE
    python = os.environ.get("PYTHON_EXE") or sys.executable
    picture = subprocess.run(
        [python, "-m", "lanedriver.layoutplot", str(work / DESIGN / "6_final.gds"), str(folder / "layout.png")],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    if picture.returncode != 0:
        reason = (picture.stderr.strip().splitlines() or [f"exit code {picture.returncode}"])[-1]
        fail(f"layout.png not written: {reason}")

    # CPU of this script, the flow's tools and the layout picture, each waited for
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_seconds_bench"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
