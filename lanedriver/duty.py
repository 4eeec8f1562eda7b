import argparse
import datetime
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lanedriver.measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent

UI = 40e-12
PERIOD = 2 * UI
ALLOWANCE = 0.1 * UI  # duty-cycle error of the eye budget
DAC_SHARE = 0.8e-12  # the offset DAC's share, as first estimated
CODES = (-31, 0, 31)
RATIOS = {1: 0, 2: 7}  # ratio and its post enables
CORNERS = ("tt", "ss", "ff")
WIRESCALES = (1, 2)

FIRST_EDGE = 200e-12
EDGE = 10e-12  # source ramp, 0 to 100 %, behind 50 ohm
PERIODS = 16
SETTLE = 400e-12  # the duty cycle holds to 0.002 ps from 400 ps on at tt
STEP = 0.5e-12  # within 0.003 ps of a 0.25 ps step at tt
MIN_PERIODS = 4
CELLS = ("predriver.sp", "predriver_post.sp", "predriver_last.sp", "slice.sp", "slice_main.sp", "offset_dac.sp",
         "tap_dac.sp", "cmos_inv.sp", "bias.sp", "bias_replica.sp", "slice_reference.sp", "levels/driver.sp")
SAVED = ("v(txp)", "v(txn)", "v(xdrv.main2p)", "v(xdrv.main2n)", "v(xdrv.post2p)", "v(xdrv.post2n)")


@dataclass(frozen=True)
class DutyCycle:
    high: float  # s, mean time above level
    low: float  # s, mean time below level
    level: float  # V, the slicing level used
    periods: int

    @property
    def error(self):
        """Half the difference of high and low time, so a 1010 pattern with a high bit of UI + e gives e."""
        return (self.high - self.low) / 2


# CROSSINGS

def crossings(time, value, level):
    """Rising and falling crossings of level, each interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")

    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    before, after = value[change], value[change + 1]
    times = time[change] + (level - before) / (after - before) * (time[change + 1] - time[change])
    return times[above[change + 1]], times[~above[change + 1]]


def _alternating(rises, falls):
    """Crossing times in order with their direction (+1 rising, -1 falling); raises unless they alternate."""
    times = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(rises.size), -np.ones(falls.size)])
    order = np.argsort(times, kind="stable")
    times, signs = times[order], signs[order]
    if np.any(signs[1:] == signs[:-1]):
        raise ValueError("crossings do not alternate between rising and falling")
    return times, signs


def _intervals(time, value, level):
    rises, falls = crossings(time, value, level)
    times, signs = _alternating(rises, falls)
    widths = np.diff(times)
    return times, widths[signs[:-1] > 0], widths[signs[:-1] < 0]


# DUTY CYCLE

def settled_level(time, value):
    """Midpoint of the settled highs and lows: the mean of each bit's extreme, high and low bits apart.

    The bits are found at the waveform's time mean first.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    mean = np.trapezoid(value, time) / (time[-1] - time[0]) if time.size > 1 else np.nan
    times, _, _ = _intervals(time, value, mean)
    if times.size < 2 * MIN_PERIODS + 1:
        raise ValueError(f"{times.size} crossings of the mean, need at least {2 * MIN_PERIODS + 1}")
    highs, lows = [], []
    for start, stop in zip(times[:-1], times[1:]):
        inside = value[(time > start) & (time < stop)]
        if inside.size == 0:
            raise ValueError("a bit holds no sample")
        if inside.mean() > mean:
            highs.append(inside.max())
        else:
            lows.append(inside.min())
    return (np.mean(highs) + np.mean(lows)) / 2


