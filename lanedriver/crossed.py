"""Block benches and the pair clock bench at the locked corners and at the crossings of the specification's ranges."""
import argparse
import datetime
import hashlib
import json
import math
import os
import re
import signal
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from lanedriver import pairclock

ROOT = Path(__file__).resolve().parent.parent
NGRUN = ROOT / "benches" / "ngrun"
DECKS = ROOT / "benches" / "blocks"
RUNS = ROOT / "build" / "crossed"
RESULT = ROOT / "doc" / "results" / "crossed_corners.txt"
PARALLEL_RUNS = 2
# Long decks start first, and a deck not named here starts before all of them
QUICK_LAST = ("pair_clock", "serialiser_tb", "clock_tb", "driver_tb", "rate_mux_tb", "sense_cmp_tb", "div2_tb",
              "bias_tb")
RUN_TIMEOUT_S = 3600

# Command benches seed their own netlist, so they run through signoff sim with the case's conditions
# as --at settings, and their printed figures are judged as a deck's are
CONFIGURATION = ROOT / "signoff" / "lane.toml"
COMMAND_BENCHES = {"pair_clock": ("benches/pair_clock.py", "lanedriver/pairclock.py")}

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) *= *(.*)$")
MEASURE_FAILED = re.compile(r"^Error: measure +(\S+)")
RUN_ERROR = re.compile(r"^error|simulation interrupted|timestep too small|no simulations run", re.IGNORECASE)


# CORNERS AND CROSSINGS

@dataclass(frozen=True)
class Case:
    name: str
    models: str                   # corner whose model file ngrun loads
    conditions: tuple = ()        # ngrun overrides as (parameter, value)
    reference: str = ""           # locked corner a crossing is compared with
    about: str = ""

    def arguments(self):
        return [f"{key}={value}" for key, value in self.conditions]

    @property
    def vdd(self):
        return float(dict(self.conditions).get("vdd", LOCKED_VDD[self.models]))


LOCKED_VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


CASES = (
    Case("tt", "tt", about="TT, 25 C, 0.70 V, passives 1.00"),
    Case("ss", "ss", about="SS, 125 C, 0.665 V, passives 1.15"),
    Case("ff", "ff", about="FF, -40 C, 0.735 V, passives 0.85"),
    Case("ss_cold", "ss", (("temp", -40), ("vdd", 0.665), ("rscale", 1.15), ("cscale", 1.15)), "ss",
         "SS, -40 C, 0.665 V, passives 1.15 (slow and cold)"),
    Case("ff_hot_low", "ff", (("temp", 125), ("vdd", 0.665), ("rscale", 0.85), ("cscale", 0.85)), "ff",
         "FF, 125 C, 0.665 V, passives 0.85 (fast and hot at low supply)"),
    Case("ss_low_passives", "ss", (("temp", 125), ("vdd", 0.665), ("rscale", 0.85), ("cscale", 0.85)), "ss",
         "SS, 125 C, 0.665 V, passives 0.85 (slow transistors, low passives)"),
    Case("ff_high_passives", "ff", (("temp", -40), ("vdd", 0.735), ("rscale", 1.15), ("cscale", 1.15)), "ff",
         "FF, -40 C, 0.735 V, passives 1.15 (fast transistors, high passives)"),
)


# CRITERIA

@dataclass(frozen=True)
class Derived:
    """A figure computed from printed ones; the input vdd is the case's supply."""
    deck: str
    name: str
    inputs: tuple
    formula: object


@dataclass(frozen=True)
class Criterion:
    deck: str
    figure: str
    minimum: float = None
    maximum: float = None
    scale: float = 1.0            # printed value times scale gives the units below
    unit: str = ""
    reason: str = ""

    def judge(self, value):
        if value is None or not math.isfinite(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g} {self.unit}".strip()
        if self.minimum is not None:
            return f"at least {self.minimum:g} {self.unit}".strip()
        if self.maximum is not None:
            return f"at most {self.maximum:g} {self.unit}".strip()
        return "reported"


SWING_A_SIDE = ("A tail-less latch's clock pair needs 250 mV a side, and below that its off device conducts in "
                "both phases (design review finding 3, clock swing rows of the lane)")
