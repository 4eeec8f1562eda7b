import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from lanedriver import measure
from model import plots

RECORD = "bathtub.json"
CORNERS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SOURCES = ("model", "schematic")
SPAN_UI = 0.75              # either side of the best phase


# RECORD

def _curve(phases, openings_mv, name):
    phases = np.asarray(phases, dtype=float)
    openings = np.asarray(openings_mv, dtype=float)
    try:
        measure.eye_from_openings(phases, openings)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    return {"phase_ui": np.round(phases, 6).tolist(), "opening_mv": np.round(openings, 4).tolist()}


def bathtub_record(path, corner, phases, transistor_mv, model_phases, model_mv):
    """Writes one corner's openings (mV) against sampling phase (UI) for the transistor lane and the model."""
    if corner not in CORNERS:
        raise ValueError(f"corner must be one of {', '.join(CORNERS)}, got {corner!r}")
    record = {
        "generator": "benches/lane.py through model/bathtub_plot.py bathtub_record",
        "corner": corner,
        "schematic": _curve(phases, transistor_mv, "schematic"),
        "model": _curve(model_phases, model_mv, "model"),
    }
    Path(path).write_text(json.dumps(record) + "\n")


def read_record(path):
    """(corner, {source: (phases, openings)}) of one record, every curve checked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no bathtub record")
    try:
        record = json.loads(path.read_text())
        corner = record["corner"]
        curves = {source: (np.array(record[source]["phase_ui"], dtype=float),
                           np.array(record[source]["opening_mv"], dtype=float)) for source in SOURCES}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: cannot read the record ({error})") from None
    if corner not in CORNERS:
        raise ValueError(f"{path}: unknown corner {corner!r}")
    for source, (phases, openings) in curves.items():
        _curve(phases, openings, f"{path} {source}")
    return corner, curves


def centred(phases, openings):
    """Phases taken from the curve's best phase, which is where the eye figures place the eye centre."""
    return phases - measure.eye_from_openings(phases, openings).phase, openings


# PLOT

def bathtub_png(path, records):
    """Model openings as lines and the transistor lane's as points, one colour a corner."""
    if not records:
        raise ValueError("no bathtub record to plot")
    corners = [corner for corner, _ in records]
    if len(set(corners)) != len(corners):
        raise ValueError(f"corners repeat: {', '.join(corners)}")

    plt = plots._pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    peak = 0.0
    lines, points = [], []
    for corner, curves in sorted(records, key=lambda item: list(CORNERS).index(item[0])):
        colour = CORNERS[corner]
        phases, openings = centred(*curves["model"])
        lines += axes.plot(phases, openings, color=colour, linewidth=1.2, label=f"{corner} model")
        phases, openings = centred(*curves["schematic"])
        points += axes.plot(phases[::2], openings[::2], "o", color=colour, markersize=3, markerfacecolor="none",
                            label=f"{corner} schematic")
        peak = max(peak, *(curve[1].max() for curve in curves.values()))

    top = 10 * math.ceil(max(peak, 1.0) * 1.1 / 10)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlim(-SPAN_UI, SPAN_UI)
    axes.set_ylim(-top / 2, top)
    axes.set_xlabel("sampling phase from the best phase (UI)")
    axes.set_ylabel("eye opening (mV)")
    axes.set_title("Far-end eye opening against phase, model (lines) and schematic (points)", fontsize=10)
    axes.grid(True, alpha=0.3)
    # Legend fills column by column, so model and schematic of a corner share a row
    axes.legend(handles=lines + points, fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    plots._save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bathtub plot of lane runs at several corners")
    parser.add_argument("runs", nargs="+", type=Path, help=f"lane run folders, each holding {RECORD}")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)

    records = [read_record(run / RECORD) for run in args.runs]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    bathtub_png(args.output, records)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"bathtub: {error}")
