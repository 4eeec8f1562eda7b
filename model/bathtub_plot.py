import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from lanedriver import measure
from model import plots, stateye
from model.params import load as load_params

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


# PLOT

def model_curves(params):
    """Model bathtubs (estimates) of random data and PRBS7 at the ratio of the run's pattern: (ratio, curves)."""
    ratio = params.pattern.ratio if params.pattern is not None else 2.0
    _, curves = stateye.lane_table(params, ratios=(ratio,), patterns=("random", "prbs7"), curves_at=ratio)
    return ratio, curves


def bathtub_png(path, corner, ratio, curves, schematic_width_ui, run=None):
    """log10 of the error rate against phase, each curve from its own best phase, and the schematic eye
    width as a band about the centre."""
    plt = plots._pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    half = schematic_width_ui / 2
    axes.axvspan(-half, half, color="tab:green", alpha=0.15,
                 label=f"schematic eye width {schematic_width_ui:.3f} UI (PRBS7, threshold-free)")
    for pattern, style in (("random", "-"), ("prbs7", "--")):
        curve = curves[pattern]
        phases = np.asarray(curve["phase_ui"]) - curve["best_phase_ui"]
        axes.plot(phases, curve["log10_ber"], style, color="tab:red" if pattern == "random" else "tab:blue",
                  linewidth=1.3, label=f"model, {'random data' if pattern == 'random' else 'PRBS7'} (estimate)")
    for ber in stateye.BERS:
        axes.axhline(math.log10(ber), color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(-SPAN_UI, SPAN_UI)
    axes.set_ylim(-24, 0)
    axes.set_xlabel("sampling phase from the best phase (UI)")
    axes.set_ylabel("log10 bit error rate (estimate)")
    title = f"Model bathtub at {corner}, ratio {ratio:g}, {stateye.NOISE_MV:g} mV rms noise and jitter (estimate)"
    axes.set_title(title + (f"\n{run}" if run else ""), fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    plots._save(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bathtub of a lane run beside its transistor eye width")
    parser.add_argument("run_folder", type=Path, help=f"lane run folder holding params.json and {RECORD}")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--run", help="words naming the run, for the title")
    args = parser.parse_args(argv)

    corner, records = read_record(args.run_folder / RECORD)
    params = load_params(args.run_folder / "params.json")
    if params.corner != corner:
        raise ValueError(f"{args.run_folder}: the parameter file is at {params.corner}, the bathtub record at {corner}")
    width = measure.eye_from_openings(*records["schematic"]).width
    if not width > 0:
        raise ValueError(f"{args.run_folder}: the schematic eye is closed")
    ratio, curves = model_curves(params)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    bathtub_png(args.output, corner, ratio, curves, width, args.run)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"bathtub: {error}")