def duty_cycle(time, value, level=None, period=None):
    """High and low time of a square wave at level (default: settled_level) over whole periods.

    The first and last partial bits are dropped. With period given, a mean period more than 5 %
    away from it raises, so a waveform at the wrong rate is never measured.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if level is None:
        level = settled_level(time, value)
    times, highs, lows = _intervals(time, value, level)
    count = min(highs.size, lows.size)
    if count < MIN_PERIODS:
        raise ValueError(f"{count} whole periods at {level:.4g} V, need at least {MIN_PERIODS}")
    highs, lows = highs[:count], lows[:count]

    measured = highs.mean() + lows.mean()
    if period is not None and abs(measured - period) > 0.05 * period:
        raise ValueError(f"mean period {measured * 1e12:.2f} ps, expected {period * 1e12:.2f} ps")
    if np.ptp(highs) > 0.25 * measured or np.ptp(lows) > 0.25 * measured:
        raise ValueError("high or low times scatter by more than a quarter period")
    return DutyCycle(high=highs.mean(), low=lows.mean(), level=level, periods=count)


# BENCH DECK

def _square(start, first, second, periods):
    points = [f"0 {first}"]
    for index in range(2 * periods):
        edge = start + index * UI
        before, after = (first, second) if index % 2 == 0 else (second, first)
        points += [f"{edge - EDGE / 2:.4e} {before}", f"{edge + EDGE / 2:.4e} {after}"]
    return "pwl(" + " ".join(points) + ")"


def deck(periods=PERIODS, step=STEP, circuits="circuits"):
    """The driver level with its bias, fed a 1010 pattern, one transient for each ratio and code."""
    stop = FIRST_EDGE + (2 * periods + 1) * UI
    lines = [
        "offset DAC duty-cycle bench", ".include corner.spice",
        *(f".include {circuits}/{cell}" for cell in CELLS), "",
        ".param posts=0 offc=0 tapc=0",
        ".param vh={vdd} vl={vdd-0.3*vdd/0.7}", "",
        "* BIAS", "Iref vdd iref 100u", "Xbias vdd 0 iref vbcsclock vbref bias",
        "Xreplica vdd 0 vbref vbcs bias_replica", "Xslicereference vdd 0 iref vbslice slice_reference", "",
        "* SUPPLY", "Vdd vdd 0 {vdd}", "",
        "* DATA",
        "* 1010 at 25 Gb/s with 10 ps source edges behind 50 ohm. The post stream is the main stream",
        "* one UI later.",
    ]
    for stream, start in (("main", FIRST_EDGE), ("post", FIRST_EDGE + UI)):
        lines += [f"V{stream}p {stream}psrc 0 {_square(start, '{vl}', '{vh}', periods)}",
                  f"V{stream}n {stream}nsrc 0 {_square(start, '{vh}', '{vl}', periods)}",
                  f"R{stream}p {stream}psrc {stream}p 50", f"R{stream}n {stream}nsrc {stream}n 50"]
    lines += ["", "* CONTROLS", "Vlow low 0 0", "Vidle idle 0 0"]
    for bit in range(3, -1, -1):
        lines.append(f"Vpost{bit} post{bit} 0 {{vdd*(floor(posts/{2 ** bit})-2*floor(posts/{2 ** (bit + 1)}))}}")
    for name, code in (("off", "offc"), ("tap", "tapc")):
        lines.append(f"V{name}5 {name}5 0 {{{code} < 0 ? vdd : 0}}")
        for bit in range(4, -1, -1):
            lines.append(f"V{name}{bit} {name}{bit} 0 "
                         f"{{vdd*(floor(abs({code})/{2 ** bit})-2*floor(abs({code})/{2 ** (bit + 1)}))}}")
    ports = ["vdd", "0", "vbcs", "vbslice", "idle", "mainp", "mainn", "postp", "postn"]
    ports += [f"post{k}" for k in range(3, -1, -1)] + ["low"] * 12
    ports += [f"off{k}" for k in range(5, -1, -1)] + [f"tap{k}" for k in range(5, -1, -1)] + ["txp", "txn"]
    lines += ["", "* DRIVER", "Xdrv " + " ".join(ports) + " driver", "",
              "* PADS AND FAR END", "Cpadp txp 0 150f", "Cpadn txn 0 150f", "Rfarp txp vdd 50", "Rfarn txn vdd 50",
              "", "* Gear integration, as in the driver decks of the blocks bench",
              ".options klu method=gear", f".save {' '.join(SAVED)}", "", ".control"]
    for ratio, posts in RATIOS.items():
        for code in CODES:
            lines += [f"alterparam posts={posts}", f"alterparam offc={code}", "reset",
                      f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", f"wrdata {wave_name(ratio, code)} {' '.join(SAVED)}"]
    lines += ["echo duty bench done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wave_name(ratio, code):
    return f"pad_ratio{ratio}_code{code}.txt"


# RUNS

@dataclass(frozen=True)
class Case:
    corner: str
    wirescale: int
    ratio: int
    code: int
    midpoint: DutyCycle  # at the settled midpoint
    zero: DutyCycle  # at zero differential


def measure_wave(path, stop=None):
    """Duty cycle of the differential pad at the settled midpoint and at zero; stop is the run's end time."""
    time, values = read_wrdata(path, 2 * len(SAVED))
    if stop is not None and time[-1] < stop - 1e-12:
        raise ValueError(f"{path}: ends at {time[-1] * 1e12:.1f} ps, the run at {stop * 1e12:.1f} ps")
    window = time >= FIRST_EDGE + SETTLE
    if np.count_nonzero(window) < 100:
        raise ValueError(f"{path}: {np.count_nonzero(window)} samples after settling")
    time, pad = time[window], values[window, 0] - values[window, 1]
    return duty_cycle(time, pad, period=PERIOD), duty_cycle(time, pad, level=0.0, period=PERIOD)