HALVES = "A divide-by-two output rises once every two input periods, and a missing or extra edge moves it a period"
SLICE_TOTAL = "Output stage carries 8.0 mA within 3 % at every corner (Transmit lane architecture, Data path and output stage)"
OFFSET_REACH = "Offset DAC reaches at least 16 mV at the pad at every corner and ratio (Transmit lane architecture, Trim and calibration)"
TREE_SWING = ("Lowest swing a side of a tree stage's outputs, which tail-less latches take as data "
              "(Transmit lane architecture, Currents by rate)")
ONE = "A positive input must decide 1 (rail within 10 %)"
ZERO = "A negative input must decide 0 (rail within 10 %)"


def _swing_mv(high, low):
    return 1000.0 * (high - low)


DERIVED = (
    Derived("clock_tb", "ckf_swing_mv", ("ckf_high", "ckf_low"), _swing_mv),
    Derived("clock_tb", "ck42_swing_mv", ("ck42_high", "ck42_low"), _swing_mv),
    Derived("clock_tb", "prescaler_swing_mv", ("ck_swing_mvppd",), lambda ppd: ppd / 2.0),
    Derived("clock_tb", "wclk_in_reset_pct", ("wclk_in_reset", "vdd"), lambda level, vdd: 100.0 * level / vdd),
    Derived("div2_tb", "q1_swing_mv", ("q1_high", "q1_low"), _swing_mv),
)

