#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.flowreports import (CORNERS, ReportError, logic_cells, read_cells, read_corner,  # noqa: E402
                                    read_route_violations)

DESIGN = "pair_ctrl"


def figures(work):
    """Cells, area, route violations and each corner's slacks (ps) of one pair flow run."""
    work = Path(work)
    logs = work / "logs" / "asap7" / DESIGN / "base"
    count, area = logic_cells(read_cells(logs / "6_report.log"))
    return {"cells": count, "area_um2": area,
            "route_violations": read_route_violations(logs / "5_2_route.log"),
            "corners": {corner: read_corner(work / f"timing_{corner}.rpt", corner) for corner in CORNERS}}


def report(values, run):
    corners = values["corners"]

    def row(name, key):
        return f"| {name} | " + " | ".join(f"{corners[c][key] / 1000:.4f}" for c in CORNERS) + " |"

    setup = min(c["setup_slack_ps"] for c in corners.values()) / 1000
    hold = min(c["hold_slack_ps"] for c in corners.values()) / 1000
    lines = [
        "pair_ctrl through the stock OpenROAD flow on ASAP7 (routed layout with extracted parasitics)",
        f"Run: {run}",
        "",
        "| Figure (ns) | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
        row("Worst setup slack", "setup_slack_ps"),
        row("Worst hold slack", "hold_slack_ps"),
        row("d0 and d1 setup slack", "d_setup_slack_ps"),
        row("d0 and d1 hold slack", "d_hold_slack_ps"),
        "",
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"route_violations = {values['route_violations']}",
        f"logic_cells = {values['cells']}",
        f"logic_area_um2 = {values['area_um2']:.2f}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="figures of a pair_ctrl flow run")
    parser.add_argument("work", type=Path, help="the flow's work folder")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", required=True, help="command and commit that made the run")
    args = parser.parse_args()
    try:
        text = report(figures(args.work), args.run)
    except ReportError as error:
        print(f"pair flow: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