def snapshot(folder):
    """Copies the driver's cells into folder/circuits; returns those that differ from the commit."""
    target = Path(folder) / "circuits"
    for cell in CELLS:
        (target / cell).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / "circuits" / cell, target / cell)
    status = subprocess.run(["git", "status", "--porcelain", "--", *(f"circuits/{cell}" for cell in CELLS)],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    return target, sorted(line[3:] for line in status.stdout.splitlines())


def run_corner(corner, wirescale, folder, circuits):
    rundir = Path(folder) / f"{corner}_w{wirescale}"
    rundir.mkdir(parents=True, exist_ok=True)
    deckfile = rundir / "duty.sp"
    deckfile.write_text(deck(circuits=circuits))
    # Waveforms of an earlier run must never stand in for a transient that stopped
    for ratio in RATIOS:
        for code in CODES:
            (rundir / wave_name(ratio, code)).unlink(missing_ok=True)
    result = subprocess.run([str(ROOT / "benches/ngrun"), corner, str(deckfile), str(rundir), f"wirescale={wirescale}"],
                            cwd=ROOT, capture_output=True, text=True)
    log = (rundir / "run.log").read_text(errors="replace") if (rundir / "run.log").exists() else ""
    if result.returncode != 0 or "duty bench done" not in log:
        raise RuntimeError(f"{corner} wirescale {wirescale}: ngspice failed in {rundir} "
                           f"(exit {result.returncode}) {result.stderr.strip()[-400:]}")
    cases = []
    for ratio in RATIOS:
        for code in CODES:
            midpoint, zero = measure_wave(rundir / wave_name(ratio, code), stop=FIRST_EDGE + (2 * PERIODS + 1) * UI)
            cases.append(Case(corner, wirescale, ratio, code, midpoint, zero))
    return cases


def report(cases, source, changed=()):
    base = {(c.corner, c.wirescale, c.ratio): c for c in cases if c.code == 0}
    rows = []
    worst = None
    for case in cases:
        reference = base[(case.corner, case.wirescale, case.ratio)]
        move = case.midpoint.error - reference.midpoint.error
        move_zero = case.zero.error - reference.zero.error
        verdict = "PASS" if abs(move) <= ALLOWANCE and abs(move_zero) <= ALLOWANCE else "FAIL"
        if worst is None or abs(move) > abs(worst[0]):
            worst = (move, case)
        rows.append(f"| {case.corner} | {case.wirescale} | {case.ratio} | {case.code:+d}".replace("+0", "0") + " | "
                    f"{case.midpoint.level * 1e3:7.2f} | {case.midpoint.error * 1e12:6.3f} | {move * 1e12:6.3f} | "
                    f"{case.zero.error * 1e12:6.3f} | {move_zero * 1e12:6.3f} | {verdict} |")
    failed = sum(" FAIL |" in row for row in rows)
    largest_zero = max(abs(c.zero.error - base[(c.corner, c.wirescale, c.ratio)].zero.error) for c in cases)
    move, case = worst
    lines = [
        "generated by `make offset-duty`",
        "",
        f"Schematic (transistors with estimated wire loads), working tree of {source}.",
        "The driver's cells were copied from the working tree at the start of the run and every deck",
        "read the copies. Cells that differed from the commit then: "
        f"{', '.join(changed) if changed else 'none'}.",
        "Corners as benches/ngrun sets them: tt (TT, 0.70 V, 25 C), ss (SS, 0.665 V, 125 C, rscale",
        "1.15) and ff (FF, 0.735 V, -40 C, rscale 0.85), each at wire scale 1 and 2.",
        "",
        "Bench: lanedriver/duty.py, the driver level (both pre-driver chains, 12 slices, offset and",
        "tap DACs, bias cell) with 150 fF pads and 50 ohm far ends to vdd, tap code 0, no mismatch.",
        "Main and post streams carry 1010 at 25 Gb/s (12.5 GHz) from bench sources with 10 ps edges",
        f"behind 50 ohm. The first {SETTLE * 1e12:.0f} ps after the first edge are dropped and the whole periods",
        f"that follow are measured ({min(c.midpoint.periods for c in cases)} or more). Ratio 1 has no post slice "
        "enabled, ratio 2 has post",
        f"enables 0 to 2. Transient step {STEP * 1e12:.2g} ps, Gear integration.",
        "",
        "The differential pad (txp - txn) is cut at two levels. Midpoint is the mean of the settled",
        "highs and lows (each bit's extreme, averaged over the high and over the low bits), which",
        "takes out the DC shift that the DAC makes on purpose and is where a receiver with its",
        "offset trimmed slices. Zero is zero differential. The duty error is (high - low)/2 in ps",
        "and move is a code's error minus code 0's at the same corner, wire load and ratio. A case",
        f"passes when both moves are within the 0.1 UI allowance ({ALLOWANCE * 1e12:.1f} ps). The offset DAC was",
        f"first estimated to take {DAC_SHARE * 1e12:.1f} ps of it.",
        "",
        "| Corner | Wire scale | Ratio | Code | Midpoint (mV) | Error, midpoint (ps) | Move, midpoint (ps) "
        "| Error, zero (ps) | Move, zero (ps) | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"Summary: {'PASS' if failed == 0 else 'FAIL'}, {len(rows) - failed} of {len(rows)} cases within "
        f"{ALLOWANCE * 1e12:.1f} ps. Largest move at the midpoint {move * 1e12:+.3f} ps "
        f"({case.corner}, wire scale {case.wirescale}, ratio {case.ratio}, code {case.code:+d}), "
        f"{'within' if abs(move) <= DAC_SHARE else 'over'} the {DAC_SHARE * 1e12:.1f} ps first estimated. "
        f"Largest move at zero differential {largest_zero * 1e12:.3f} ps.",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Pad duty cycle of the driver at the offset DAC's end codes")
    parser.add_argument("--out", default="doc/results/offset_dac_duty.txt")
    parser.add_argument("--folder", default="build/offset-duty")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--wirescales", nargs="+", type=int, default=list(WIRESCALES))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    source = f"{date} on commit {head.stdout.strip() or 'unknown'}"
    # Cells are copied once, so that every run reads the same circuits while the working tree moves
    folder = ROOT / args.folder
    circuits, changed = snapshot(folder)
    points = [(corner, wirescale) for corner in args.corners for wirescale in args.wirescales]
    # At most two ngspice runs at once, because the machine is shared
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(lambda point: run_corner(*point, folder, circuits), points))
    cases = [case for result in results for case in result]

    text = report(cases, source, changed)
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    if "Summary: FAIL" in text:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