CRITERIA = (
    # BIAS
    Criterion("bias_tb", "slice_ma", 0.6467, 0.6867, unit="mA",
              reason="One slice half of the 12 on vbref, 8.0 mA / 12 within 3 % (Transmit lane architecture, Data path and output stage)"),
    Criterion("bias_tb", "drop84_v", 0.25, scale=1.0, unit="V",
              reason="Load drop of a tailed stage on vbcs is the clock swing it hands the tail-less clock pairs, "
                     "at least 250 mV a side (design review finding 3)"),
    Criterion("bias_tb", "drop16_v", 0.25, unit="V",
              reason="Same as drop84_v for a small stage, so the replica holds at both sizes"),
    Criterion("bias_tb", "bias_supply_ma", unit="mA", reason="Reported, the bias cell and one lane's slice reference"),

    # CLOCK PATH
    Criterion("clock_tb", "ckf_swing_mv", 250, unit="mV", reason=SWING_A_SIDE + ", final stage and first divider"),
    Criterion("clock_tb", "prescaler_swing_mv", 250, unit="mV",
              reason=SWING_A_SIDE + ", prescaler, half the clk_in differential swing"),
    Criterion("clock_tb", "ck42_swing_mv", 250, unit="mV", reason=SWING_A_SIDE + ", 4:2 stage and second divider"),
    Criterion("clock_tb", "period_b", 152, 168, scale=1e12, unit="ps", reason=HALVES + " (prescaler, 160 ps)"),
    Criterion("clock_tb", "period_ck42", 152, 168, scale=1e12, unit="ps", reason=HALVES + " (160 ps)"),
    Criterion("clock_tb", "period_ck84", 304, 336, scale=1e12, unit="ps", reason=HALVES + " (320 ps)"),
    Criterion("clock_tb", "period_ck168", 608, 672, scale=1e12, unit="ps", reason=HALVES + " (640 ps)"),
    Criterion("clock_tb", "period_wclk", 608, 672, scale=1e12, unit="ps",
              reason="wclk follows ck168, 640 ps at full speed (datasheet, ports)"),
    Criterion("clock_tb", "wclk_in_reset_pct", 90, unit="% of vdd",
              reason="wclk sits high while the host holds the dividers in reset (datasheet, word interface)"),
    Criterion("clock_tb", "wclk_duty_pct", 40, 60, unit="%",
              reason="cml2cmos turns a 50 % ck168 into wclk, far outside 40 to 60 % it has lost an edge"),
    Criterion("clock_tb", "delay_ckf_to_wclk", scale=1e12, unit="ps", reason="Reported, latency from reset release"),
    Criterion("clock_tb", "supply_dividers3_ma", unit="mA", reason="Reported"),

    # DIVIDER
    Criterion("div2_tb", "period_q1", 152, 168, scale=1e12, unit="ps", reason=HALVES + " (160 ps)"),
    Criterion("div2_tb", "period_q2", 304, 336, scale=1e12, unit="ps", reason=HALVES + " (320 ps)"),
    Criterion("div2_tb", "period_q3", 608, 672, scale=1e12, unit="ps", reason=HALVES + " (640 ps)"),
    Criterion("div2_tb", "q1_swing_mv", 250, unit="mV", reason=SWING_A_SIDE + ", divider output to the next clock pairs"),

    # RATE MUX
    Criterion("rate_mux_tb", "period_full_before", 76, 84, scale=1e12, unit="ps",
              reason="ckf is the 80 ps input clock at full speed before the switch"),
    Criterion("rate_mux_tb", "period_half", 152, 168, scale=1e12, unit="ps",
              reason="ckf is the prescaler's 160 ps clock once half is set, so the mux has switched"),
    Criterion("rate_mux_tb", "period_full_after", 76, 84, scale=1e12, unit="ps",
              reason="ckf returns to the 80 ps input clock once half is cleared"),
    Criterion("rate_mux_tb", "period_ck42_half", 304, 336, scale=1e12, unit="ps",
              reason="The first divider keeps dividing the half-speed ckf (320 ps)"),
    Criterion("rate_mux_tb", "ckf_half_swing_mvppd", 500, unit="mVppd",
              reason="Twice the 250 mV a side that the final stage's clock pairs need (design review finding 3)"),

    # SERIALISER
    Criterion("serialiser_tb", "bits_checked", 128, unit="bits", reason="Every bit of the 128-bit pattern compared"),
    Criterion("serialiser_tb", "main_errors", maximum=0, reason="Main stream bit errors at 25 Gb/s, none allowed"),
    Criterion("serialiser_tb", "post_errors", maximum=0, reason="Post stream (d[n-1]) bit errors, none allowed"),
    Criterion("serialiser_tb", "main_swing_mvppd", unit="mVppd", reason="Reported"),
    Criterion("serialiser_tb", "current_ma_final", unit="mA", reason="Reported"),
    Criterion("serialiser_tb", "swing_mv_ser16", 300, unit="mV", reason=TREE_SWING + ", 16:8 outputs into the 8:4 latches"),
    Criterion("serialiser_tb", "swing_mv_ser8", 300, unit="mV", reason=TREE_SWING + ", 8:4 outputs into the 4:2 latches"),
    Criterion("serialiser_tb", "swing_mv_ser4", 300, unit="mV", reason=TREE_SWING + ", 4:2 outputs into the final stage"),

    # DRIVER
    Criterion("driver_tb", "swing_ratio1_mvppd", 300, unit="mVppd",
              reason="The specification's pad swing at ratio 1, into the pads and 50 ohm far end"),
    Criterion("driver_tb", "i_slices_ratio1_ma", 7.76, 8.24, unit="mA", reason=SLICE_TOTAL + ", ratio 1"),
    Criterion("driver_tb", "i_slices_ratio2_ma", 7.76, 8.24, unit="mA", reason=SLICE_TOTAL + ", ratio 2"),
    Criterion("driver_tb", "i_slices_ratio3_ma", 7.76, 8.24, unit="mA", reason=SLICE_TOTAL + ", ratio 3"),
    Criterion("driver_tb", "offset_reach_pos_ratio1_mv", 16, unit="mV", reason=OFFSET_REACH),
    Criterion("driver_tb", "offset_reach_neg_ratio1_mv", maximum=-16, unit="mV", reason=OFFSET_REACH),
    Criterion("driver_tb", "offset_reach_pos_ratio1_5_mv", 16, unit="mV", reason=OFFSET_REACH),
    Criterion("driver_tb", "offset_reach_neg_ratio1_5_mv", maximum=-16, unit="mV", reason=OFFSET_REACH),
    Criterion("driver_tb", "offset_reach_pos_ratio2_mv", 16, unit="mV", reason=OFFSET_REACH),
    Criterion("driver_tb", "offset_reach_neg_ratio2_mv", maximum=-16, unit="mV", reason=OFFSET_REACH),
    Criterion("driver_tb", "offset_reach_pos_ratio3_mv", 16, unit="mV", reason=OFFSET_REACH),
    Criterion("driver_tb", "offset_reach_neg_ratio3_mv", maximum=-16, unit="mV", reason=OFFSET_REACH),
    Criterion("driver_tb", "tap_reach_pos_mv", maximum=-10, unit="mV",
              reason="Tap DAC reach at the pad, at least the 10 mV planned at ss (Transmit lane architecture, Trim and calibration)"),
    Criterion("driver_tb", "tap_reach_neg_mv", 10, unit="mV",
              reason="Tap DAC reach at the pad, at least the 10 mV planned at ss (Transmit lane architecture, Trim and calibration)"),
    Criterion("driver_tb", "ratio2_dc", 1.9, 2.1, reason="Untrimmed ratio 2 from DC levels, within the 5 % that "
              "trim must close (the specification's ratio row)"),
    Criterion("driver_tb", "pad_low_mv", unit="mV", reason="Reported, 451 mV planned at ss (Transmit lane architecture, Budgets)"),
    Criterion("driver_tb", "rise_10_90_ps", unit="ps", reason="Reported"),

    # SENSE COMPARATOR
    Criterion("sense_cmp_tb", "dec_p2mv", 0.9, reason=ONE + ", +2 mV"),
    Criterion("sense_cmp_tb", "dec_n2mv", maximum=0.1, reason=ZERO + ", -2 mV"),
    Criterion("sense_cmp_tb", "dec_p1mv", 0.9, reason=ONE + ", +1 mV"),
    Criterion("sense_cmp_tb", "dec_n1mv", maximum=0.1, reason=ZERO + ", -1 mV"),
    Criterion("sense_cmp_tb", "dec_p05mv", 0.9, reason=ONE + ", +0.5 mV (datasheet, 0.5 mV at every corner)"),
    Criterion("sense_cmp_tb", "dec_n05mv", maximum=0.1, reason=ZERO + ", -0.5 mV (datasheet)"),
    Criterion("sense_cmp_tb", "dec_cross_p1mv", maximum=0.1, reason="Swap 01 crosses the inputs, so +1 mV decides 0"),
    Criterion("sense_cmp_tb", "dec_cross_n1mv", 0.9, reason="Swap 01 crosses the inputs, so -1 mV decides 1"),
    Criterion("sense_cmp_tb", "reach_p31_mv", 23.7, unit="mV",
              reason="Trim covers the comparator's own offset, up to 23.7 mV over 20 seeds (datasheet)"),
    Criterion("sense_cmp_tb", "reach_n31_mv", maximum=-23.7, unit="mV",
              reason="Trim covers the comparator's own offset, up to 23.7 mV over 20 seeds (datasheet)"),
    Criterion("sense_cmp_tb", "delay_p1mv_ps", maximum=1000, unit="ps",
              reason="Decision within the 1 ns evaluation half of a strobe (Transmit lane architecture, Logic)"),
    Criterion("sense_cmp_tb", "delay_n1mv_ps", maximum=1000, unit="ps",
              reason="Decision within the 1 ns evaluation half of a strobe (Transmit lane architecture, Logic)"),
    Criterion("sense_cmp_tb", "supply_ua", unit="uA", reason="Reported"),

    # PAIR CLOCK TREE
    Criterion("pair_clock", "ckf_shared_swing_mv", 250, unit="mV",
              reason=SWING_A_SIDE + ", shared ckf at the first divider"),
    Criterion("pair_clock", "ck42_shared_swing_mv", 250, unit="mV",
              reason=SWING_A_SIDE + ", first divider's output at the second divider"),
    *(criterion for lane in (0, 1) for criterion in (
        Criterion("pair_clock", f"ckf_swing_lane{lane}_mv", 250, unit="mV",
                  reason=SWING_A_SIDE + f", lane {lane} final stage behind its local buffer"),
        Criterion("pair_clock", f"ck42_swing_lane{lane}_mv", 250, unit="mV",
                  reason=SWING_A_SIDE + f", lane {lane} 4:2 stage behind its local buffer"),
        Criterion("pair_clock", f"ck84_swing_lane{lane}_mv", 250, unit="mV",
                  reason=SWING_A_SIDE + f", lane {lane} 8:4 stage at the spine's end"),
        Criterion("pair_clock", f"ck168_swing_lane{lane}_mv", 250, unit="mV",
                  reason=SWING_A_SIDE + f", lane {lane} 16:8 stage at the spine's end"),
        Criterion("pair_clock", f"final_setup_lane{lane}_ps", 8, unit="ps",
                  reason=f"Lane {lane} final-stage setup margin, 8 ps as in the lane's timing rows"),
        Criterion("pair_clock", f"final_hold_lane{lane}_ps", 8, unit="ps",
                  reason=f"Lane {lane} final-stage hold margin, 8 ps as in the lane's timing rows"),
    )),
    Criterion("pair_clock", "cpu_seconds", unit="s", reason="Reported, CPU of the bench's ngspice runs"),
)


