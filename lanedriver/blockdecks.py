import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lanedriver import benchclock, clockloads, lanedeck, measure
from model.params import POST_ENABLES, SLICES

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
setcs sourcepath = ( $sourcepath '{root}' )
"""

LOG_ERRORS = ("error", "simulation interrupted", "timestep too small", "no simulations run", "aborted")
# The comparator searches stop and resume their transient, and ngspice reports each stop
SEARCH_NOTES = ("simulation interrupted", "pause requested", "condition met")

# Main pairs outside the subset are disabled during the tap steps (calmask), in slice numbers
TAP_SUBSETS = {
    1.5: [(1, 2), (3, 4), (5, 6), (7, 8), (11, 12)],
    2.0: [(1, 2, 3), (4, 5, 6), (7, 8, 12)],
    3.0: [(1, 2, 3, 4), (5, 6, 7, 8)],
}


class SimulationError(RuntimeError):
    pass


# RUNNING NGSPICE

def run(folder, name, text, allowed=(), fallbacks=()):
    """Writes the deck and its .spiceinit in folder, runs ngspice, returns the log text.

    fallbacks are further deck texts, tried in turn while a run stops on a time step that is too small.
    """
    return run_first(folder, name, [text, *fallbacks], allowed)[0]


def run_first(folder, name, texts, allowed=()):
    """Runs the decks of texts in turn until one goes through; returns its log and its index.

    A deck that stops on a time step that is too small is followed by the next one, and a deck whose
    operating point failed by the next one that starts without it (uic).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi, root=ROOT))
    index = 0
    while True:
        (folder / f"{name}.sp").write_text(texts[index])
        log_path = folder / f"{name}.log"
        with open(log_path, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        log = log_path.read_text(errors="replace")
        bad = log_faults(log, allowed)
        if result.returncode == 0 and not bad:
            return log, index
        later = range(index + 1, len(texts))
        if operating_point_failed(log):
            later = [k for k in later if starts_without_op(texts[k]) or has_nodeset(texts[k])]
        if "timestep too small" not in bad or not later:
            raise SimulationError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}; {', '.join(bad)})")
        with open(folder / f"{name}.failed.log", "a") as failed:
            failed.write(log)
        index = later[0]


