import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lanedriver import benchclock, clockloads, measure

# First rising midpoint of the bench clock
CLOCK_FIRST_RISE = 0.1075e-9

ROOT = Path(__file__).resolve().parent.parent
NGRUN = ROOT / "benches" / "ngrun"

PERIOD = 80e-12                   # input clock, 12.5 GHz
POSITIONS = 8
CORNERS = ("tt", "ss", "ff")
PARALLEL_RUNS = 2
RUN_TIMEOUT = 1800                # seconds of wall clock a run, a hung run fails

# SCHEDULE
RELEASE = 2.05e-9
HALF_ON = 4.0e-9
HALF_OFF = 8.0e-9
HALF_EDGE = 20e-12
STOP = 12.0e-9
STEP = 1e-12
# First wclk rise after each of these times, one a speed, each well after the change before it
LATENCY_FROM = {"full": 3.2e-9, "half": 6.4e-9, "full again": 10.4e-9}
CKF_WINDOW = (3.0e-9, STOP)
COUNT_WINDOW = (3.0e-9, 11.6e-9)
# ckf periods of each speed, away from both changes
SPEED_WINDOWS = {"full": (3.0e-9, 3.9e-9), "half": (5.5e-9, 7.9e-9), "full again": (9.5e-9, STOP)}
SPEED_PERIODS = {"full": PERIOD, "half": 2 * PERIOD, "full again": PERIOD}

# LIMITS
GAP_LIMIT = 2 * PERIOD
RUNT_LIMIT = PERIOD / 2
# A steady full-speed phase is itself 40 ps within the path's duty-cycle error, which this allows
RUNT_ALLOWANCE = 1e-12
LATENCY_TOLERANCE = 2e-12
# The select is sampled on the prescaler's falling edge, so a change lands on one of two prescaler
# periods as the half edge moves over an input period. A change to half speed one period later
# leaves the dividers one ckf edge ahead, and one back to full speed one period later leaves them one
# behind. The rising and falling half edges find that boundary a few ps apart, so between them the
# round trip keeps one count. Such a whole-count step is no fault of the clock path, and it is
# reported as STEP rather than PASS. Before the first change nothing may move.
STEPS = {"half": 2 * PERIOD, "full again": PERIOD}
PERIOD_TOLERANCE = 0.05

COLUMNS = ["ckfp", "ckfn", "wclk", "half"]


# MEASUREMENTS

def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be one-dimensional and of one length")
    if time.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    return time, signal


def crossings(time, signal, level=0.0):
    """Times where signal crosses level, linearly interpolated, and +1 (rising) or -1 (falling)."""
    time, signal = _checked(time, signal)
    above = signal - level >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    before, after = signal[index] - level, signal[index + 1] - level
    times = time[index] - before * (time[index + 1] - time[index]) / (after - before)
    return times, np.where(after > before, 1, -1)


def _window(start, stop, time):
    if not stop > start:
        raise ValueError(f"empty window {start:.4e} to {stop:.4e}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} lies outside the waveform "
                         f"({time[0]:.4e} to {time[-1]:.4e})")


def phases(time, signal, start, stop, level=0.0):
    """Levels held inside the window, as (start, length, sign) of each interval between crossings.

    The first and last intervals are cut by the window, so a clock that stops shows as a long one.
    """
    time, signal = _checked(time, signal)
    _window(start, stop, time)
    times, directions = crossings(time, signal, level)
    keep = (times > start) & (times < stop)
    times, directions = times[keep], directions[keep]
    bounds = np.concatenate([[start], times, [stop]])
    signs = np.concatenate([-directions, [directions[-1]]]) if times.size else [np.sign(signal[-1] - level)]
    return [(float(a), float(b - a), int(s)) for a, b, s in zip(bounds[:-1], bounds[1:], signs)]


def longest_gap(time, signal, start, stop, level=0.0):
    """Longest time without a crossing inside the window, the window's ends included."""
    return max(length for _, length, _ in phases(time, signal, start, stop, level))


def shortest_pulse(time, signal, start, stop, level=0.0):
    """Shortest whole high or low phase inside the window."""
    whole = phases(time, signal, start, stop, level)[1:-1]
    if not whole:
        raise ValueError(f"no whole pulse between {start:.4e} and {stop:.4e}")
    return min(length for _, length, _ in whole)


def rising_edges(time, signal, level, start, stop):
    time, signal = _checked(time, signal)
    _window(start, stop, time)
    times, directions = crossings(time, signal, level)
    return int(np.count_nonzero((directions > 0) & (times >= start) & (times < stop)))


def first_rise(time, signal, level, after):
    time, signal = _checked(time, signal)
    _window(after, time[-1], time)
    times, directions = crossings(time, signal, level)
    later = times[(directions > 0) & (times > after)]
    if not later.size:
        raise ValueError(f"no rise through {level:.3f} after {after:.4e}")
    return float(later[0])


