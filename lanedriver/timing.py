import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from lanedriver import benchclock, clockloads, measure

# First rising midpoint of the bench clock
CLOCK_FIRST_RISE = 0.5075e-9

ROOT = Path(__file__).resolve().parent.parent
LIMIT_PS = 8.0
FEED_LIMIT = 0.6  # least 4:2 input margin in ckf periods, against 1.0 when centred


@dataclass(frozen=True)
class Margins:
    setup_ps: float
    hold_ps: float
    transitions: int
    setup_input: str  # input that sets the setup figure
    hold_input: str


# FINAL-STAGE MARGINS

def rising_crossings(time, values):
    """Instants where values cross zero going up, linearly interpolated."""
    below = values[:-1] < 0
    above = values[1:] >= 0
    index = np.nonzero(below & above)[0]
    return _crossing_instants(time, values, index)


def rise_after(time, values, after, period, edges=2, name="ck42"):
    """First rising zero crossing after a time, with the next edges a period apart within 10 %."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError(f"{name} waveform must be two equal one-dimensional arrays")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} waveform holds values that are not finite")
    rises = rising_crossings(time, values)
    rises = rises[rises > after]
    if rises.size < edges:
        raise ValueError(f"{name} has {rises.size} rising edges after {after:.3e} s, so the divider did not start")
    periods = np.diff(rises[:edges])
    if np.any(np.abs(periods - period) > 0.1 * period):
        raise ValueError(f"{name} periods {np.round(periods * 1e12, 1)} ps, not the {period * 1e12:.0f} ps expected")
    return float(rises[0])


def crossings(time, values):
    """Instants where values cross zero in either direction, linearly interpolated."""
    sign = values >= 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    return _crossing_instants(time, values, index)


def _crossing_instants(time, values, index):
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def final_stage_margins(time, inputs, ckf, t_start):
    """Worst setup and hold margins of the inputs against the rising crossings of ckf.

    Every zero crossing of a differential input after t_start is a data transition. Its setup
    margin runs to the next rising ckf crossing and its hold margin from the previous one.
    Transitions after the last rising ckf crossing are left out, because the waveform ends
    before their sampling edge.
    """
    time = np.asarray(time, dtype=float)
    ckf = np.asarray(ckf, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be one-dimensional with at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time must be finite and increasing")
    _check_signal("ckf", ckf, time)
    if not inputs:
        raise ValueError("no inputs given")
    if not time[0] <= t_start < time[-1]:
        raise ValueError(f"t_start {t_start:.4e} s lies outside the waveform")

    # Sampling edges from the last one before t_start
    edges = rising_crossings(time, ckf)
    first = np.searchsorted(edges, t_start, side="right") - 1
    edges = edges[max(first, 0):]
    if edges.size < 2:
        raise ValueError(f"ckf has {edges.size} rising crossings, at least two are needed")

    # A missing or extra clock edge would pass as a wide or narrow margin
    periods = np.diff(edges)
    typical = np.median(periods)
    if np.any(np.abs(periods - typical) > 0.25 * typical):
        raise ValueError(f"ckf periods range from {periods.min():.4e} to {periods.max():.4e} s")

    setup = hold = None
    count = 0
    for name, values in inputs.items():
        values = np.asarray(values, dtype=float)
        _check_signal(name, values, time)
        found = crossings(time, values)
        found = found[(found > t_start) & (found < edges[-1])]
        if found.size == 0:
            continue
        if found[0] < edges[0]:
            raise ValueError(f"{name} moves at {found[0]:.4e} s, before the first rising ckf crossing")

        # Previous and next sampling edges of each transition
        following = np.searchsorted(edges, found, side="right")
        setups = edges[following] - found
        holds = found - edges[following - 1]

        worst = float(setups.min()) * 1e12
        if setup is None or worst < setup[0]:
            setup = (worst, name)
        worst = float(holds.min()) * 1e12
        if hold is None or worst < hold[0]:
            hold = (worst, name)
        count += found.size

    if count == 0:
        raise ValueError("no data transition after t_start")
    return Margins(setup_ps=setup[0], hold_ps=hold[0], transitions=count,
                   setup_input=setup[1], hold_input=hold[1])


def _check_signal(name, values, time):
    if values.shape != time.shape:
        raise ValueError(f"{name}: shape {values.shape} differs from time {time.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: non-finite value")


# TREE HAND-OFFS

# Lines of each hand-off inside the serialiser tree and the clock that samples them. The 8:4 and 4:2
# cells take the inverted clock as their ckp, so they sample on its falling crossings.
HANDOFFS = {
    "s16": ("ck84", [f"s16_{index}" for index in range(8)]),
    "s8": ("ck42", [f"s8_{index}" for index in range(4)]),
}


def handoff_margins(time, signals, t_start):
    """Worst margins of the 16:8 outputs against the falling ck84 and of the 8:4 outputs against the
    falling ck42, as {"s16": Margins, "s8": Margins}."""
    margins = {}
    for stage, (clock, lines) in HANDOFFS.items():
        missing = [name for name in (clock, *lines) if name not in signals]
        if missing:
            raise ValueError(f"{', '.join(missing)} not in the waveforms")
        falling = -np.asarray(signals[clock], dtype=float)
        try:
            margins[stage] = final_stage_margins(time, {name: signals[name] for name in lines}, falling, t_start)
        except ValueError as error:
            raise ValueError(f"{stage} lines against the falling {clock}: {error}") from None
    return margins


# TIMING DECK

@dataclass(frozen=True)
class Speed:
    name: str
    half: bool
    ckf_period: float
    data_start: float  # first 4:2 input change, midway between falling ck42 crossings
    stop: float
    t_start: float  # margins are taken after this


RELEASE = 1.73e-9  # 30 ps after a bench clock edge, as in the clock-path bench
SPEEDS = {
    "full": Speed("full", False, 80e-12, 1.877e-9, 4.3e-9, 2.6e-9),
    "half": Speed("half", True, 160e-12, 2.043e-9, 5.6e-9, 3.0e-9),
}
INPUT_LINES = ["s8_0", "s8_2", "s8_1", "s8_3"]  # a and b of the first 4:2 cell, then the second's
WAVEFORM = "timing.txt"
COLUMNS = ["even", "odd", "ckf", "ck42", "s8_0", "s8_2", "s8_1", "s8_3", "main", "post"]
CELLS = [
    "circuits/bias.sp", "circuits/bias_replica.sp", "circuits/clk_in.sp", "circuits/rate_mux.sp",
    "circuits/div2.sp", "circuits/div2_medium.sp", "circuits/div2_slow.sp", "circuits/cml_latch.sp", "circuits/cml_mux.sp",
    "circuits/cml_latch_word.sp", "circuits/cml_mux_word.sp", "circuits/cml_latch_slow.sp", "circuits/cml_mux_slow.sp",
    "circuits/cml_latch_fast.sp", "circuits/cml_mux_fast.sp",
    "circuits/predriver.sp", "circuits/predriver_post.sp", "circuits/predriver_last.sp", "circuits/cml2cmos.sp",
    "circuits/levels/ser2.sp", "circuits/levels/final_stage.sp",
]
LEVELS = ["circuits/levels/ser2.sp", "circuits/levels/final_stage.sp"]


def _data_source(name, bits, speed, data_start):
    """Differential CML line from the bench, both sides through the 8:4 mux's load resistance."""
    bit = 2 * speed.ckf_period
    edge = 20e-12
    lines = []
    for side, high in (("p", 1), ("n", 0)):
        level = ["{vdd-0.44}", "{vdd}"] if high else ["{vdd}", "{vdd-0.44}"]
        points = [f"0 {level[bits[0]]}"]
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                t = data_start + (k - 1) * bit
                points += [f"{t:.4e} {level[bits[k - 1]]}", f"{t + edge:.4e} {level[bits[k]]}"]
        lines.append(f"V{name}{side} {name}{side}_src 0 pwl({' '.join(points)})")
        lines.append(f"R{name}{side} {name}{side}_src {name}{side} {{12000*rscale}}")
    return lines


