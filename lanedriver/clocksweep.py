import argparse
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lanedriver import benchclock, clockloads, measure

# First rising midpoint of the bench clock
CLOCK_FIRST_RISE = 0.1075e-9

ROOT = Path(__file__).resolve().parent.parent
NGRUN = ROOT / "benches" / "ngrun"
LOG_ERRORS = ("error", "simulation interrupted", "timestep too small", "no simulations run", "aborted")

CORNERS = ("tt", "ss", "ff")
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
CLOCK_PERIOD = 80e-12
# Eight release instants, 10 ps apart, over one period of the 12.5 GHz bench clock
FIRST_RELEASE = 2.05e-9
POSITIONS = 8
RELEASE_STEP = CLOCK_PERIOD / POSITIONS
RECORD = 2.2e-9             # past the release, long enough for two word-clock periods
STEP = 0.5e-12              # a 2 ps step moved the first wclk edge at ff by 3.7 ps between positions

# Divided clocks, their nominal periods at full speed and the clock whose edges are counted
CLOCKS = {
    "b": (2 * CLOCK_PERIOD, "ck"),
    "ck42": (2 * CLOCK_PERIOD, "ckf"),
    "ck84": (4 * CLOCK_PERIOD, "ckf"),
    "ck168": (8 * CLOCK_PERIOD, "ckf"),
    "wclk": (8 * CLOCK_PERIOD, "ckf"),
}
RUNT_CHECKED = ("ck42", "ck84", "ck168", "wclk")
# Columns of the waveform file, each a time/value pair
COLUMNS = ("rst", "ck", "ckf", "b", "ck42", "ck84", "ck168", "wclk")
LATENCY_TOLERANCE = 2e-12


def release_times():
    return [FIRST_RELEASE + k * RELEASE_STEP for k in range(POSITIONS)]


