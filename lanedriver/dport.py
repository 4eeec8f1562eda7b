import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lanedriver import blockdecks, clockloads, duty, measure
from lanedriver.lanedeck import WORD_PERIOD

BITS = 16
SETUP = 60e-12               # word valid from this long before a rising wclk edge at the flip-flops
HOLD = 40e-12                # to this long after it
TOLERANCE = 2e-12            # largest miss of a D crossing inside its window end
# Every D change aims this far inside its window end, so that a miss of up to 1 ps either way still
# tightens the window. A change outside the window would test less than the flow's constraint.
AIM = 1e-12
MIDDLE = WORD_PERIOD / 2     # offset of the extra change between two windows
STEP = 1e-12
# A 1 ps largest step took 14 Newton iterations a point with the kit cells' parasitics, and about
# 80 times the CPU of a 10 ps step. At 10 ps the trapezoidal runs stopped on a time step that was too
# small at the D changes (node ck168p). 5 ps went through, with steps down to 0.1 ps at the edges.
# A run that stops so is repeated down this list.
RUNS = ((5e-12, "trap"), (10e-12, "gear"), (2e-12, "gear"))

# 16:8 clock as the divider drives cml2cmos: high at vdd, low between 0.16 and 0.21 V over the
# corners (div2_slow on the lane's ck168 loads), about 20 ps 10-90 % edges
CLOCK_LOW = 0.19
CLOCK_RAMP = 25e-12
CLOCK_SOURCE_OHMS = 200
CLOCK_START = 100e-12
CLOCK_RUN = 1.3e-9
SETTLED = 0.8e-9             # first word edge after this, the second wclk rise after power-up
DATA_RAMP = 20e-12
PORT_LOAD = "20f"            # logic clock pin and route toward it, as the lane bench loads wclk

KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
DATA_DRIVER = "INVx1_ASAP7_75t_R"

# Every bit takes both values over the words, so it rises and falls at both window ends
SEED_WORDS = (0xA5C3, 0x3C96, 0x6E21, 0xD10B)


def words():
    sequence = []
    for word in SEED_WORDS:
        sequence += [word, word, word ^ 0xFFFF, word ^ 0xFFFF]
    return sequence


def bit(word, index):
    return (word >> index) & 1


# KIT CELLS

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [re.sub(r"\s\$.*$", "", line).rstrip() for line in lines]


def kit_cell(name, kit_path):
    """A cell and its parasitic subcircuits from the kit netlist, with FinFETs named as the OSDI models need."""
    kit_path = Path(kit_path)
    if not kit_path.is_file():
        raise FileNotFoundError(f"kit netlist not found: {kit_path}")
    subcircuits, current = {}, None
    for line in _logical_lines(kit_path.read_text(errors="replace")):
        tokens = line.split()
        if not tokens or line.startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            current = tokens[1]
            subcircuits[current] = [line]
        elif current is not None:
            if tokens[0].lower() == ".ends":
                subcircuits[current].append(".ends")
                current = None
            elif tokens[0][0] in "Mm":
                fields = ["N" + tokens[0]] + [f"l={w.split('=', 1)[1]}" if w.upper().startswith("L=") else w
                                              for w in tokens[1:] if not w.upper().startswith("W=")]
                subcircuits[current].append(" ".join(fields))
            else:
                subcircuits[current].append(line)
    if name not in subcircuits:
        raise ValueError(f"{kit_path}: no subcircuit {name}")
    parts = [key for key in subcircuits if key.startswith(f"PM_{name}%")] + [name]
    return "\n".join("\n".join(subcircuits[key]) for key in parts) + "\n"