def timing_deck(speed, data_start=None, includes=None):
    """Clock path, the two 4:2 cells, the final stage and its pre-driver loads at one speed.

    includes are the corner's and the cells' files, by default the corner file that ngrun writes
    and the cells of circuits/.
    """
    data_start = speed.data_start if data_start is None else data_start
    includes = ["corner.spice", *CELLS] if includes is None else includes
    half_level = "{vdd}" if speed.half else "0"
    bits_per_line = int((speed.stop - data_start) / (2 * speed.ckf_period)) + 2
    stream = measure.prbs7(4 * bits_per_line + 13, state=0x5A)

    lines = [f"final stage timing bench, clock path and 4:2 stage into the final stage, {speed.name} speed",
             *(f".include {path}" for path in includes)]
    lines += [
        "",
        "* SUPPLY AND REFERENCE",
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Iref 0 iref 100u",
        "Rirefsource iref 0 10Meg",
        "",
        *benchclock.sources(CLOCK_FIRST_RISE, "padp", "padn"),
        "",
        "* HOST CONTROLS THROUGH 200 OHM",
        f"Vrst rstsrc 0 pwl(0 0 100p {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 20e-12:.4e} 0)",
        "Rrst rstsrc rst 200",
        f"Vhalf halfsrc 0 {half_level}",
        "Rhalf halfsrc half 200",
        "Ven ensrc 0 {vdd}",
        "Ren ensrc run 200",
        "",
        "* CLOCK PATH",
        "Xbias vdd 0 iref vbcsclock vbref bias",
        "Xclkin vdd 0 padp padn vbcsclock cinp cinn clk_in",
        "Xprescale vdd 0 cinp cinn rst chalfp chalfn div2",
        "Xratemux vdd 0 vbcsclock cinp cinn chalfp chalfn half ckfp ckfn rate_mux",
        "Xdiv42 vdd 0 ckfp ckfn rst ck42p ck42n div2_medium",
        "* The 8:4 divider is the other load on ck42.",
        "Xdiv84 vdd 0 ck42p ck42n rst ck84p ck84n div2_slow",
        "",
        "* LOADS OF THE SLOWER CLOCKS, AS IN THE LANE",
        "Xdiv168 vdd 0 ck84p ck84n rst ck168p ck168n div2_slow",
        "Xwclk vdd 0 ck168n ck168p wclk cml2cmos",
        "Cwclk wclk 0 20f",
        "* Sixteen launch flip-flop clock pins as inverter gates",
        "Nflopn flopn wclk 0 0 nmos_lvt l=21n nfin=64",
        "Nflopp flopn wclk vdd vdd pmos_lvt l=21n nfin=64",
        "* Clock switches of the 8:4 and 16:8 cells",
        *(line for line in clockloads.CELL_LOADS if line.startswith(("Nser84", "Nser168"))),
        "",
        "* 8:4 OUTPUTS",
        "* PRBS7 slices from the bench, each changing midway between the falling ck42 crossings",
    ]
    for index, name in enumerate(INPUT_LINES):
        lines += _data_source(name, stream[index::4][:bits_per_line], speed, data_start)
    lines += [
        "",
        "* 4:2 STAGE, AS IN THE SERIALISER TREE",
        "Xser4_0 vdd 0 s8_0p s8_0n s8_2p s8_2n ck42n ck42p s4evenp s4evenn ser2",
        "Xser4_1 vdd 0 s8_1p s8_1n s8_3p s8_3n ck42n ck42p s4oddp s4oddn ser2",
        "",
        "* FINAL STAGE, PRE-DRIVERS AND THEIR REPLICA BIAS",
        "Xreplica vdd 0 vbref vbcs bias_replica",
        "Xfinal vdd 0 s4evenp s4evenn s4oddp s4oddn ckfp ckfn mainp mainn postp postn final_stage",
        "Xmainfirst vdd 0 vbcs run mainp mainn main1p main1n predriver",
        "Xmainlast vdd 0 vbcs run main1p main1n main2p main2n predriver_last",
        "Xpostfirst vdd 0 vbcs run postp postn post1p post1n predriver_post",
        "Xpostlast vdd 0 vbcs run post1p post1n post2p post2n predriver",
        "* Slice gates, 12 pairs on each last stage output",
        "Cmain2p main2p 0 {60f*cscale}",
        "Cmain2n main2n 0 {60f*cscale}",
        "Cpost2p post2p 0 {60f*cscale}",
        "Cpost2n post2n 0 {60f*cscale}",
        "",
        "* The bias nets start near their operating point to shorten the replica loop's start.",
        ".ic v(vbcsclock)=0.43 v(vbcs)=0.43 v(vbref)=0.47",
        f".tran 0.5p {speed.stop:.4e} uic",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {WAVEFORM} v(s4evenp)-v(s4evenn) v(s4oddp)-v(s4oddn) v(ckfp)-v(ckfn) v(ck42p)-v(ck42n) "
        + " ".join(f"v({name}p)-v({name}n)" for name in INPUT_LINES)
        + " v(mainp)-v(mainn) v(postp)-v(postn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

@dataclass(frozen=True)
class CaseResult:
    final: Margins
    feed: Margins  # 4:2 inputs against the falling ck42 crossings, a check of the stimulus


def read_case(path, speed):
    time, values = measure.read_wrdata(path, len(COLUMNS) + 1, single_scale=True)
    wave = dict(zip(COLUMNS, values.T))
    final = final_stage_margins(time, {"even": wave["even"], "odd": wave["odd"]}, wave["ckf"], speed.t_start)
    feed = final_stage_margins(time, {name: wave[name] for name in INPUT_LINES}, -wave["ck42"], speed.t_start)
    return CaseResult(final=final, feed=feed)


def centred_start(path, speed, data_start):
    """Data start that puts the 4:2 inputs of a run midway between its falling ck42 crossings.

    The dividers' start edge after reset depends on the corner, so ck42 can come up a ckf
    period or more away from its typical phase. The run is then repeated with the data moved.
    """
    time, values = measure.read_wrdata(path, len(COLUMNS) + 1, single_scale=True)
    falls = rising_crossings(time, -values[:, COLUMNS.index("ck42")])
    falls = falls[falls > RELEASE]
    if falls.size < 2:
        raise ValueError("ck42 does not run after the reset release")
    bit = 2 * speed.ckf_period
    found = np.concatenate([crossings(time, values[:, COLUMNS.index(name)]) for name in INPUT_LINES])
    found = found[found > falls[0]]
    if found.size == 0:
        raise ValueError("no 4:2 input transition after ck42 starts")
    offsets = (found - falls[0]) % bit - bit / 2
    return data_start - float(np.median(offsets))


def run_case(corner, speed, rundir, overrides=(), text=None, simulate=None):
    """Margins of one run, repeated once with the data moved to the middle of the ck42 window.

    simulate(deck) runs a deck in its own folder in place of ngrun at the corner, as sign-off does.
    """
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "final_timing.sp"
    start = speed.data_start
    for attempt in range(2):
        deck.write_text(text(start) if text else timing_deck(speed, start))
        if simulate:
            simulate(deck)
        else:
            command = [str(ROOT / "benches" / "ngrun"), corner, str(deck), str(rundir), *overrides]
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            if done.returncode != 0:
                raise RuntimeError(f"ngrun failed for {corner} {speed.name}: {done.stderr.strip()[-400:]}")
        centred = centred_start(rundir / WAVEFORM, speed, start)
        if abs(centred - start) < speed.ckf_period / 4:
            break
        start = centred
    result = read_case(rundir / WAVEFORM, speed)
    if min(result.feed.setup_ps, result.feed.hold_ps) < FEED_LIMIT * speed.ckf_period * 1e12:
        raise ValueError(f"4:2 inputs change {min(result.feed.setup_ps, result.feed.hold_ps):.1f} ps from "
                         f"a falling ck42 crossing, the stimulus missed the middle of the window")
    return result


# CASES

CASES = [
    ("tt", "tt", ()),
    ("ss", "ss", ()),
    ("ff", "ff", ()),
    ("ss_cold", "ss", ("temp=-40", "vdd=0.665")),
    ("ff_hot_low", "ff", ("temp=125", "vdd=0.665")),
    ("ss_rc_low", "ss", ("rscale=0.85", "cscale=0.85")),
    ("ff_rc_high", "ff", ("rscale=1.15", "cscale=1.15")),
    ("tt_wire2", "tt", ("wirescale=2",)),
    ("ss_wire2", "ss", ("wirescale=2",)),
    ("ff_wire2", "ff", ("wirescale=2",)),
]


def run_all(folder, jobs=2):
    """Every case at both speeds, at most jobs ngspice runs at once; (case, speed, result or error)."""
    work = [(case, corner, overrides, speed) for case, corner, overrides in CASES for speed in ("full", "half")]

    def one(item):
        case, corner, overrides, speed = item
        try:
            return case, corner, overrides, speed, run_case(corner, SPEEDS[speed], Path(folder) / f"{case}.{speed}",
                                                            overrides)
        except (RuntimeError, ValueError) as error:
            return case, corner, overrides, speed, error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, work))