# LOG READING

@dataclass
class Log:
    figures: dict = field(default_factory=dict)
    unparsed: list = field(default_factory=list)
    failed_measures: list = field(default_factory=list)
    errors: list = field(default_factory=list)


def read_log(text):
    """Printed figures of a run.log; a figure printed more than once keeps its last value."""
    log = Log()
    for line in text.splitlines():
        failed = MEASURE_FAILED.match(line)
        if failed:
            if failed.group(1) not in log.failed_measures:
                log.failed_measures.append(failed.group(1))
            continue
        if RUN_ERROR.search(line):
            log.errors.append(line.strip())
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        words = rest.split()
        try:
            value = float(words[0])
        except (IndexError, ValueError):
            log.unparsed.append(line.strip())
            continue
        if not math.isfinite(value):
            log.unparsed.append(line.strip())
            continue
        log.figures[name] = value
    return log


def derive(deck, figures, vdd):
    """Derived figures of a deck; one whose inputs are missing is left out, so its criterion fails."""
    known = dict(figures, vdd=vdd)
    out = {}
    for item in DERIVED:
        if item.deck != deck or not all(name in known for name in item.inputs):
            continue
        out[item.name] = item.formula(*(known[name] for name in item.inputs))
    return out


# JUDGING

@dataclass
class Verdict:
    deck: str
    case: Case
    passed: bool
    values: dict                  # criterion figure -> value in its units, None when missing
    failures: list                # one text a failed item
    seconds: float = 0.0