def run_bench_deck(folder, deck_name, cpu_seconds=None):
    """Runs a deck already written in folder and returns its log path; a failed run stops the bench.

    cpu_seconds, where given, takes ngspice's CPU time under the deck's path.
    """
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi, root=ROOT))
    log_path = folder / (Path(deck_name).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if cpu_seconds is not None:
        cpu_seconds[Path(folder) / deck_name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = log_path.read_text(errors="replace").lower()
    bad = [word for word in LOG_ERRORS if word in text]
    if result.returncode != 0 or bad:
        raise SystemExit(f"ngspice failed in {folder} (exit {result.returncode}; {', '.join(bad)})")
    return log_path


def log_faults(log, allowed=()):
    lines = [line.lower() for line in log.splitlines()]
    return sorted({word for line in lines for word in LOG_ERRORS
                   if word in line and not any(note in line for note in allowed)})


def operating_point_failed(log):
    text = log.lower()
    return "transient op failed" in text or "initial timepoint" in text


def has_nodeset(text):
    return re.search(r"(?im)^\s*\.nodeset\s", text) is not None


def starts_without_op(text):
    return re.search(r"(?im)^\s*\.?tran\s.*\suic\s*$", text) is not None


def values(log, names):
    """The 'name = number' lines of a log for the given names; each must be there exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if len(hits) != 1:
            raise SimulationError(f"{name}: {len(hits)} values in the log, expected one")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise SimulationError(f"{name}: not a number ({hits[0]})") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name}: {hits[0]}")
    return found


def code_bits(value, width=6):
    """Sign-magnitude code as 0/1, sign first."""
    magnitude = abs(int(value))
    if magnitude >= 1 << (width - 1):
        raise ValueError(f"code {value} does not fit {width} bits")
    return [1 if value < 0 else 0] + [(magnitude >> k) & 1 for k in range(width - 2, -1, -1)]


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}"]


# DRIVER DC SEQUENCE

@dataclass(frozen=True)
class DriverState:
    ratio: float = 1.0
    idle: int = 1
    main: int = 1
    post: int = 0
    offset: int = 0
    tap: int = 0
    calmask: int = 0          # bit i disables the main pair of slice i + 1

    def controls(self):
        """Control net -> 0/1."""
        levels = {"idle": self.idle}
        enables = POST_ENABLES[float(self.ratio)]
        for index in range(4):
            levels[f"post{index}"] = (enables >> index) & 1
        for index in range(SLICES):
            levels[f"calmask{index}"] = (self.calmask >> index) & 1
        for prefix, code in (("off", self.offset), ("tap", self.tap)):
            for index, bit in zip(range(5, -1, -1), code_bits(code)):
                levels[f"{prefix}{index}"] = bit
        return levels


def subset_mask(subset):
    """calmask that leaves only the main pairs of the slices in subset."""
    return sum(1 << (s - 1) for s in range(1, SLICES + 1) if s not in subset)


def tail_vectors():
    names = [f"@n.xdrv.xslice{k}.nmaintail[ids]" for k in range(1, SLICES + 1)]
    names += [f"@n.xdrv.xslice{k}.nposttail[ids]" for k in range(9, SLICES + 1)]
    return names


@dataclass
class Schedule:
    starts: list
    samples: list
    stop: float


# Windows against a sample taken after twice their length at tt (seed 2): an idle or ratio change
# leaves a 0.33 ns tail of up to 10 mV (0.07 % of the swing at 2 ns, 0.003 % at 3 ns), and a data
# change drifts for about 1 ns, which moved the ratios by 0.03 % at 0.8 ns and under 0.01 % at 1.2 ns.
SETTLE_FIRST = 1.0e-9
SETTLE_IDLE = 3.0e-9
SETTLE_DATA = 1.2e-9
SETTLE_CODE = 0.8e-9
EDGE = 20e-12
# Edge delay of each control group inside a window. KLU stalled (time step too small) where a ratio
# change and an offset code change met at one instant, so no two groups switch together.
GROUP_DELAY = {"idle": 0.0, "post": 0.0, "calmask": 50e-12, "off": 100e-12, "tap": 150e-12, "data": 200e-12}


def group_delay(net):
    return GROUP_DELAY[re.match(r"[a-z]+", net).group(0)]


def schedule(states):
    starts, samples, time = [], [], 0.0
    for index, state in enumerate(states):
        if index == 0:
            length = SETTLE_FIRST
        elif state.idle != states[index - 1].idle or state.ratio != states[index - 1].ratio:
            length = SETTLE_IDLE
        elif (state.main, state.post) != (states[index - 1].main, states[index - 1].post):
            length = SETTLE_DATA
        else:
            length = SETTLE_CODE
        starts.append(time)
        samples.append(time + length - 10e-12)
        time += length
    return Schedule(starts, samples, time)


def _pwl(levels, starts, scale, delay=0.0, edge=EDGE):
    points = [f"0 {{{scale}*{levels[0]}}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points.append(f"{starts[index] + delay:.5e} {{{scale}*{levels[index - 1]}}}")
            points.append(f"{starts[index] + delay + edge:.5e} {{{scale}*{levels[index]}}}")
    return "pwl(" + " ".join(points) + ")"


def driver_deck(header, netlist, states, waveform="driver.txt", step=50e-12, edge=EDGE, options="", bias=None,
                from_zero=False):
    """One transient through every state in turn; each is sampled at the end of its window.

    bias (the bias cell's own operating point on this deck's nets, lanedeck.bias_nets) seeds the
    operating point, because on some seeds the reference loop alone leaves ngspice without one.
    """
    plan = schedule(states)
    lines = ["driver DC states in one transient", *includes(header, netlist), "",
             "* BIAS", "Vdd vdd 0 {vdd}", "Iref vdd iref 100u", "Xbias vdd 0 iref vbcsclock vbref bias",
             "Xreplica vdd 0 vbref vbcs bias_replica",
             lanedeck.SLICE_REFERENCE.format(iref="iref"), "",
             "* DATA THROUGH 50 OHM, CML LEVELS", ".param vh={vdd} vl={vdd-0.3*vdd/0.7}"]
    for stream in ("main", "post"):
        bits = [getattr(s, stream) for s in states]
        delay = GROUP_DELAY["data"]
        high = _pwl(bits, plan.starts, "1", delay, edge).replace("{1*1}", "{vh}").replace("{1*0}", "{vl}")
        low = _pwl(bits, plan.starts, "1", delay, edge).replace("{1*1}", "{vl}").replace("{1*0}", "{vh}")
        lines += [f"V{stream}p {stream}psrc 0 {high}", f"V{stream}n {stream}nsrc 0 {low}",
                  f"R{stream}p {stream}psrc {stream}p 50", f"R{stream}n {stream}nsrc {stream}n 50"]
    lines += ["", "* CONTROLS THROUGH 100 OHM"]
    controls = [s.controls() for s in states]
    for net in controls[0]:
        lines += [f"V{net} {net}src 0 {_pwl([c[net] for c in controls], plan.starts, 'vdd', group_delay(net), edge)}",
                  f"R{net} {net}src {net} 100"]
    ports = ["vdd", "0", "vbcs", "vbslice", "idle", "mainp", "mainn", "postp", "postn"]
    ports += [f"post{k}" for k in range(3, -1, -1)] + [f"calmask{k}" for k in range(11, -1, -1)]
    ports += [f"off{k}" for k in range(5, -1, -1)] + [f"tap{k}" for k in range(5, -1, -1)] + ["txp", "txn"]
    lines += ["", "* DRIVER, 150 FF PADS AND 50 OHM FAR END TO VDD",
              "Xdrv " + " ".join(ports) + " driver",
              "Cpadp txp 0 150f", "Cpadn txn 0 150f", "Rfarp txp vdd 50", "Rfarn txn vdd 50", ""]
    tails = tail_vectors()
    start = ""
    if bias:
        # From zero the bias nodes take the bias cell's own operating point, the rest settle in the
        # first window
        card = ".ic" if from_zero else ".nodeset"
        lines += [card + " " + " ".join(f"v({'iref' if net == 'iref_node' else net})={value:.6g}"
                                        for net, value in bias.items())]
        start = " uic" if from_zero else ""
    # Gear integration, because trapezoidal steps failed on the bias node at a ratio change
    lines += [f".options klu method=gear {options}".rstrip(), ".save v(txp) v(txn) " + " ".join(tails),
              f".tran {step:.3e} {plan.stop:.5e}{start}", ".control", "run",
              f"wrdata {waveform} v(txp) v(txn) " + " ".join(tails), ".endc", ".end"]
    return "\n".join(lines) + "\n", plan


# Some seeds stall about 10 ps after a post enable or code edge (time step too small, reported at
# the bias reference node), and which (largest step, edge) pairs go through changes from seed to
# seed. It comes with the mismatch of the slice enable switches and the calmask inverters. 5 ps
# control edges under a 100 ps largest step went through on every seed tried, and the run is
# repeated with the next pair of this list after a stall. A 200 ps largest step went through on
# seeds 1 to 3 at tt for about 12 % less CPU, and its samples lie closer to those of longer windows.
# Seed 2 at ff stalls with 5 to 50 ps edges under 20 to 200 ps, but goes through with 1 ps edges
# under 100 ps, 2 ps under 50 ps, and a charge tolerance of 1e-16 (about 40 % more CPU).
DRIVER_RUNS = ((200e-12, 5e-12, ""), (100e-12, 5e-12, ""), (100e-12, 1e-12, ""), (50e-12, 2e-12, ""),
               (50e-12, 20e-12, ""), (200e-12, 5e-12, "chgtol=1e-16"))


DRIVER_STARTS_FROM_ZERO = ((200e-12, 5e-12), (50e-12, 2e-12))


def rotated(count, first):
    """Indices 0..count-1, starting at first and wrapping round."""
    if not 0 <= first < count:
        raise ValueError(f"no run entry {first} of {count}")
    return [*range(first, count), *range(first)]


def run_driver(folder, header, netlist, states, first=0):
    """Driver states sampled on the transistors, and the index of the DRIVER_RUNS pair that went through.

    The pairs are tried from first on, and then from the start of the list.
    """
    order = rotated(len(DRIVER_RUNS), first)
    log, _ = run_first(folder, "bias", [lanedeck.bias_deck(header, netlist)])
    bias = lanedeck.bias_nets(lanedeck.bias_values(log))
    texts = [driver_deck(header, netlist, states, step=DRIVER_RUNS[k][0], edge=DRIVER_RUNS[k][1],
                         options=DRIVER_RUNS[k][2], bias=bias)[0] for k in order]
    # Some seeds of a changed netlist find no operating point even from the bias cell's own, so the
    # last tries start from zero with the bias nodes set
    texts += [driver_deck(header, netlist, states, step=step, edge=edge, bias=bias, from_zero=True)[0]
              for step, edge in DRIVER_STARTS_FROM_ZERO]
    _, index = run_first(folder, "driver", texts)
    # A run from zero is not carried to the next seed
    carried = order[index] if index < len(order) else 0
    return read_driver(Path(folder) / "driver.txt", states, schedule(states)), carried


@dataclass
class DriverSample:
    state: DriverState
    vdiff_mv: float
    vcm_mv: float
    main_ma: list
    post_ma: list


def read_driver(path, states, plan):
    columns = 2 * (2 + len(tail_vectors()))
    time, data = measure.read_wrdata(path, columns)
    if time[-1] < plan.samples[-1]:
        raise SimulationError(f"{path}: the run ends at {time[-1]:.3e} s, before the last sample")
    result = []
    for state, instant in zip(states, plan.samples):
        row = [float(np.interp(instant, time, data[:, k])) for k in range(data.shape[1])]
        result.append(DriverSample(state, 1e3 * (row[0] - row[1]), 0.5e3 * (row[0] + row[1]),
                                   [1e3 * v for v in row[2:2 + SLICES]], [1e3 * v for v in row[2 + SLICES:]]))
    return result


# COMPARATOR FLIP SEARCH

@dataclass(frozen=True)
class Search:
    name: str
    cm_mv: float
    trim: int = 0
    guess_mv: float = 0.0
    base: str = None          # guess is taken from this earlier search's flip


# The clock is high 100 ps and low the rest. At code 31 the trim varactors load one integrating
# node, and a 130 ps low phase left it short of its precharge so that decisions followed the one
# before. Against 0.6 ns strobes the flips move by up to 0.8 mV at 0.35 ns and 0.2 mV at trim 0.
STROBE_PERIOD = 400e-12
STROBE_DELAY = 100e-12
SEARCH_STROBES = 14
BRACKET_MV = 1.0
STEP_MV = 12.0
MARGIN_MV = 0.8
# A wide bracket is cut by a strobe just across the flip that the split predicts, when the split at
# the flip is known from the base search, and by its centre otherwise
AIM_MV = 0.45
INSIDE_MV = 0.25


def _strobe_block(level):
    """One strobe at input x: set the pads, run to the next stop, read the decision and the latch split."""
    return f"""    let vpv = cm + x/2
    let vnv = cm - x/2
    alter vp dc = $&vpv
    alter vn dc = $&vnv
    let tedge = {STROBE_DELAY:.4e} + strobe*{STROBE_PERIOD:.4e}
    let tnext = tedge + {STROBE_PERIOD - 50e-12:.4e}
    delete all
    stop when time > $&tnext
    resume
    let strobe = strobe + 1
    let vcm = (v(xcmp.latp) + v(xcmp.latn))/2
    let vsplit = v(xcmp.latp) - v(xcmp.latn)
    let tread = 0
    meas tran tread when vcm={level:.4f} fall=1 from=$&tedge
    if tread < tedge
      echo search_fault = 1
      quit
    end
    meas tran dread find vsplit at=$&tread
    let last = length(v(cmpout)) - 1
    let dec = 0
    if v(cmpout)[last] > vdd/2
      let dec = 1
    end
"""


def comparator_deck(header, netlist, searches, vdd, gain=3.0, swap=(0, 0), step=2e-12, from_zero=False):
    """Flip points by a bracketing search in one transient, stopped and resumed for each strobe.

    Each strobe reads the decision and the latch split (latp - latn) when the latch common mode
    falls through 0.7 vdd. The split is linear in the input over about 8 mV and places the strobes
    until the decisions bracket the flip, aiming at the split found at the flip of the base search
    when the trim code is the same. The split's zero is not the flip itself, because the
    latch and the trim varactors add up to about 2 mV later in the decision, so the bracket is
    then narrowed on decisions down to 1 mV, and the flip is its centre. Within about 0.5 mV of
    the flip a decision can follow the one before, so two decisions that cross by less than 1 mV
    also end the search, at their centre.
    """
    level = 0.7 * vdd
    lines = ["sense comparator flip-point searches", *includes(header, netlist), "",
             "* SUPPLY AND STROBE", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vclk clksrc 0 pulse(0 {{vdd}} {STROBE_DELAY:.4e} 20p 20p 100p {STROBE_PERIOD:.4e})",
             "Rclk clksrc cmpclk 200", "",
             "* PADS THROUGH 25 OHM, THE DRIVER LOADS IN PARALLEL",
             "Vp srcp 0 dc {vdd/2}", "Vn srcn 0 dc {vdd/2}", "Rp srcp txp 25", "Rn srcn txn 25", "",
             "* SWAP AND TRIM THROUGH 1K"]
    for index, bit in zip((1, 0), swap):
        lines += [f"Vswap{index} swap{index}src 0 {{vdd*{bit}}}", f"Rswap{index} swap{index}src swap{index} 1k"]
    # The trim lines start at the first search's code, so that the operating point settles them
    for index, bit in zip(range(5, -1, -1), code_bits(searches[0].trim)):
        lines += [f"Vtrim{index} trim{index}src 0 {vdd * bit:g}", f"Rtrim{index} trim{index}src trim{index} 1k"]
    lines += ["", "* COMPARATOR AND ITS LOAD",
              "Xcmp vdd vss txp txn cmpclk swap1 swap0 trim5 trim4 trim3 trim2 trim1 trim0 cmpout sense_cmp",
              "Nloadp loadx cmpout vdd vdd pmos_lvt l=21n nfin=2", "Nloadn loadx cmpout vss vss nmos_lvt l=21n nfin=2",
              "Cwire cmpout vss {1f*wirescale}", ""]
    start = ""
    if from_zero:
        # Every node starts at 0 V and the low strobe precharges the latch before the first edge.
        # The shunt holds the thermal nodes of the trim varactors, where the matrix went singular.
        lines += [".options rshunt=1e12"]
        start = " uic"
    lines += [".control", f"let vdd = {vdd}", "let strobe = 0",
              f"stop when time > {STROBE_DELAY - 50e-12:.4e}",
              f"tran {step:.3e} {STROBE_PERIOD * (SEARCH_STROBES + 2) * (len(searches) + 1):.4e}{start}"]
    strobe = _strobe_block(level)
    previous = searches[0].trim
    for search in searches:
        # CODE CHANGE
        lines += [f"* {search.name.upper()}"]
        for index, bit in zip(range(5, -1, -1), code_bits(search.trim)):
            lines.append(f"alter vtrim{index} dc = {vdd * bit}")
        start = f"flip_{search.base} + " if search.base else ""
        base = next((s for s in searches if s.name == search.base), None)
        target = f"split_{search.base}" if base and base.trim == search.trim else "0"
        lines += [f"let cm = {search.cm_mv * 1e-3:.6f}", f"let x = {start}{search.guess_mv * 1e-3:.6f}",
                  f"let target = {target}", f"let guided = {0 if target == '0' else 1}",
                  "let lowset = 0", "let highset = 0", "let count = 0", "let done = 0",
                  "let xlow = 0", "let xhigh = 0", "let dlow = 0", "let dhigh = 0", "let flip = 0",
                  f"let margin = {MARGIN_MV * 1e-3:.4e}"]
        if search.trim != previous:
            # Skip one strobe so that the trim control lines settle
            lines += ["let vpv = cm", "let vnv = cm", "alter vp dc = $&vpv", "alter vn dc = $&vnv",
                      f"let tnext = {STROBE_DELAY:.4e} + strobe*{STROBE_PERIOD:.4e} + {STROBE_PERIOD - 50e-12:.4e}",
                      "delete all", "stop when time > $&tnext", "resume", "let strobe = strobe + 1"]
        previous = search.trim
        lines += ["while done = 0", strobe.rstrip("\n"),
                  "    let count = count + 1",
                  "    if dec = 1",
                  "      if highset = 0 or x < xhigh",
                  "        let xhigh = x", "        let dhigh = dread", "        let highset = 1",
                  "      end",
                  "    else",
                  "      if lowset = 0 or x > xlow",
                  "        let xlow = x", "        let dlow = dread", "        let lowset = 1",
                  "      end",
                  "    end",
                  "    if lowset = 1 and highset = 1",
                  "      let width = xhigh - xlow",
                  f"      if width < -{BRACKET_MV * 1e-3:.4e}",
                  "        echo search_fault = 2",
                  "        quit",
                  "      end",
                  f"      if abs(width) <= {BRACKET_MV * 1e-3:.4e}",
                  "        let flip = (xlow + xhigh)/2",
                  "        let done = 1",
                  "      else",
                  f"        let aim = x + (target - dread)/{gain}",
                  "        if dec = 1",
                  f"          let aim = aim - {AIM_MV * 1e-3:.4e}",
                  "        else",
                  f"          let aim = aim + {AIM_MV * 1e-3:.4e}",
                  "        end",
                  "        let x = (xlow + xhigh)/2",
                  f"        if guided = 1 and width > {2 * BRACKET_MV * 1e-3:.4e}",
                  f"          if aim > xlow + {INSIDE_MV * 1e-3:.4e} and aim < xhigh - {INSIDE_MV * 1e-3:.4e}",
                  "            let x = aim",
                  "          end",
                  "        end",
                  "      end",
                  "    else",
                  f"      let move = (target - dread)/{gain}",
                  "      if dec = 1",
                  "        if move > 0", "          let move = 0", "        end",
                  "        let move = move - margin",
                  "      else",
                  "        if move < 0", "          let move = 0", "        end",
                  "        let move = move + margin",
                  "      end",
                  f"      if move > {STEP_MV * 1e-3:.4e}", f"        let move = {STEP_MV * 1e-3:.4e}", "      end",
                  f"      if move < -{STEP_MV * 1e-3:.4e}", f"        let move = -{STEP_MV * 1e-3:.4e}", "      end",
                  "      let x = x + move",
                  "      let margin = 2*margin",
                  "    end",
                  f"    if count >= {SEARCH_STROBES} and done = 0",
                  "      echo search_fault = 3",
                  "      quit",
                  "    end",
                  "  end",
                  f"let flip_{search.name} = flip",
                  f"let split_{search.name} = (dlow + dhigh)/2",
                  "let flipmv = flip*1000",
                  f"echo flip_{search.name} = $&flipmv",
                  f"echo strobes_{search.name} = $&count"]
    lines += ["echo search_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# A strobe edge can stop the run on a time step that is too small (node cmpclk, seed 1 at ff), and
# the search is then repeated at a smaller largest step, where the decisions agree with 2 ps. On some
# seeds at ff (1 and 2) no operating point is found at any step, because gmin and source stepping
# fail with a singular matrix at the varactor thermal nodes. Those runs start from zero instead,
# which moved the flips of seed 1 at ff by up to 0.05 mV against a started run.
SEARCH_RUNS = ((2e-12, False), (1.5e-12, False), (1e-12, False), (2e-12, True), (1.5e-12, True), (1e-12, True))


def run_searches(folder, header, netlist, searches, vdd, first=0):
    """Flip points (pad mV), the strobe count, and the index of the SEARCH_RUNS entry that went through.

    The entries are tried from first on, and then from the start of the list.
    """
    order = rotated(len(SEARCH_RUNS), first)
    texts = [comparator_deck(header, netlist, searches, vdd, step=SEARCH_RUNS[k][0], from_zero=SEARCH_RUNS[k][1])
             for k in order]
    log, index = run_first(folder, "comparator", texts, allowed=SEARCH_NOTES)
    return (*read_searches(log, searches), order[index])


def read_searches(log, searches):
    if "search_fault" in log:
        code = re.search(r"search_fault = (\d)", log)
        reason = {"1": "the latch never regenerated", "2": "decisions cross by more than 1 mV",
                  "3": f"no 1 mV bracket within {SEARCH_STROBES} strobes"}
        raise SimulationError(f"comparator search failed: {reason.get(code.group(1) if code else '', 'unknown')}")
    found = values(log, ["search_done"] + [f"flip_{s.name}" for s in searches] + [f"strobes_{s.name}" for s in searches])
    return ({s.name: found[f"flip_{s.name}"] for s in searches},
            sum(int(found[f"strobes_{s.name}"]) for s in searches))


# DRIVER WAKE AND STEP RESPONSES

WAKE_EDGE = 0.2e-9
MAIN_STEP = 2.6e-9
POST_STEP = 3.6e-9
STEP_WINDOW = 0.6e-9
STEP_POINTS = 301
AC_FREQUENCY = 10e9


def step_deck(header, netlist, ratio=2.0, waveform="step.txt", step=2e-12, bias=None):
    """Idle exit with both streams low, then a main step and a post step; an .ac for the pad capacitance."""
    enables = POST_ENABLES[float(ratio)]
    edge = 10e-12
    lines = [f"driver wake and step responses at ratio {ratio:g}", *includes(header, netlist), "",
             "* BIAS", "Vdd vdd 0 {vdd}", "Iref vdd iref 100u", "Xbias vdd 0 iref vbcsclock vbref bias",
             "Xreplica vdd 0 vbref vbcs bias_replica",
             lanedeck.SLICE_REFERENCE.format(iref="iref"), "",
             "* DATA THROUGH 50 OHM, CML LEVELS", ".param vh={vdd} vl={vdd-0.3*vdd/0.7}"]
    for stream, start in (("main", MAIN_STEP), ("post", POST_STEP)):
        lines += [f"V{stream}p {stream}psrc 0 pwl(0 {{vl}} {start - edge / 2:.5e} {{vl}} {start + edge / 2:.5e} {{vh}})",
                  f"V{stream}n {stream}nsrc 0 pwl(0 {{vh}} {start - edge / 2:.5e} {{vh}} {start + edge / 2:.5e} {{vl}})",
                  f"R{stream}p {stream}psrc {stream}p 50", f"R{stream}n {stream}nsrc {stream}n 50"]
    lines += ["", "* CONTROLS THROUGH 100 OHM",
              f"Vidle idlesrc 0 pwl(0 {{vdd}} {WAKE_EDGE - edge:.5e} {{vdd}} {WAKE_EDGE + edge:.5e} 0)",
              "Ridle idlesrc idle 100"]
    for index in range(4):
        lines += [f"Vpost{index} post{index} 0 {{vdd*{(enables >> index) & 1}}}"]
    lines += ["Vzero zero 0 0"]
    ports = ["vdd", "0", "vbcs", "vbslice", "idle", "mainp", "mainn", "postp", "postn"]
    ports += [f"post{k}" for k in range(3, -1, -1)] + ["zero"] * 24 + ["txp", "txn"]
    lines += ["", "* DRIVER, 150 FF PADS AND 50 OHM FAR END TO VDD, AC PROBE ON TXP",
              "Xdrv " + " ".join(ports) + " driver",
              "Cpadp txp 0 150f", "Cpadn txn 0 150f", "Rfarp txp vdd 50", "Rfarn txn vdd 50",
              "Iprobe 0 txp dc 0 ac 1", ""]
    if bias:
        lines += [".nodeset " + " ".join(f"v({'iref' if net == 'iref_node' else net})={value:.6g}"
                                         for net, value in bias.items())]
    lines += [".options klu method=gear", ".save v(txp) v(txn)",
              f".tran {step:.3e} {POST_STEP + STEP_WINDOW:.5e}", ".control", "run",
              f"wrdata {waveform} v(txp)-v(txn)",
              f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}",
              "let ctotal = imag(1/v(txp))/(2*pi*frequency)",
              "let ctotalff = real(ctotal)*1e15", "echo pad_c_total_ff = $&ctotalff", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class StepResult:
    time_ps: list
    main_mv: list
    post_mv: list
    wake_ns: float
    pad_c_total_ff: float


def read_step(path, log):
    time, data = measure.read_wrdata(path, 2)
    vd = data[:, 0]
    if time[-1] < POST_STEP + STEP_WINDOW * 0.99:
        raise SimulationError(f"{path}: the run ends at {time[-1]:.3e} s")
    grid = np.linspace(0.0, STEP_WINDOW / 2, STEP_POINTS)
    before_main = float(np.interp(MAIN_STEP - 20e-12, time, vd))
    before_post = float(np.interp(POST_STEP - 20e-12, time, vd))
    main = np.interp(MAIN_STEP + grid, time, vd) - before_main
    post = np.interp(POST_STEP + grid, time, vd) - before_post
    wake = wake_time(time, vd, WAKE_EDGE, MAIN_STEP - 20e-12)
    total = values(log, ["pad_c_total_ff"])["pad_c_total_ff"]
    return StepResult(list(np.round(grid * 1e12, 3)), list(1e3 * main), list(1e3 * post), wake * 1e9, total)


def wake_time(time, vd, edge, end):
    """Time from the idle edge until the pad difference stays within 5 % of its final change."""
    time, vd = np.asarray(time, float), np.asarray(vd, float)
    if time[0] > edge or time[-1] < end:
        raise ValueError("the waveform does not cover the idle edge and the settled level")
    start = float(np.interp(edge, time, vd))
    final = float(np.interp(end, time, vd))
    change = final - start
    if abs(change) < 1e-3:
        raise ValueError(f"the pad moves only {change * 1e3:.3f} mV after the idle edge")
    window = (time >= edge) & (time <= end)
    outside = np.nonzero(np.abs(vd[window] - final) > 0.05 * abs(change))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    times = time[window]
    if last + 1 >= len(times):
        raise ValueError("the pad never settles within 5 % before the end of the window")
    return float(times[last + 1] - edge)


# FINAL-STAGE DUTY CYCLE

FINAL_CLOCK_PERIOD = 80e-12


def duty_deck(header, netlist, waveform="duty.txt"):
    """Final stage on a clean 12.5 GHz clock with even 1 and odd 0, so main and post toggle every UI."""
    lines = ["final stage duty cycle, alternating bits", *includes(header, netlist), "",
             "* SUPPLY", "Vfinal vdd 0 pwl(0 0 100p {vdd})", "",
             "* CLOCK THROUGH 50 OHM, 15 PS EDGES", ".param low={vdd-0.3*vdd/0.7} edge=15p",
             "Vckp ckpsrc 0 pulse({low} {vdd} 200p {edge} {edge} {40p-edge} 80p)",
             "Vckn cknsrc 0 pulse({vdd} {low} 200p {edge} {edge} {40p-edge} 80p)",
             "Rckp ckpsrc ckp 50", "Rckn cknsrc ckn 50", "",
             "* 4:2 OUTPUTS HELD, EVEN HIGH AND ODD LOW",
             "Vevenp evenpsrc 0 {vdd}", "Vevenn evennsrc 0 {low}", "Voddp oddpsrc 0 {low}", "Voddn oddnsrc 0 {vdd}",
             "Revenp evenpsrc evenp 200", "Revenn evennsrc evenn 200", "Roddp oddpsrc oddp 200", "Roddn oddnsrc oddn 200", "",
             "* FINAL STAGE INTO THE FIRST PRE-DRIVERS, 20.3 fF A SIDE",
             "Xfinal vdd 0 evenp evenn oddp oddn ckp ckn mainp mainn postp postn final_stage",
             "Cmainp mainp 0 20.3f", "Cmainn mainn 0 20.3f", "Cpostp postp 0 20.3f", "Cpostn postn 0 20.3f", "",
             ".tran 0.5p 1.2n uic", ".control", "run",
             f"wrdata {waveform} v(mainp)-v(mainn) v(postp)-v(postn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time, signal, start):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    keep = time >= start
    time, signal = time[keep], signal[keep]
    sign = np.sign(signal)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def duty_error(time, signal, start, ui):
    """Half the difference between the mean even and odd UI lengths of an alternating stream."""
    edges = crossings(time, signal, start)
    if len(edges) < 5:
        raise ValueError(f"only {len(edges)} crossings after {start:.3e} s")
    lengths = np.diff(edges)
    if np.any(np.abs(lengths - ui) > 0.4 * ui):
        raise ValueError(f"UI lengths {np.round(lengths * 1e12, 2)} ps are not an alternating stream")
    count = len(lengths) // 2 * 2
    even, odd = lengths[0:count:2], lengths[1:count:2]
    return abs(float(np.mean(even) - np.mean(odd))) / 2


def read_duty(path):
    time, data = measure.read_wrdata(path, 4)
    return max(duty_error(time, data[:, k], 0.6e-9, FINAL_CLOCK_PERIOD / 2) for k in range(2))


# RATE CHANGE

RATE_RELEASE = 2.05e-9
RATE_EDGE = 4.013e-9
RATE_STOP = 10.5e-9
RATE_CLOCK_RISE = 0.1075e-9
# The settling moved by 0.6 ps from a 2 ps to a 4 ps largest step (ss, seed 1) for 40 % less CPU
RATE_STEP = 4e-12


def rate_deck(header, netlist, waveform="rate.txt"):
    """Clock path from the bench clock to wclk, switched from full to half speed."""
    lines = ["clock path full to half speed", *includes(header, netlist), "",
             ".param period=80p", "* SUPPLY", "Vdd vdd 0 {vdd}", "",
             "* REFERENCE CURRENT, 100 UA WITH A 10 MEG SOURCE RESISTANCE", "Iref 0 iref 100u", "Rirefsource iref 0 10Meg", "",
             *benchclock.sources(RATE_CLOCK_RISE, "padp", "padn"), "",
             "* HOST CONTROLS THROUGH 200 OHM",
             f"Vrst rstsrc 0 pwl(0 {{vdd}} {RATE_RELEASE:.5e} {{vdd}} {RATE_RELEASE + 20e-12:.5e} 0)", "Rrst rstsrc rst 200",
             f"Vhalf halfsrc 0 pwl(0 0 {RATE_EDGE:.5e} 0 {RATE_EDGE + 20e-12:.5e} {{vdd}})", "Rhalf halfsrc half 200", "",
             "* CLOCK PATH",
             "Xbias vdd 0 iref vbcs vbref bias",
             "Xclkin vdd 0 padp padn vbcs ckp ckn clk_in",
             "Xprescaler vdd 0 ckp ckn rst bp bn div2",
             "Xratemux vdd 0 vbcs ckp ckn bp bn half ckfp ckfn rate_mux",
             "Xdiv42 vdd 0 ckfp ckfn rst ck42p ck42n div2_medium",
             "Xdiv84 vdd 0 ck42p ck42n rst ck84p ck84n div2_slow",
             "Xdiv168 vdd 0 ck84p ck84n rst ck168p ck168n div2_slow",
             "Xwclk vdd 0 ck168n ck168p wclk cml2cmos", "",
             "* LOADS OF THE FINAL STAGE, SER2 STAGES AND LAUNCH FLIP-FLOPS",
             *clockloads.CELL_LOADS,
             "Cwclk wclk 0 36f", "",
             # The bias nets start near their operating point so that the replica loop settles before reset
             ".ic v(vbcs)=0.43 v(vbref)=0.59",
             ".options klu", ".save v(wclk)", f".tran {RATE_STEP:.0e} {RATE_STOP:.5e}", ".control", "run",
             f"wrdata {waveform} v(wclk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rate_settle(time, wclk, edge, vdd, new_period, tolerance=0.02):
    """Time from the half edge to the first wclk rise after which every period is the new one."""
    rises = crossings(time, np.asarray(wclk, float) - vdd / 2, 0.0)
    rises = np.array([t for t in rises if np.interp(t + 1e-12, time, wclk) > vdd / 2])
    rises = rises[rises > edge]
    if len(rises) < 4:
        raise ValueError(f"only {len(rises)} wclk rises after the half edge")
    periods = np.diff(rises)
    good = np.abs(periods - new_period) <= tolerance * new_period
    if not good[-1] or not good[-2]:
        raise ValueError(f"wclk periods {np.round(periods * 1e12, 1)} ps never settle at {new_period * 1e12:.1f} ps")
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    return float(rises[first] - edge)


def read_rate(path, vdd):
    time, data = measure.read_wrdata(path, 2)
    return rate_settle(time, data[:, 0], RATE_EDGE, vdd, 16 * FINAL_CLOCK_PERIOD)