def revision():
    """Commit of the run, or the working tree of today when files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    if dirty:
        return f"the working tree of {date.today().isoformat()} on commit {commit}"
    return f"commit {commit}"


def report(results, command, source):
    lines = [f"Generated by `{command}`.", "",
             f"Final-stage input margins from the timing bench of lanedriver/timing.py, {source}, "
             f"run on {revision()}.",
             "Each case runs the bench clock through clk_in, the prescaler, rate_mux and the first divider "
             "into the two 4:2 cells, the final stage and its pre-drivers, with nominal devices.",
             f"Margins are taken against the rising ckf crossing and must be at least {LIMIT_PS:.0f} ps.",
             "The feed column is the least margin of the 4:2 inputs against the falling ck42 crossing, "
             f"which checks that the stimulus sits mid-window (at least {FEED_LIMIT} ckf period).", "",
             f"{'case':<12} {'corner':<6} {'speed':<5} {'overrides':<26} {'setup ps':>9} {'hold ps':>8} "
             f"{'trans':>5} {'feed ps':>8}  result"]
    failures = 0
    worst_setup = worst_hold = None
    for case, corner, overrides, speed, result in results:
        settings = " ".join(overrides) or "-"
        if isinstance(result, Exception):
            failures += 1
            lines.append(f"{case:<12} {corner:<6} {speed:<5} {settings:<26} {'':>9} {'':>8} {'':>5} {'':>8}  "
                         f"FAIL ({str(result).splitlines()[0][:80]})")
            continue
        final, feed = result.final, result.feed
        feed_worst = min(feed.setup_ps, feed.hold_ps)
        passed = final.setup_ps >= LIMIT_PS and final.hold_ps >= LIMIT_PS
        failures += not passed
        worst_setup = min(worst_setup, final.setup_ps) if worst_setup is not None else final.setup_ps
        worst_hold = min(worst_hold, final.hold_ps) if worst_hold is not None else final.hold_ps
        lines.append(f"{case:<12} {corner:<6} {speed:<5} {settings:<26} {final.setup_ps:9.1f} {final.hold_ps:8.1f} "
                     f"{final.transitions:5d} {feed_worst:8.1f}  {'PASS' if passed else 'FAIL'}")
    lines.append("")
    if worst_setup is not None:
        lines.append(f"Worst setup {worst_setup:.1f} ps, worst hold {worst_hold:.1f} ps.")
    lines.append(f"Summary: {len(results) - failures} of {len(results)} cases pass, "
                 f"{'PASS' if failures == 0 else 'FAIL'}.")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Final-stage setup and hold margins from timing runs")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("run", help="one corner and speed")
    one.add_argument("corner", choices=["tt", "ss", "ff"])
    one.add_argument("speed", choices=sorted(SPEEDS))
    one.add_argument("rundir")
    one.add_argument("overrides", nargs="*", help="PARAM=VALUE passed to ngrun")
    every = sub.add_parser("all", help="every case at both speeds")
    every.add_argument("folder")
    every.add_argument("output")
    every.add_argument("--jobs", type=int, default=2)
    every.add_argument("--command", default="make final-timing")
    every.add_argument("--source", default="schematic (transistors with estimated wire loads)")
    args = parser.parse_args(argv)

    if args.command == "run":
        result = run_case(args.corner, SPEEDS[args.speed], args.rundir, args.overrides)
        final, feed = result.final, result.feed
        print(f"setup_ps = {final.setup_ps:.1f} ({final.setup_input})")
        print(f"hold_ps = {final.hold_ps:.1f} ({final.hold_input})")
        print(f"transitions = {final.transitions}")
        print(f"feed_setup_ps = {feed.setup_ps:.1f}")
        print(f"feed_hold_ps = {feed.hold_ps:.1f}")
        return 0

    text, failures = report(run_all(args.folder, args.jobs), args.command, args.source)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