def criteria_of(deck):
    return [c for c in CRITERIA if c.deck == deck]


def judge(deck, case, log, returncode):
    criteria = criteria_of(deck)
    failures = []
    if returncode != 0:
        failures.append(f"ngrun exit code {returncode}")
    failures += [f"measure failed: {name}" for name in log.failed_measures]
    failures += [f"run error: {line}" for line in log.errors[:3]]
    failures += [f"unparsed line: {line}" for line in log.unparsed]
    if not criteria:
        failures.append("no criteria")
    figures = dict(log.figures)
    figures.update(derive(deck, log.figures, case.vdd))
    values = {}
    for criterion in criteria:
        raw = figures.get(criterion.figure)
        value = None if raw is None else raw * criterion.scale
        values[criterion.figure] = value
        if value is None:
            failures.append(f"{criterion.figure} missing")
        elif not criterion.judge(value):
            failures.append(f"{criterion.figure} = {value:.4g} {criterion.unit}, needs {criterion.limit_text()}")
    return Verdict(deck, case, not failures, values, failures)


# RUNS

def decks(folder=DECKS):
    found = sorted(Path(folder).glob("*_tb.sp"))
    if not found:
        raise FileNotFoundError(f"no *_tb.sp decks in {folder}")
    return found


def included_files(deck):
    """Files a deck includes from the project, by path relative to the project root."""
    files = []
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] != "corner.spice":
            files.append(words[1])
    return files


def fingerprint(path):
    full = ROOT / path
    if not full.exists():
        return "missing"
    return hashlib.sha1(full.read_bytes()).hexdigest()[:10]


def run_one(deck, case, runs, seen, lock, rerun=True):
    deck = Path(deck)
    name = deck.stem
    rundir = Path(runs) / f"{name}.{case.name}"
    files = rundir / "files"
    start = datetime.datetime.now()
    status = rundir / "exit_code"
    if rerun:
        rundir.mkdir(parents=True, exist_ok=True)
        status.unlink(missing_ok=True)
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%H:%M")
        files.write_text("".join(f"{path} {fingerprint(path)} {stamp}\n"
                                 for path in [str(deck.relative_to(ROOT))] + included_files(deck)))
        # ngrun runs in its own process group, so a time-out also stops its ngspice
        process = subprocess.Popen([str(NGRUN), case.models, str(deck), str(rundir), *case.arguments()],
                                   cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                                   start_new_session=True)
        try:
            returncode = str(process.wait(timeout=RUN_TIMEOUT_S))
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            returncode = "time-out"
        status.write_text(returncode + "\n")
    return _verdict(name, case, rundir, seen, lock, start)