def sweep_deck(release, waveform="sweep.txt", cell="circuits/div2.sp"):
    """Clock path from the bench clock to wclk at full speed, with the host's rst released at release."""
    stop = release + RECORD
    lines = [
        "clock path, divider reset release",
        ".include corner.spice",
        ".include circuits/bias.sp",
        ".include circuits/clk_in.sp",
        ".include circuits/rate_mux.sp",
        f".include {cell}",
        ".include circuits/div2_medium.sp",
        ".include circuits/div2_slow.sp",
        ".include circuits/cml2cmos.sp",
        "",
        f".param period={CLOCK_PERIOD:.4e}",
        "",
        "* SUPPLY",
        "Vdd vdd 0 {vdd}",
        "",
        "* REFERENCE CURRENT, 100 UA WITH A 10 MEG SOURCE RESISTANCE",
        "Iref 0 iref 100u",
        "Rirefsource iref 0 10Meg",
        "",
        *benchclock.sources(CLOCK_FIRST_RISE, "padp", "padn"),
        "",
        "* HOST CONTROLS THROUGH 200 OHM, 20 PS RESET EDGE",
        f"Vrst rstsrc 0 pwl(0 0 100p {{vdd}} {release:.5e} {{vdd}} {release + 20e-12:.5e} 0)",
        "Rrst rstsrc rst 200",
        "Vhalf halfsrc 0 0",
        "Rhalf halfsrc half 200",
        "",
        "* CLOCK PATH",
        "Xbias vdd 0 iref vbcs vbref bias",
        "Xclkin vdd 0 padp padn vbcs ckp ckn clk_in",
        "Xprescaler vdd 0 ckp ckn rst bp bn div2",
        "Xratemux vdd 0 vbcs ckp ckn bp bn half ckfp ckfn rate_mux",
        "Xdiv42 vdd 0 ckfp ckfn rst ck42p ck42n div2_medium",
        "Xdiv84 vdd 0 ck42p ck42n rst ck84p ck84n div2_slow",
        "Xdiv168 vdd 0 ck84p ck84n rst ck168p ck168n div2_slow",
        "Xcml2cmos vdd 0 ck168n ck168p wclk cml2cmos",
        "",
        "* LOADS OF THE FINAL STAGE, SER2 STAGES AND LAUNCH FLIP-FLOPS",
        *clockloads.CELL_LOADS,
        "Nflopn flopn wclk 0 0 nmos_lvt l=21n nfin=64",
        "Nflopp flopn wclk vdd vdd pmos_lvt l=21n nfin=64",
        "Clogic wclk 0 20f",
        "",
        # The bias nets start near their operating point, so that the replica loop settles long
        # before the release
        ".ic v(vbcs)=0.43 v(vbref)=0.59",
        ".options klu",
        ".save v(rst) v(ckp) v(ckn) v(ckfp) v(ckfn) v(bp) v(bn) v(ck42p) v(ck42n) v(ck84p) v(ck84n) "
        "v(ck168p) v(ck168n) v(wclk)",
        f".tran {STEP:.0e} {stop:.5e}",
        ".control",
        "run",
        f"wrdata {waveform} v(rst) v(ckp)-v(ckn) v(ckfp)-v(ckfn) v(bp)-v(bn) v(ck42p)-v(ck42n) "
        "v(ck84p)-v(ck84n) v(ck168p)-v(ck168n) v(wclk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORM MEASUREMENTS

def crossings(time, signal, level, direction):
    """Interpolated times where signal crosses level, rising (+1), falling (-1) or either (0)."""
    time, signal = _waveform(time, signal)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or 1, got {direction}")
    above = signal >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def release_instant(time, rst, vdd):
    """First time rst falls through half the supply."""
    falls = crossings(time, rst, vdd / 2, -1)
    if not len(falls):
        raise ValueError("rst never falls through half the supply")
    return float(falls[0])


@dataclass(frozen=True)
class Start:
    index: int          # reference-clock rising edges after the release, up to the one that launches the first edge
    latency: float      # from that reference edge to the first rising edge of the divided clock
    first_edge: float


def start_edge(reference_rises, release, first_edge):
    """Place a clock's first rising edge on the reference clock's rising edges after the release."""
    rises = np.asarray(reference_rises, float)
    if not np.isfinite(first_edge) or first_edge <= release:
        raise ValueError(f"first edge {first_edge:.4e} s is not after the release {release:.4e} s")
    launching = rises[(rises > release) & (rises < first_edge)]
    if not len(launching):
        raise ValueError("no reference edge between the release and the first edge")
    if rises.max() < first_edge:
        raise ValueError("the reference clock stops before the first edge")
    return Start(index=len(launching), latency=float(first_edge - launching[-1]), first_edge=float(first_edge))


def first_rise(time, signal, level, after):
    rises = crossings(time, signal, level, 1)
    rises = rises[rises > after]
    if not len(rises):
        raise ValueError(f"no rising edge through {level:.3g} after {after:.4e} s")
    return float(rises[0])


@dataclass(frozen=True)
class Pulses:
    shortest_width: float   # shortest high or low interval between crossings
    shortest_cycle: float   # shortest rise-to-rise or fall-to-fall interval


def pulses(time, signal, level, after, until):
    """Shortest pulse of a running clock between two instants.

    Intervals cut by after or until are left out, since they are not whole pulses.
    """
    if until <= after:
        raise ValueError("the window is empty")
    edges = crossings(time, signal, level, 0)
    edges = edges[(edges > after) & (edges < until)]
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} crossings between {after:.4e} and {until:.4e} s")
    return Pulses(shortest_width=float(np.diff(edges).min()), shortest_cycle=float((edges[2:] - edges[:-2]).min()))