def mean_period(time, signal, start, stop, level=0.0):
    time, signal = _checked(time, signal)
    _window(start, stop, time)
    times, directions = crossings(time, signal, level)
    rises = times[(directions > 0) & (times >= start) & (times < stop)]
    if rises.size < 3:
        raise ValueError(f"{rises.size} rises between {start:.4e} and {stop:.4e}, need 3")
    return float(np.mean(np.diff(rises)))


# DECK

def offset(index):
    return index * PERIOD / POSITIONS


def sweep_deck(index, waveform="sweep.txt"):
    """Clock path to wclk, switched full to half to full with both half edges moved by offset(index)."""
    rise = HALF_ON + offset(index)
    fall = HALF_OFF + offset(index)
    lines = [
        f"rate change sweep, clock path to wclk, half edges {offset(index) * 1e12:.1f} ps late",
        ".include corner.spice",
        ".include circuits/bias.sp",
        ".include circuits/clk_in.sp",
        ".include circuits/rate_mux.sp",
        ".include circuits/div2.sp",
        ".include circuits/div2_medium.sp",
        ".include circuits/div2_slow.sp",
        ".include circuits/cml2cmos.sp",
        "",
        ".param period=80p",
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
        "* HOST CONTROLS THROUGH 200 OHM, HALF ASYNCHRONOUS TO THE CLOCK",
        f"Vrst rstsrc 0 pwl(0 {{vdd}} {RELEASE:.6e} {{vdd}} {RELEASE + 20e-12:.6e} 0)",
        "Rrst rstsrc rst 200",
        f"Vhalf halfsrc 0 pwl(0 0 {rise:.6e} 0 {rise + HALF_EDGE:.6e} {{vdd}} "
        f"{fall:.6e} {{vdd}} {fall + HALF_EDGE:.6e} 0)",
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
        "* LOADS",
        *clockloads.CELL_LOADS,
        "* Sixteen flip-flop clock pins (0.5 fF each) as inverter gates, plus 20 fF of logic and wire.",
        "Nflopn flopn wclk 0 0 nmos_lvt l=21n nfin=64",
        "Nflopp flopn wclk vdd vdd pmos_lvt l=21n nfin=64",
        "Clogic wclk 0 20f",
        "",
        "* The bias nets start near their operating point, so the replica loop settles before reset",
        ".ic v(vbcs)=0.43 v(vbref)=0.55",
        ".options klu",
        ".save " + " ".join(f"v({name})" for name in COLUMNS),
        f".tran {STEP:.0e} {STOP:.6e}",
        ".control",
        "run",
        f"wrdata {waveform} " + " ".join(f"v({name})" for name in COLUMNS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ONE POSITION

@dataclass
class Position:
    corner: str
    index: int
    gap: float = float("nan")
    pulse: float = float("nan")
    rises: int = -1
    latency: dict = field(default_factory=dict)
    periods: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)  # run failures and failed checks
    shifts: dict = field(default_factory=dict)    # latency against position 0
    steps: list = field(default_factory=list)     # speeds whose wclk moved by one divider count

    @property
    def passed(self):
        return not self.problems

    @property
    def verdict(self):
        return "FAIL" if self.problems else "STEP" if self.steps else "PASS"


def read_vdd(rundir):
    for line in (Path(rundir) / "corner.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise ValueError(f"{rundir}/corner.spice gives no vdd")


def measure_position(position, time, values, vdd):
    ckf = values[:, 0] - values[:, 1]
    wclk = values[:, 2]
    position.gap = longest_gap(time, ckf, *CKF_WINDOW)
    position.pulse = shortest_pulse(time, ckf, *CKF_WINDOW)
    position.rises = rising_edges(time, wclk, vdd / 2, *COUNT_WINDOW)
    position.latency = {speed: first_rise(time, wclk, vdd / 2, after) for speed, after in LATENCY_FROM.items()}
    position.periods = {speed: mean_period(time, ckf, *window) for speed, window in SPEED_WINDOWS.items()}

    if position.gap > GAP_LIMIT:
        position.problems.append(f"ckf gap {position.gap * 1e12:.1f} ps")
    if position.pulse < RUNT_LIMIT - RUNT_ALLOWANCE:
        position.problems.append(f"ckf pulse {position.pulse * 1e12:.1f} ps")
    for speed, period in position.periods.items():
        if abs(period / SPEED_PERIODS[speed] - 1) > PERIOD_TOLERANCE:
            position.problems.append(f"ckf period {period * 1e12:.1f} ps in {speed} speed")


def compare(positions):
    """Edge count and latency of each position against position 0 of its corner."""
    reference = positions[0]
    for position in positions:
        if not reference.latency or not position.latency:
            if position is not reference and position.passed:
                position.problems.append("no position-0 reference")
            continue
        position.shifts = {speed: position.latency[speed] - reference.latency[speed] for speed in LATENCY_FROM}
        for speed, shift in position.shifts.items():
            if abs(shift) <= LATENCY_TOLERANCE:
                continue
            if speed in STEPS and abs(abs(shift) - STEPS[speed]) <= LATENCY_TOLERANCE:
                position.steps.append(speed)
                continue
            position.problems.append(f"wclk latency {shift * 1e12:+.1f} ps in {speed} speed")
        if position.rises != reference.rises:
            position.problems.append(f"{position.rises} wclk rises against {reference.rises}")


def run_position(corner, index, folder):
    rundir = Path(folder) / f"{corner}.{index}"
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir.parent / f"sweep_{corner}_{index}.sp"
    deck.write_text(sweep_deck(index))
    waveform = rundir / "sweep.txt"
    if waveform.exists():
        waveform.unlink()
    position = Position(corner, index)
    try:
        done = subprocess.run([str(NGRUN), corner, str(deck), str(rundir)], cwd=ROOT, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        position.problems.append(f"ngspice ran over {RUN_TIMEOUT} s")
        return position
    if done.returncode != 0:
        reason = (done.stderr.strip().splitlines() or ["no message"])[-1]
        position.problems.append(f"ngspice failed ({reason})")
        return position
    try:
        time, values = measure.read_wrdata(waveform, 2 * len(COLUMNS))
        if time[-1] < STOP * (1 - 1e-6):
            raise ValueError(f"the run stops at {time[-1]:.4e} s")
        measure_position(position, time, values, read_vdd(rundir))
    except ValueError as error:
        position.problems.append(f"no figures: {error}")
    return position


# REPORT

def line(position):
    delays = " ".join(f"{position.shifts.get(speed, float('nan')) * 1e12:+7.1f}" for speed in LATENCY_FROM)
    notes = "; ".join(position.problems) if position.problems else ", ".join(position.steps)
    half = position.periods.get("half", float("nan"))
    return (f"{position.corner:6s} {position.index:3d} {offset(position.index) * 1e12:9.1f} "
            f"{position.gap * 1e12:8.1f} {position.pulse * 1e12:8.1f} {half * 1e12:9.1f} {position.rises:6d} "
            f"{delays}  {position.verdict} {notes}".rstrip())


def report(results, command, source):
    speeds = ", ".join(f"{t * 1e9:.1f} ns ({speed})" for speed, t in LATENCY_FROM.items())
    rows = [
        f"Generated by `{command}` (lanedriver/ratesweep.py), do not edit.",
        f"Schematic (transistors), {source}.",
        f"Clock path from the bench clock to wclk, switched to half speed at {HALF_ON * 1e9:.3f} ns and back at "
        f"{HALF_OFF * 1e9:.3f} ns plus the offset, which moves both half edges.",
        f"FAIL: a ckf gap over {GAP_LIMIT * 1e12:.0f} ps, a ckf pulse under {RUNT_LIMIT * 1e12:.0f} ps "
        f"(less {RUNT_ALLOWANCE * 1e12:.0f} ps of duty-cycle error), a ckf period off its speed's by over "
        f"{PERIOD_TOLERANCE:.0%}, a count of wclk rises in {COUNT_WINDOW[0] * 1e9:.1f} to "
        f"{COUNT_WINDOW[1] * 1e9:.1f} ns other than position 0's, or a wclk latency off position 0's by over "
        f"{LATENCY_TOLERANCE * 1e12:.0f} ps.",
        "STEP: the latency moved by exactly one divider count, "
        + " or ".join(f"{step * 1e12:.0f} ps in {speed} speed" for speed, step in STEPS.items())
        + ", where the select was sampled one prescaler period later or earlier.",
        f"Latency is the first wclk rise after {speeds}, against position 0.",
        "",
        "corner pos offset_ps   gap_ps pulse_ps  half_ps  rises  latency shift ps (full, half, full)  verdict",
    ]
    rows += [line(position) for position in results]
    rows.append("")
    corners = sorted({p.corner for p in results}, key=CORNERS.index)
    for corner in corners + [None]:
        mine = [p for p in results if corner in (None, p.corner)]
        measured = [p for p in mine if not np.isnan(p.gap)]
        worst = (f", longest gap {max(p.gap for p in measured) * 1e12:.1f} ps, shortest pulse "
                 f"{min(p.pulse for p in measured) * 1e12:.1f} ps" if measured else "")
        counts = ", ".join(f"{sum(p.verdict == v for p in mine)} {v}" for v in ("PASS", "STEP", "FAIL"))
        rows.append(f"Summary {corner or 'all corners'}: {counts} of {len(mine)} positions{worst}.")
    return "\n".join(rows) + "\n"


def source_name():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    return f"working tree of {datetime.date.today().isoformat()} on commit {commit}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--folder", default="build/rate-sweep")
    parser.add_argument("--out", default="doc/results/rate_change_sweep.txt")
    parser.add_argument("--jobs", type=int, default=PARALLEL_RUNS)
    parser.add_argument("--command", default="make rate-sweep")
    args = parser.parse_args()
    if not 1 <= args.jobs <= PARALLEL_RUNS:
        parser.error(f"--jobs must be 1 to {PARALLEL_RUNS}")

    cases = [(corner, index) for corner in args.corners for index in range(POSITIONS)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: run_position(*case, args.folder), cases))
    for corner in args.corners:
        compare([p for p in results if p.corner == corner])

    text = report(results, args.command, source_name())
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0 if all(p.passed for p in results) else 1


if __name__ == "__main__":
    sys.exit(main())