def _verdict(name, case, rundir, seen, lock, start):
    files = rundir / "files"
    status = rundir / "exit_code"
    returncode = status.read_text().strip() if status.exists() else "not run"
    with lock:
        for line in files.read_text().splitlines() if files.exists() else []:
            path, digest, stamp = line.split()
            seen.setdefault(path, {}).setdefault(digest, []).append(f"{name}.{case.name} {stamp}")
    logfile = rundir / "run.log"
    log = read_log(logfile.read_text(errors="replace")) if logfile.exists() else Log(errors=["no run.log"])
    verdict = judge(name, case, log, 0 if returncode == "0" else returncode)
    verdict.seconds = (datetime.datetime.now() - start).total_seconds()
    return verdict


def command_files(bench, configuration=CONFIGURATION):
    """Project files a command bench reads: its script and module, the cells it lists and the levels."""
    benches = [b for b in tomllib.loads(Path(configuration).read_text())["bench"] if b["name"] == bench]
    if len(benches) != 1:
        raise ValueError(f"{configuration} holds {len(benches)} benches named {bench}")
    cells = [f"circuits/{cell}.sp" for cell in benches[0]["cell"] if (ROOT / "circuits" / f"{cell}.sp").exists()]
    return [*COMMAND_BENCHES[bench], *cells, *pairclock.LEVELS]


def command_line(bench, case, out):
    at = [word for key, value in case.conditions for word in ("--at", f"{key}={value}")]
    return ["signoff", "sim", str(CONFIGURATION), bench, "--corner", case.models, *at, "--out", str(out)]


def command_log(out, bench):
    """The bench's own printout in a signoff sim folder; there must be exactly one."""
    found = sorted((Path(out) / "spec" / bench).glob("*/command.log"))
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} command logs of {bench} under {out}")
    return found[0]


def run_command(bench, case, runs, seen, lock, rerun=True):
    rundir = Path(runs) / f"{bench}.{case.name}"
    files = rundir / "files"
    start = datetime.datetime.now()
    status = rundir / "exit_code"
    if rerun:
        rundir.mkdir(parents=True, exist_ok=True)
        status.unlink(missing_ok=True)
        (rundir / "run.log").unlink(missing_ok=True)
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%H:%M")
        files.write_text("".join(f"{path} {fingerprint(path)} {stamp}\n" for path in command_files(bench)))
        with open(rundir / "signoff.log", "w") as output:
            process = subprocess.Popen(command_line(bench, case, rundir / "signoff"), cwd=ROOT, stdout=output,
                                       stderr=subprocess.STDOUT, start_new_session=True)
            try:
                returncode = str(process.wait(timeout=RUN_TIMEOUT_S))
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                returncode = "time-out"
        try:
            (rundir / "run.log").write_text(command_log(rundir / "signoff", bench).read_text(errors="replace"))
        except FileNotFoundError:
            pass
        status.write_text(returncode + "\n")
    return _verdict(bench, case, rundir, seen, lock, start)


def run_all(deck_paths, cases, runs=RUNS, parallel=PARALLEL_RUNS, progress=None, rerun=True, commands=()):
    seen, lock = {}, threading.Lock()
    order = {name: index for index, name in enumerate(QUICK_LAST)}
    ordered = sorted([*deck_paths, *commands], key=lambda deck: order.get(Path(deck).stem, -1))
    jobs = [(deck, case) for deck in ordered for case in cases]
    verdicts = []
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [pool.submit(run_command if deck in commands else run_one, deck, case, runs, seen, lock, rerun)
                   for deck, case in jobs]
        for future in futures:
            verdict = future.result()
            verdicts.append(verdict)
            if progress:
                progress(verdict)
    return verdicts, seen


# REPORT

def _number(value):
    return "missing" if value is None else f"{value:.4g}"


def case_line(verdict, reference=None):
    parts = []
    for criterion in criteria_of(verdict.deck):
        value = verdict.values.get(criterion.figure)
        text = f"{criterion.figure}={_number(value)}"
        if reference is not None:
            text += f" ({verdict.case.reference} {_number(reference.values.get(criterion.figure))})"
        parts.append(text)
    status = "PASS" if verdict.passed else "FAIL"
    return f"{verdict.deck:14s} {verdict.case.name:17s} {status}  " + " ".join(parts)