def defines(netlist, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", Path(netlist).read_text(errors="replace")) is not None


# DECK

@dataclass
class Transition:
    bit: int
    rising: bool
    edge: int                 # index of the wclk edge whose window end it sits on
    offset: float             # -SETUP or +HOLD from that edge
    source: float             # middle of the PWL ramp


def planned_edges(first_edge, count):
    return [first_edge + k * WORD_PERIOD for k in range(count)]


def transitions(sequence, edges, delays):
    """D changes that hold word k from edges[k] - SETUP to edges[k] + HOLD, each AIM inside its window
    end, and the complement of the word outside its window.

    Where a bit of the next word equals the complement of this one, d changes once more half a word
    after the edge, so that every bit of every word changes at both ends of its window.
    delays maps (bit, rising) to the time from the middle of a PWL ramp to the D crossing.
    """
    changes = []
    for index in range(BITS):
        level = 1 - bit(sequence[0], index)
        for k, word in enumerate(sequence):
            wanted = bit(word, index)
            steps = [(-SETUP, wanted, AIM), (HOLD, 1 - wanted, -AIM)]
            if k + 1 < len(sequence) and bit(sequence[k + 1], index) != wanted:
                steps.append((MIDDLE, wanted, 0.0))
            for offset, value, inside in steps:
                if value != level:
                    rising = value == 1
                    target = edges[k] + offset + inside
                    changes.append(Transition(index, rising, k, offset, target - delays[(index, rising)]))
                    level = value
    return changes


def _pwl(changes, index, start_level):
    """Source of the inverter that drives D, so its levels are the complement of D's."""
    level = start_level
    points = [f"0 {{vdd*{1 - level}}}"]
    for change in sorted((c for c in changes if c.bit == index), key=lambda c: c.source):
        points.append(f"{change.source - DATA_RAMP / 2:.6e} {{vdd*{1 - level}}}")
        level = int(change.rising)
        points.append(f"{change.source + DATA_RAMP / 2:.6e} {{vdd*{1 - level}}}")
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, kit, changes, start_levels, stop, waveform, max_step=RUNS[0][0], method=RUNS[0][1]):
    width = WORD_PERIOD / 2 - CLOCK_RAMP
    lines = ["lanedriverslice word port d at the ends of its window", f".include {header}", f".include {netlist}"]
    if kit:
        lines.append(f".include {kit}")
    lines += ["", "* SUPPLY", "Vdd vdd 0 {vdd}", "",
              f"* 16:8 CLOCK THROUGH {CLOCK_SOURCE_OHMS} OHM", f".param cklow={CLOCK_LOW}",
              f"Vck168p ck168p_src 0 pulse({{cklow}} {{vdd}} {CLOCK_START:.4e} {CLOCK_RAMP:.3e} {CLOCK_RAMP:.3e} "
              f"{width:.4e} {WORD_PERIOD:.4e})",
              f"Vck168n ck168n_src 0 pulse({{vdd}} {{cklow}} {CLOCK_START:.4e} {CLOCK_RAMP:.3e} {CLOCK_RAMP:.3e} "
              f"{width:.4e} {WORD_PERIOD:.4e})",
              f"Rck168p ck168p_src ck168p {CLOCK_SOURCE_OHMS}", f"Rck168n ck168n_src ck168n {CLOCK_SOURCE_OHMS}",
              "* Clock gates of the 16:8 stage",
              *[line for line in clockloads.CELL_LOADS if line.startswith("Nser168")],
              "Cw_ck168p ck168p 0 {0.15f*wirescale}", "Cw_ck168n ck168n 0 {0.15f*wirescale}", "",
              "* WORD CLOCK, WIRED AS IN THE LANE",
              "Xwclk vdd 0 ck168n ck168p wclk cml2cmos", f"Cport wclk 0 {{{PORT_LOAD}*cscale}}", "",
              "* LAUNCH FLIP-FLOPS"]
    lines += [f"Xlaunch{k} 0 vdd wclk d{k} dqn{k} DFFHQNx1_ASAP7_75t_R" for k in range(BITS)]
    lines += ["", "* WORD FROM THE LOGIC THROUGH KIT INVERTERS"]
    for k in range(BITS):
        lines += [f"Vsource{k} a{k} 0 {_pwl(changes, k, start_levels[k])}",
                  f"Xdriver{k} 0 vdd a{k} d{k} {DATA_DRIVER}", f"Cw_d{k} d{k} 0 {{0.15f*wirescale}}"]
    lines += ["", "* SER_TREE INPUTS", "* Each QN drives the tree's cmos_inv and the gate of one 16:8 latch input pair (2 LVT fins)."]
    for k in range(BITS):
        lines += [f"Xinv{k} vdd 0 dqn{k} bit{k} cmos_inv", f"Nlatch{k} 0 dqn{k} 0 0 nmos_lvt l=21n nfin=2",
                  f"Cw_dqn{k} dqn{k} 0 {{0.15f*wirescale}}"]
    vectors = ["v(wclk)"] + [f"v(d{k})" for k in range(BITS)] + [f"v(dqn{k})" for k in range(BITS)]
    lines += ["", f".options klu method={method}", ".save " + " ".join(vectors),
              f".tran {STEP:.1e} {stop:.5e} 0 {max_step:.1e} uic",
              ".control", "run", f"wrdata {waveform} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waveform(path):
    time, data = measure.read_wrdata(path, 2 * (1 + 2 * BITS))
    return time, data[:, 0], data[:, 1:1 + BITS], data[:, 1 + BITS:]


# CLOCK RUN

# Trial D changes of the clock run, for the driver delays, between the wclk edges
TRIAL_RISE = 0.62e-9
TRIAL_FALL = 0.92e-9


def clock_changes():
    changes = []
    for k in range(BITS):
        changes += [Transition(k, True, 0, 0.0, TRIAL_RISE), Transition(k, False, 0, 0.0, TRIAL_FALL)]
    return changes


def wclk_rises(time, wclk, vdd, after):
    rises, _ = duty.crossings(time, wclk, vdd / 2)
    rises = rises[rises > after]
    if len(rises) < 2:
        raise ValueError(f"wclk rises {len(rises)} times after {after:.3e} s")
    periods = np.diff(rises)
    if np.any(np.abs(periods - WORD_PERIOD) > 1e-12):
        raise ValueError(f"wclk periods {np.round(periods * 1e12, 2)} ps, not {WORD_PERIOD * 1e12:.0f} ps")
    return rises


def driver_delays(time, d, vdd):
    """(bit, rising) -> time from the middle of the trial ramp to the D crossing."""
    delays = {}
    for k in range(BITS):
        rises, falls = duty.crossings(time, d[:, k], vdd / 2)
        rises, falls = rises[rises > TRIAL_RISE - WORD_PERIOD / 4], falls[falls > TRIAL_RISE - WORD_PERIOD / 4]
        if len(rises) != 1 or len(falls) != 1:
            raise ValueError(f"d{k} crosses vdd/2 {len(rises)} times up and {len(falls)} down in the clock run")
        delays[(k, True)] = float(rises[0] - TRIAL_RISE)
        delays[(k, False)] = float(falls[0] - TRIAL_FALL)
    return delays


# CHECKS

@dataclass
class Capture:
    words: int                # words whose 16 bits changed at both window ends and were sampled
    errors: int
    hold_ps: float            # least time from a rising wclk edge to the next D change, all bits and words
    setup_ps: float           # least time from a D change to the next rising wclk edge
    misses: list              # (bit, word) captured wrong


def match_edges(rises, planned):
    """The measured wclk rise next to each planned edge; a rise a quarter period away or more is none."""
    found = []
    for k, edge in enumerate(planned):
        near = rises[np.abs(rises - edge) < WORD_PERIOD / 4]
        if len(near) != 1:
            raise ValueError(f"{len(near)} rising wclk edges near the planned edge {k} at {edge * 1e12:.1f} ps")
        found.append(float(near[0]))
    return np.array(found)


def window_ends(changes, edges):
    """Per edge, the D change before it and after it as offsets from it (NaN where there is none).

    A change counts at a window end when it lies within TOLERANCE inside it. One outside the window
    fails, because the capture would then test less than the constraint.
    """
    setup = np.full(len(edges), np.nan)
    hold = np.full(len(edges), np.nan)
    after = np.searchsorted(changes, edges)
    before = after > 0
    setup[before] = edges[before] - changes[after[before] - 1]
    later = after < len(changes)
    hold[later] = changes[after[later]] - edges[later]
    for offsets, end, name in ((setup, SETUP, "before"), (hold, HOLD, "after")):
        near = np.abs(offsets - end) < WORD_PERIOD / 4
        loose = near & (offsets > end)
        if np.any(loose):
            worst = float(np.max(offsets[loose]))
            raise ValueError(f"d changes {worst * 1e12:.2f} ps {name} a wclk edge, outside the window's "
                             f"{end * 1e12:.0f} ps")
    at_setup = (setup <= SETUP) & (setup >= SETUP - TOLERANCE)
    at_hold = (hold <= HOLD) & (hold >= HOLD - TOLERANCE)
    return setup, hold, at_setup & at_hold


def check_capture(time, wclk, d, qn, sequence, planned, vdd):
    """Captured words at the rising wclk edges next to the planned ones, and the D offsets from them.

    A word counts when each of its bits changed at both ends of its window and QN was sampled half a
    word after its edge. Planned edges past the end of the record are not sampled.
    """
    time = np.asarray(time, float)
    wclk, d, qn = (np.asarray(x, float) for x in (wclk, d, qn))
    if d.shape != (len(time), BITS) or qn.shape != (len(time), BITS) or wclk.shape != time.shape:
        raise ValueError(f"waveforms of {len(time)} samples need wclk and {BITS} columns each of d and qn")
    if len(sequence) != len(planned) or not sequence:
        raise ValueError(f"{len(sequence)} words for {len(planned)} planned edges")
    sampled = sum(1 for edge in planned if edge + WORD_PERIOD / 2 <= time[-1])
    if not sampled:
        raise ValueError(f"the run ends at {time[-1]:.4e} s, before the first word is sampled")
    rises, _ = duty.crossings(time, wclk, vdd / 2)
    edges = match_edges(rises, planned[:sampled])

    hold, setup, both = [], [], np.ones(len(edges), bool)
    for k in range(BITS):
        rises, falls = duty.crossings(time, d[:, k], vdd / 2)
        changes = np.sort(np.concatenate([rises, falls]))
        if len(changes) == 0:
            raise ValueError(f"d{k} never changes")
        before, after, at_ends = window_ends(changes, edges)
        hold.append(after[np.isfinite(after)])
        setup.append(before[np.isfinite(before)])
        both &= at_ends

    # QN half a word after the edge, on the right rail by a quarter of the supply
    samples = np.array([np.interp(edges + WORD_PERIOD / 2, time, qn[:, k]) for k in range(BITS)])
    misses = []
    for k in range(BITS):
        for index in range(len(edges)):
            wanted_low = bit(sequence[index], k) == 1
            level = samples[k, index]
            right = level < 0.25 * vdd if wanted_low else level > 0.75 * vdd
            if not right:
                misses.append((k, index))
    hold, setup = np.concatenate(hold), np.concatenate(setup)
    if hold.size == 0 or setup.size == 0:
        raise ValueError("no d change before and after the sampled edges")
    return Capture(int(np.count_nonzero(both)), len(misses), float(np.min(hold)) * 1e12,
                   float(np.min(setup)) * 1e12, misses)


def placement(time, d, changes, edges, vdd):
    """Crossing minus its window end, at the measured edges, for every planned D change in turn."""
    crossings = [duty.crossings(time, d[:, k], vdd / 2) for k in range(BITS)]
    misses = []
    for change in changes:
        target = edges[change.edge] + change.offset
        found = crossings[change.bit][0 if change.rising else 1]
        near = found[np.abs(found - target) < WORD_PERIOD / 4]
        if len(near) != 1:
            raise ValueError(f"d{change.bit}: {len(near)} {'rising' if change.rising else 'falling'} crossings "
                             f"near {target * 1e12:.1f} ps")
        misses.append(float(near[0] - target))
    return np.array(misses)


def inward(changes, misses):
    """How far each D crossing lies inside its window end, negative outside; NaN between windows."""
    return np.array([miss if change.offset == -SETUP else -miss if change.offset == HOLD else np.nan
                     for change, miss in zip(changes, misses)])


def coverage(sequence):
    """Per bit, the changes at the setup end and at the hold end, rising and falling."""
    counts = []
    for k in range(BITS):
        seen = {"setup_rise": 0, "setup_fall": 0, "hold_rise": 0, "hold_fall": 0}
        for word in sequence:
            value = bit(word, k)
            seen["setup_rise" if value else "setup_fall"] += 1
            seen["hold_fall" if value else "hold_rise"] += 1
        counts.append(seen)
    return counts


# RUN

@dataclass
class PortResult:
    capture: Capture
    placement_ps: float       # largest miss of a D crossing against its window end
    recentred: bool
    first_edge: float


def run(header, netlist, vdd, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = None
    if not defines(netlist, DATA_DRIVER):
        kit = folder / "kit_cells.spice"
        if not os.environ.get("PDK_ROOT"):
            raise ValueError("PDK_ROOT is not set, so the kit's flip-flop netlist cannot be read")
        kit.write_text(kit_cell(DATA_DRIVER, Path(os.environ["PDK_ROOT"]) / KIT_NETLIST))
    sequence = words()
    short = [k for k, counts in enumerate(coverage(sequence)) if min(counts.values()) == 0]
    if short:
        raise ValueError(f"the words leave d{short[0]} without a rising or falling change at a window end")
    starts = [1 - bit(sequence[0], k) for k in range(BITS)]

    _simulate(folder, "clock", header, netlist, kit, clock_changes(), [0] * BITS, CLOCK_RUN)
    time, wclk, d, _ = read_waveform(folder / "clock.txt")
    rises = wclk_rises(time, wclk, vdd, SETTLED - WORD_PERIOD)
    delays = driver_delays(time, d, vdd)
    first = rises[-1] + WORD_PERIOD * np.ceil((SETTLED - rises[-1]) / WORD_PERIOD)
    planned = planned_edges(first, len(sequence))
    changes = transitions(sequence, planned, delays)
    stop = planned[-1] + WORD_PERIOD / 2 + 20e-12

    # A second run takes each D change back by its own miss, because the loaded edges and the
    # driver delays at the flip-flops' pins differ a little from the clock run
    for attempt in range(2):
        _simulate(folder, "dport", header, netlist, kit, changes, starts, stop)
        time, wclk, d, qn = read_waveform(folder / "dport.txt")
        rises, _ = duty.crossings(time, wclk, vdd / 2)
        edges = match_edges(rises, planned)
        misses = placement(time, d, changes, edges, vdd)
        depths = inward(changes, misses)
        worst = float(np.max(np.abs(misses)))
        ends = depths[np.isfinite(depths)]
        if np.all((ends >= 0) & (ends <= TOLERANCE)):
            break
        if attempt:
            raise ValueError(f"D crossings lie {ends.min() * 1e12:.2f} to {ends.max() * 1e12:.2f} ps inside "
                             f"their window ends after re-centring, not 0 to {TOLERANCE * 1e12:.0f} ps")
        aims = {-SETUP: AIM, HOLD: -AIM}
        changes = [Transition(c.bit, c.rising, c.edge, c.offset, c.source - miss + aims.get(c.offset, 0.0))
                   for c, miss in zip(changes, misses)]
    capture = check_capture(time, wclk, d, qn, sequence, planned, vdd)
    return PortResult(capture, worst * 1e12, attempt == 1, first)


def _simulate(folder, name, header, netlist, kit, changes, start_levels, stop):
    texts = [deck(header, netlist, kit, changes, start_levels, stop, f"{name}.txt", step, method) for step, method in RUNS]
    blockdecks.run_first(folder, name, texts)