def _waveform(time, signal):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError("time and signal must be equal one-dimensional arrays of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, signal


# ONE RELEASE POSITION

@dataclass
class Position:
    corner: str
    release: float              # rst at the divider pins through half the supply
    offset: float               # release after the last ckf rising edge before it
    offset_ck: float            # the same after the last ck rising edge, for the prescaler
    starts: dict                # clock -> Start
    shortest: dict              # clock -> Pulses


def measure_position(time, columns, corner):
    """Figures of one release position from the columns of the waveform file, in COLUMNS order."""
    vdd = VDD[corner]
    signals = dict(zip(COLUMNS, columns))
    release = release_instant(time, signals["rst"], vdd)
    rises = {name: crossings(time, signals[name], 0.0, 1) for name in ("ck", "ckf")}
    before = {name: rises[name][rises[name] <= release] for name in rises}
    if not (len(before["ck"]) and len(before["ckf"])):
        raise ValueError("no ck or ckf edge before the release")
    starts, shortest = {}, {}
    for name, (period, reference) in CLOCKS.items():
        level = vdd / 2 if name == "wclk" else 0.0
        after = release
        if name == "wclk":
            # wclk sits high in reset and falls first, as ck168 starts
            after = crossings(time, signals[name], level, -1)
            after = after[after > release]
            if not len(after):
                raise ValueError("wclk never falls after the release")
            after = after[0]
        first = first_rise(time, signals[name], level, after)
        starts[name] = start_edge(rises[reference], release, first)
        if name in RUNT_CHECKED:
            shortest[name] = pulses(time, signals[name], level, release, time[-1])
    return Position(corner=corner, release=release, offset=float(release - before["ckf"][-1]),
                    offset_ck=float(release - before["ck"][-1]), starts=starts, shortest=shortest)


def read_position(path, corner):
    time, data = measure.read_wrdata(path, 2 * len(COLUMNS))
    return measure_position(time, data.T, corner)


# CHECKS

def position_failures(position, reference):
    """Reasons a position fails, against the reference start of each clock (index, latency).

    A release inside a divider's sampling window is taken one edge later. That is a pass as long as
    every clock of the divider chain moves by that one edge together, because the chain then starts
    in step and only its latency moves by one period.
    """
    reasons = []
    late = {name: start.index - reference[name][0] for name, start in position.starts.items()}
    for name, start in position.starts.items():
        index, latency = reference[name]
        if late[name] not in (0, 1):
            reasons.append(f"{name} starts on edge {start.index}, not {index} or {index + 1}")
        elif abs(start.latency - latency) > LATENCY_TOLERANCE:
            reasons.append(f"{name} latency {start.latency * 1e12:.1f} ps, not {latency * 1e12:.1f} ps")
    chain = {late[name] for name in position.starts if CLOCKS[name][1] == "ckf"}
    if len(chain) > 1:
        reasons.append("the dividers on ckf do not start on one edge")
    for name, found in position.shortest.items():
        period = CLOCKS[name][0]
        if found.shortest_width < period / 4 or found.shortest_cycle < period / 2:
            reasons.append(f"{name} pulse of {found.shortest_width * 1e12:.1f} ps")
    return reasons


def in_step(position, reference):
    """Whether the divided clocks keep their start edges and latencies relative to ck42's start."""
    base = position.starts["ck42"].index - reference["ck42"][0]
    for name, start in position.starts.items():
        if CLOCKS[name][1] != "ckf":
            continue
        index, latency = reference[name]
        if start.index - base != index or abs(start.latency - latency) > LATENCY_TOLERANCE:
            return False
    return True


def reference_starts(positions):
    """Most common start index of each clock over the positions, and the median latency on it."""
    if not positions:
        raise ValueError("no positions")
    reference = {}
    for name in CLOCKS:
        indices = [p.starts[name].index for p in positions]
        values, counts = np.unique(indices, return_counts=True)
        index = int(values[np.argmax(counts)])
        latency = float(np.median([p.starts[name].latency for p in positions if p.starts[name].index == index]))
        reference[name] = (index, latency)
    return reference


# RUNNING

def run_position(corner, release, folder, cell="circuits/div2.sp"):
    """One ngspice run through benches/ngrun; returns the waveform path or raises with the reason."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.sp"
    deck.write_text(sweep_deck(release, cell=cell))
    result = subprocess.run([str(NGRUN), corner, str(deck), str(folder)], cwd=ROOT, capture_output=True, text=True)
    log = folder / "run.log"
    text = log.read_text(errors="replace").lower() if log.is_file() else ""
    faults = [line for line in text.splitlines() if line.strip().startswith(LOG_ERRORS)]
    if result.returncode or faults:
        raise RuntimeError(f"{corner} release {release * 1e9:.3f} ns: ngspice failed "
                           f"({(result.stderr.strip() or '; '.join(faults))[:200]})")
    waveform = folder / "sweep.txt"
    if not waveform.is_file():
        raise RuntimeError(f"{corner} release {release * 1e9:.3f} ns: no waveform in {folder}")
    return waveform


def sweep(corners, folder, workers=2, cell="circuits/div2.sp"):
    jobs = [(corner, k, release) for corner in corners for k, release in enumerate(release_times())]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(corner, k): pool.submit(run_position, corner, release, Path(folder) / f"{corner}_{k}", cell)
                   for corner, k, release in jobs}
    outcome = {}
    for (corner, k), future in futures.items():
        try:
            outcome[corner, k] = read_position(future.result(), corner)
        except (RuntimeError, ValueError) as fault:
            outcome[corner, k] = str(fault)
    return outcome


# SAMPLING POINT

def sampled_late(position, reference):
    return position.starts["ck42"].index > reference["ck42"][0]


def bracket(outcome, corner):
    """Source release times of adjacent positions where ck42 goes from the common start to one edge later."""
    measured = {k: outcome[corner, k] for k in range(POSITIONS) if isinstance(outcome[corner, k], Position)}
    if len(measured) < POSITIONS:
        return None
    reference = reference_starts(list(measured.values()))
    times = release_times()
    for k in range(POSITIONS - 1):
        if not sampled_late(measured[k], reference) and sampled_late(measured[k + 1], reference):
            return times[k], times[k + 1], reference
    # The first position is then the one after the last, a period later
    if not sampled_late(measured[POSITIONS - 1], reference) and sampled_late(measured[0], reference):
        return times[-1], times[0] + CLOCK_PERIOD, reference
    return None


def find_sampling_point(corner, early, late, reference, folder, steps=4, cell="circuits/div2.sp"):
    """Bisect the source release time between a release taken on time and one taken an edge later.

    Returns the two closest positions found, each as its time before the next ckf rising edge.
    """
    on_time = late_found = None
    for step in range(steps):
        middle = (early + late) / 2
        found = read_position(run_position(corner, middle, Path(folder) / f"{corner}_bisect{step}", cell), corner)
        if sampled_late(found, reference):
            late, late_found = middle, found
        else:
            early, on_time = middle, found
    return on_time, late_found


def report(outcome, corners, command, source, sampling=None):
    lines = [f"Generated by `{command}`; {source}.", ""]
    lines += [
        f"The host's rst is released at {POSITIONS} instants {RELEASE_STEP * 1e12:.0f} ps apart, over one period of ckf "
        "at full speed, in the clock path from the bench clock to wclk.",
        "Offsets give the release (rst at half the supply at the divider pins) after the last rising edge of ckf "
        "and of ck, in ps.",
        "Index counts the rising edges of ck (for b) or ckf (for the others) after the release, up to the edge "
        "that launches the clock's first rising edge, and latency is the time from that edge, in ps.",
        "Shortest is the shortest high or low pulse after the release, in ps.",
        "A position passes when every clock starts on the index common to the corner's positions, or on the next "
        "edge when the release falls inside the sampling window and every divider on ckf moves with it, with "
        f"the common latency (within {LATENCY_TOLERANCE * 1e12:.0f} ps), and no pulse of ck42, ck84, ck168 or wclk "
        "is shorter than a quarter of its period, nor a cycle shorter than half of it.",
        "In step means that ck84, ck168 and wclk keep their start edges and latencies relative to ck42's start.",
    ]
    lines.append("")
    header = f"{'corner':6} {'pos':>3} {'ckf offset':>10} {'ck offset':>9} " + " ".join(f"{name + ' idx/lat ps':>15}" for name in CLOCKS)
    header += " " + " ".join(f"{name + ' shortest':>15}" for name in RUNT_CHECKED) + "  in step  result"
    lines.append(header)
    failures = 0
    summary = []
    for corner in corners:
        measured = [outcome[corner, k] for k in range(POSITIONS) if isinstance(outcome[corner, k], Position)]
        reference = reference_starts(measured) if measured else None
        corner_failures = 0
        for k in range(POSITIONS):
            found = outcome[corner, k]
            if not isinstance(found, Position):
                lines.append(f"{corner:6} {k:>3} FAIL {found}")
                corner_failures += 1
                continue
            reasons = position_failures(found, reference)
            row = f"{corner:6} {k:>3} {found.offset * 1e12:10.1f} {found.offset_ck * 1e12:9.1f} "
            row += " ".join(f"{s.index:>6d}/{s.latency * 1e12:6.1f}".rjust(15) for s in found.starts.values())
            row += " " + " ".join(f"{found.shortest[name].shortest_width * 1e12:15.1f}" for name in RUNT_CHECKED)
            row += f"  {'yes' if in_step(found, reference) else 'no':7}"
            row += "  PASS" if not reasons else "  FAIL " + "; ".join(reasons)
            lines.append(row)
            corner_failures += bool(reasons)
        failures += corner_failures
        if reference:
            starts = ", ".join(f"{name} edge {index} + {latency * 1e12:.1f} ps" for name, (index, latency) in reference.items())
            steps = sum(in_step(position, reference) for position in measured)
            summary.append(f"{corner}: {POSITIONS - corner_failures} of {POSITIONS} positions pass and {steps} are in step; "
                           f"first rising edges at {starts}.")
            found = (sampling or {}).get(corner)
            if isinstance(found, tuple) and all(found):
                before = [CLOCK_PERIOD - position.offset for position in found]
                summary.append(f"{corner}: rst reaching half the supply {before[0] * 1e12:.1f} ps before a ckf rising edge is "
                               f"taken on that edge, {before[1] * 1e12:.1f} ps before it on the next one.")
            elif found:
                summary.append(f"{corner}: sampling point not found ({found}).")
        else:
            summary.append(f"{corner}: no position could be measured.")
    lines += ["", "Summary"] + summary
    total = POSITIONS * len(corners)
    lines.append(f"{'PASS' if not failures else 'FAIL'}: {total - failures} of {total} positions pass.")
    return "\n".join(lines) + "\n", failures


def judge_folder(corners, folder, command, when):
    """Report from the waveforms of an earlier sweep, the bisection runs included."""
    outcome, sampling = {}, {}
    for corner in corners:
        for k in range(POSITIONS):
            try:
                outcome[corner, k] = read_position(Path(folder) / f"{corner}_{k}" / "sweep.txt", corner)
            except (OSError, ValueError) as fault:
                outcome[corner, k] = str(fault)
        measured = [outcome[corner, k] for k in range(POSITIONS) if isinstance(outcome[corner, k], Position)]
        bisected = sorted(Path(folder).glob(f"{corner}_bisect*/sweep.txt"))
        if not measured or not bisected:
            sampling[corner] = "no bisection runs in the folder"
            continue
        reference = reference_starts(measured)
        found = [read_position(path, corner) for path in bisected]
        on_time = [p for p in found if not sampled_late(p, reference)]
        late = [p for p in found if sampled_late(p, reference)]
        sampling[corner] = (max(on_time, key=lambda p: p.release) if on_time else None,
                            min(late, key=lambda p: p.release) if late else None)
    source = f"schematic (transistors), waveforms of the runs made at {when}, judged again"
    return report(outcome, corners, command, source, sampling)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--run", default="build/reset-sweep", help="run folder")
    parser.add_argument("--out", help="results file")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--cell", default="circuits/div2.sp",
                        help="file of div2 (the prescaler), to compare another version")
    parser.add_argument("--command", default="make reset-sweep", help="command named in the results file")
    parser.add_argument("--judge-only", metavar="WHEN",
                        help="judge the waveforms already in the run folder, made at WHEN, without running ngspice")
    args = parser.parse_args(argv)
    if args.judge_only:
        text, failures = judge_folder(args.corners, ROOT / args.run, args.command, args.judge_only)
        if args.out:
            Path(args.out).write_text(text)
        print(text, end="")
        return 1 if failures else 0
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("clocksweep: PDK_ROOT is not set")
    outcome = sweep(args.corners, ROOT / args.run, workers=args.workers, cell=args.cell)

    # Bisect the release between the last position taken on time and the first one taken late
    sampling = {}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {}
        for corner in args.corners:
            found = bracket(outcome, corner)
            if found is None:
                sampling[corner] = "no position taken one edge late"
                continue
            early, late, reference = found
            futures[corner] = pool.submit(find_sampling_point, corner, early, late, reference, ROOT / args.run, cell=args.cell)
    for corner, future in futures.items():
        try:
            sampling[corner] = future.result()
        except (RuntimeError, ValueError) as fault:
            sampling[corner] = str(fault)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode != 0
    source = (f"schematic (transistors), working tree of {datetime.date.today().isoformat()} on commit "
              f"{commit.stdout.strip() or 'unknown'}{' with local changes' if dirty else ''}")
    text, failures = report(outcome, args.corners, args.command, source, sampling)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