def report(verdicts, seen, when, commit, dirty, judged=None):
    by_key = {(v.deck, v.case.name): v for v in verdicts}
    stamps = sorted(run.split()[1] for digests in seen.values() for runs in digests.values() for run in runs)
    span = f", runs started {stamps[0]} to {stamps[-1]} UTC" if stamps else ""
    again = f"{span}, judged again on {judged}" if judged else span
    changes = f"local changes in {', '.join(dirty)}" if dirty else "no local changes"
    lines = [f"Generated by `make crossed` on {when}{again}, from the working tree of that date (commit {commit} "
             f"with {changes}), schematic block benches of benches/blocks/ run by benches/ngrun, and the pair "
             f"clock bench (benches/pair_clock.py) run by signoff sim."]
    lines += ["", "CASES"]
    cases = []
    for verdict in verdicts:
        if verdict.case not in cases:
            cases.append(verdict.case)
    for case in cases:
        compared = f", compared with {case.reference}" if case.reference else ""
        lines.append(f"{case.name:17s} {case.about}{compared}, wirescale 1")

    lines += ["", "RESULTS", "Each crossing's figure is followed by its reference corner's in parentheses."]
    for deck in sorted({verdict.deck for verdict in verdicts}):
        for case in cases:
            verdict = by_key.get((deck, case.name))
            if verdict is None:
                continue
            reference = by_key.get((deck, case.reference)) if case.reference else None
            lines.append(case_line(verdict, reference))

    lines += ["", "CRITERIA"]
    for criterion in CRITERIA:
        lines.append(f"{criterion.deck:14s} {criterion.figure:28s} {criterion.limit_text():22s} {criterion.reason}")

    lines += ["", "FILES AS RUN", "Short SHA-1 of each file when a run started, with the runs that used it."]
    for path in sorted(seen):
        for digest, runs in seen[path].items():
            times = sorted(run.split()[1] for run in runs)
            lines.append(f"{path:36s} {digest}  {len(runs)} runs, {times[0]} to {times[-1]} UTC")

    failed = [v for v in verdicts if not v.passed]
    lines += ["", "SUMMARY", f"{len(verdicts) - len(failed)} of {len(verdicts)} runs pass."]
    for verdict in failed:
        lines.append(f"FAIL {verdict.deck} {verdict.case.name}: " + "; ".join(verdict.failures))
    return "\n".join(lines) + "\n"


def _git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=RESULT)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--deck", action="append", help="run only these decks (names without .sp)")
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--judge-only", action="store_true", help="judge the logs of the last runs again")
    parser.add_argument("--parallel", type=int, default=PARALLEL_RUNS, choices=range(1, PARALLEL_RUNS + 1))
    options = parser.parse_args(argv)

    deck_paths = decks()
    commands = tuple(COMMAND_BENCHES)
    if options.deck:
        deck_paths = [d for d in deck_paths if d.stem in options.deck]
        commands = tuple(bench for bench in commands if bench in options.deck)
    cases = [c for c in CASES if not options.case or c.name in options.case]
    if not (deck_paths or commands) or not cases:
        raise SystemExit("crossed: nothing to run")

    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    started = options.runs / "started.json"
    judged = None
    if options.judge_only:
        if not started.exists():
            raise SystemExit(f"crossed: {started} missing, so there are no runs to judge")
        run = json.loads(started.read_text())
        judged = now
    else:
        watched = ("circuits/", "benches/", *(path for paths in COMMAND_BENCHES.values() for path in paths))
        dirty = sorted(line[3:] for line in _git("status", "--porcelain", "--untracked-files=no").splitlines()
                       if line[3:].startswith(watched))
        run = {"when": now, "commit": _git("rev-parse", "--short", "HEAD") or "unknown", "dirty": dirty}
        options.runs.mkdir(parents=True, exist_ok=True)
        started.write_text(json.dumps(run))

    def progress(verdict):
        print(case_line(verdict), flush=True)
        for failure in verdict.failures:
            print(f"    {failure}", flush=True)

    verdicts, seen = run_all(deck_paths, cases, options.runs, options.parallel, progress, not options.judge_only,
                             commands)
    text = report(verdicts, seen, run["when"], run["commit"], run["dirty"], judged)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    failed = [v for v in verdicts if not v.passed]
    print(f"crossed: {len(verdicts) - len(failed)} of {len(verdicts)} runs pass, written to {options.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
