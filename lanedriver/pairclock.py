from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lanedriver import benchclock, blockdecks, clockloads, lanedeck, link, measure, mismatch, timing

ROOT = Path(__file__).resolve().parent.parent

# The lane's levels with the shared clock path and tx_pair in place of tx_lane, in the same order so
# that every mismatch draw falls on the same device
LEVELS = [*lanedeck.LEVELS[:-1], "circuits/levels/tx_clock_shared.sp", "circuits/levels/tx_pair.sp"]
TOP = "tx_pair"
SEEDS = (1, 2)              # lane 0 carries the lane bench's seed, and the clock path draws from it too
LANES = (0, 1)

# Bench timing of the single-lane timing bench, full speed
CLOCK_FIRST_RISE = timing.CLOCK_FIRST_RISE
RELEASE = timing.RELEASE
SPEED = timing.SPEEDS["full"]
# First 4:2 input change. The spine and the local ck42 buffer delay ck42 by about 24 ps
# against the single lane, so the data starts later than in the timing bench.
DATA_START = 1.90e-9
# 4:2 input streams of each lane, so that the two lanes carry different data
STREAM_STATES = (0x5A, 0x2D)

WAVEFORM = "pair_clock.txt"
SHARED_COLUMNS = ["ckfp", "ckfn", "ck42p", "ck42n"]  # at the first and second dividers
LANE_COLUMNS = ["ckfp", "ckfn", "ck42p", "ck42n", "ck84p", "ck84n", "ck168p", "ck168n", "wclk",
                "even", "odd", "ckf", "ck42", *timing.INPUT_LINES]
# A 1 ps largest step moved the swings by at most 0.2 mV and the margins by under 0.05 ps against
# 0.5 ps at tt, for half the CPU
STEP = 1e-12


def columns():
    return SHARED_COLUMNS + [f"{name}_{lane}" for lane in LANES for name in LANE_COLUMNS]


# SEEDED CELLS
# The bench takes each part from the seeded tx_pair by its instance path, so it instantiates whatever
# cell the level files place there, with that instance's own mismatch.
PARTS = {
    "ser4_0": ("xdata{lane}", "xtree", "xser4_0"),
    "ser4_1": ("xdata{lane}", "xtree", "xser4_1"),
    "final": ("xdata{lane}", "xfinal"),
    "replica": ("xdata{lane}", "xreplica"),
    "mainfirst": ("xdata{lane}", "xdriver", "xmainfirst"),
    "mainlast": ("xdata{lane}", "xdriver", "xmainlast"),
    "postfirst": ("xdata{lane}", "xdriver", "xpostfirst"),
    "postlast": ("xdata{lane}", "xdriver", "xpostlast"),
    "spine": ("xspine{lane}",),
    "ckfbuffer": ("xckfbuffer{lane}",),
    "ck42buffer": ("xck42buffer{lane}",),
}


def copy_of(subcircuits, path, top=TOP):
    """Cell that the seeded netlist instantiates at an instance path below top."""
    cell = top.lower()
    for instance in path:
        if cell not in subcircuits:
            raise ValueError(f"the seeded netlist has no cell {cell}")
        found = [tokens for tokens in subcircuits[cell].statements if tokens[0].lower() == instance.lower()]
        if len(found) != 1:
            raise ValueError(f"{subcircuits[cell].name} has {len(found)} instances {instance}")
        cell = mismatch.instance_target(found[0]).lower()
    if cell not in subcircuits:
        raise ValueError(f"the seeded netlist has no cell {cell}")
    return cell


def copies(netlist_text):
    """Cells of the shared clock path ("clock") and of each lane's parts, {lane: {part: cell}}."""
    _, subcircuits = mismatch.parse(netlist_text)
    found = {"clock": copy_of(subcircuits, ("xclock",))}
    for lane in LANES:
        found[lane] = {part: copy_of(subcircuits, [word.format(lane=lane) for word in path])
                       for part, path in PARTS.items()}
    return found


def seeded_netlist(netlist, folder, seeds=SEEDS):
    """The cells and level files as one netlist with tx_pair's mismatch: lane 1 draws from its own seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"cells_pair_seed{seeds[0]}_{seeds[1]}.spice"
    return mismatch.write([netlist, *(ROOT / level for level in LEVELS)], seeds[0], target, top=TOP,
                          reseed={"Xdata1": (seeds[1], ["tx_clock"])}).resolve()


# DECK

def _lane_lines(lane, cells, data_start):
    s = f"_{lane}"
    bits_per_line = int((SPEED.stop - data_start) / (2 * SPEED.ckf_period)) + 2
    stream = measure.prbs7(4 * bits_per_line + 13, state=STREAM_STATES[lane])
    lines = [f"* LANE {lane}",
             f"Xspine{lane} 0 ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk vbcs ckfp_spine{lane} "
             f"ckfn_spine{lane} ck42p_spine{lane} ck42n_spine{lane} ck84p{s} ck84n{s} ck168p{s} ck168n{s} wclk{s} "
             f"vbcs{s} {cells['spine']}",
             f"Xckfbuffer{lane} vdd 0 vbcs{s} ckfp_spine{lane} ckfn_spine{lane} ckfp{s} ckfn{s} {cells['ckfbuffer']}",
             f"Xck42buffer{lane} vdd 0 vbcs{s} ck42p_spine{lane} ck42n_spine{lane} ck42p{s} ck42n{s} "
             f"{cells['ck42buffer']}",
             "* 8:4 outputs from the bench, each changing midway between the falling ck42 crossings"]
    for index, name in enumerate(timing.INPUT_LINES):
        lines += timing._data_source(f"lane{lane}_{name}", stream[index::4][:bits_per_line], SPEED, data_start)
    inputs = {name: (f"lane{lane}_{name}p", f"lane{lane}_{name}n") for name in timing.INPUT_LINES}
    lines += [
        f"Xser4_0{s} vdd 0 {' '.join(inputs['s8_0'])} {' '.join(inputs['s8_2'])} ck42n{s} ck42p{s} s4evenp{s} "
        f"s4evenn{s} {cells['ser4_0']}",
        f"Xser4_1{s} vdd 0 {' '.join(inputs['s8_1'])} {' '.join(inputs['s8_3'])} ck42n{s} ck42p{s} s4oddp{s} "
        f"s4oddn{s} {cells['ser4_1']}",
        f"Xfinal{s} vdd 0 s4evenp{s} s4evenn{s} s4oddp{s} s4oddn{s} ckfp{s} ckfn{s} mainp{s} mainn{s} postp{s} "
        f"postn{s} {cells['final']}",
        f"Xreplica{s} vdd 0 vbref vbcsdata{s} {cells['replica']}",
        f"Xmainfirst{s} vdd 0 vbcsdata{s} run mainp{s} mainn{s} main1p{s} main1n{s} {cells['mainfirst']}",
        f"Xmainlast{s} vdd 0 vbcsdata{s} run main1p{s} main1n{s} main2p{s} main2n{s} {cells['mainlast']}",
        f"Xpostfirst{s} vdd 0 vbcsdata{s} run postp{s} postn{s} post1p{s} post1n{s} {cells['postfirst']}",
        f"Xpostlast{s} vdd 0 vbcsdata{s} run post1p{s} post1n{s} post2p{s} post2n{s} {cells['postlast']}",
        "* Slice gates, 12 pairs on each last stage output",
        f"Cmain2p{s} main2p{s} 0 {{60f*cscale}}",
        f"Cmain2n{s} main2n{s} 0 {{60f*cscale}}",
        f"Cpost2p{s} post2p{s} 0 {{60f*cscale}}",
        f"Cpost2n{s} post2n{s} 0 {{60f*cscale}}",
        "* Clock switches of the 8:4 and 16:8 cells",
    ]
    for line in clockloads.CELL_LOADS:
        words = line.split()
        if not line.startswith(("Nser84", "Nser168")):
            continue
        words[0] += s
        words[2] += s
        lines.append(" ".join(words))
    lines += ["* Sixteen launch flip-flop clock pins as inverter gates",
              f"Nflopn{s} flopn{s} wclk{s} 0 0 nmos_lvt l=21n nfin=64",
              f"Nflopp{s} flopn{s} wclk{s} vdd vdd pmos_lvt l=21n nfin=64", ""]
    return lines


def deck(header, netlist, data_start=DATA_START, step=STEP):
    """tx_pair's clock tree from the bench clock into both lanes' 4:2 and final stages and their loads."""
    parts = copies(Path(netlist).read_text(errors="replace"))
    lines = ["pair clock tree, shared clock path, spines and local buffers into both lanes",
             *blockdecks.includes(header, netlist), "",
             "* SUPPLY AND REFERENCE",
             "Vdd vdd 0 pwl(0 0 100p {vdd})",
             "Iref 0 iref 100u",
             "Rirefsource iref 0 10Meg", "",
             *benchclock.sources(CLOCK_FIRST_RISE, "padp", "padn"), "",
             "* HOST CONTROLS THROUGH 200 OHM",
             f"Vrst rstsrc 0 pwl(0 0 100p {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 20e-12:.4e} 0)",
             "Rrst rstsrc rst 200",
             "Vhalf halfsrc 0 0",
             "Rhalf halfsrc half 200",
             "Ven ensrc 0 {vdd}",
             "Ren ensrc run 200", "",
             "* SHARED CLOCK PATH",
             "Xclock vdd 0 padp padn iref rst half ckfp ckfn ck42p ck42n ck84p ck84n ck168p ck168n wclk vbref vbcs "
             + parts["clock"],
             "* Logic clock pin and its route, as the lane bench loads wclk",
             "Cwclk wclk 0 20f", ""]
    for lane in LANES:
        lines += _lane_lines(lane, parts[lane], data_start)
    probes = [f"v({name})" for name in SHARED_COLUMNS]
    for lane in LANES:
        s = f"_{lane}"
        probes += [f"v({name}{s})" for name in ("ckfp", "ckfn", "ck42p", "ck42n", "ck84p", "ck84n", "ck168p",
                                                 "ck168n", "wclk")]
        probes += [f"v(s4evenp{s})-v(s4evenn{s})", f"v(s4oddp{s})-v(s4oddn{s})", f"v(ckfp{s})-v(ckfn{s})",
                   f"v(ck42p{s})-v(ck42n{s})"]
        probes += [f"v(lane{lane}_{name}p)-v(lane{lane}_{name}n)" for name in timing.INPUT_LINES]
    lines += [
        "* The bias nets start near their operating point to shorten the replica loops' start.",
        ".ic v(vbcs)=0.43 v(vbref)=0.47 " + " ".join(f"v(vbcsdata_{lane})=0.43" for lane in LANES),
        ".options klu",
        f".tran {step:.2e} {SPEED.stop:.4e} uic", "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {WAVEFORM} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASURES

def side_swing(time, plus, minus, t_start, period):
    """Smaller of the two sides' lowest whole-period peak-to-peak after t_start, in the waveform's units."""
    time = np.asarray(time, dtype=float)
    swings = []
    for name, values in (("plus", plus), ("minus", minus)):
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or time.ndim != 1:
            raise ValueError(f"{name} side: shape {values.shape} differs from time {time.shape}")
        try:
            swings.append(link.swing(time, values, t_start, period))
        except ValueError as error:
            raise ValueError(f"{name} side: {error}") from None
    return min(swings)


def toggles(time, plus, minus, t_start, period, name):
    """Raises unless a clock pair crosses zero at least twice after t_start, with rising crossings a period apart."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    keep = time >= t_start
    rises = timing.rising_crossings(time[keep], difference[keep])
    if rises.size < 2:
        raise ValueError(f"{name} rises {rises.size} times after {t_start:.4e} s, so it does not run")
    periods = np.diff(rises)
    if np.any(np.abs(periods - period) > 0.1 * period):
        raise ValueError(f"{name} periods {np.round(periods * 1e12, 1)} ps, not the {period * 1e12:.0f} ps expected")


@dataclass(frozen=True)
class LaneFigures:
    ckf_swing_mv: float       # final stage's clock pair, smaller side
    ck42_swing_mv: float      # 4:2 stage's clock pair
    ck84_swing_mv: float      # spine's far end at the 8:4 cells
    ck168_swing_mv: float     # spine's far end at the 16:8 cells
    wclk_swing_v: float       # spine's far end at the launch flip-flops
    final: timing.Margins
    feed: timing.Margins      # 4:2 inputs against the falling ck42 crossings, a check of the stimulus


@dataclass(frozen=True)
class PairFigures:
    shared_ckf_swing_mv: float
    shared_ck42_swing_mv: float
    lanes: tuple


def read_waveform(path):
    names = columns()
    time, values = measure.read_wrdata(path, len(names) + 1, single_scale=True)
    return time, dict(zip(names, values.T))


def lane_figures(time, wave, lane, t_start=SPEED.t_start):
    s = f"_{lane}"
    period = SPEED.ckf_period
    for name, divide in (("ckf", 1), ("ck42", 2), ("ck84", 4), ("ck168", 8)):
        toggles(time, wave[f"{name}p{s}"], wave[f"{name}n{s}"], t_start, divide * period, f"lane {lane} {name}")
    swing = {name: 1e3 * side_swing(time, wave[f"{name}p{s}"], wave[f"{name}n{s}"], t_start, divide * period)
             for name, divide in (("ckf", 1), ("ck42", 2), ("ck84", 4), ("ck168", 8))}
    wclk = np.asarray(wave[f"wclk{s}"])
    final = timing.final_stage_margins(time, {"even": wave[f"even{s}"], "odd": wave[f"odd{s}"]}, wave[f"ckf{s}"],
                                       t_start)
    feed = timing.final_stage_margins(time, {name: wave[f"{name}{s}"] for name in timing.INPUT_LINES},
                                      -np.asarray(wave[f"ck42{s}"]), t_start)
    return LaneFigures(swing["ckf"], swing["ck42"], swing["ck84"], swing["ck168"],
                       float(wclk[time >= t_start].max() - wclk[time >= t_start].min()), final, feed)


def figures_of(time, wave, t_start=SPEED.t_start):
    toggles(time, wave["ckfp"], wave["ckfn"], t_start, SPEED.ckf_period, "shared ckf")
    toggles(time, wave["ck42p"], wave["ck42n"], t_start, 2 * SPEED.ckf_period, "shared ck42")
    return PairFigures(1e3 * side_swing(time, wave["ckfp"], wave["ckfn"], t_start, SPEED.ckf_period),
                       1e3 * side_swing(time, wave["ck42p"], wave["ck42n"], t_start, 2 * SPEED.ckf_period),
                       tuple(lane_figures(time, wave, lane, t_start) for lane in LANES))


def centred_start(time, wave, data_start):
    """Data start that puts both lanes' 4:2 inputs midway between their falling ck42 crossings.

    The lanes share the divider phase, so one start serves both; it is moved by the mean of the
    two lanes' offsets.
    """
    bit = 2 * SPEED.ckf_period
    offsets = []
    for lane in LANES:
        s = f"_{lane}"
        falls = timing.rising_crossings(time, -np.asarray(wave[f"ck42{s}"]))
        falls = falls[falls > RELEASE]
        if falls.size < 2:
            raise ValueError(f"lane {lane} ck42 does not run after the reset release")
        found = np.concatenate([timing.crossings(time, np.asarray(wave[f"{name}{s}"])) for name in timing.INPUT_LINES])
        found = found[found > falls[0]]
        if found.size == 0:
            raise ValueError(f"lane {lane}: no 4:2 input transition after ck42 starts")
        offsets.append(float(np.median((found - falls[0]) % bit - bit / 2)))
    return data_start - float(np.mean(offsets))


def printed(result):
    """Figures that the bench prints, by name."""
    out = {"ckf_shared_swing_mv": result.shared_ckf_swing_mv, "ck42_shared_swing_mv": result.shared_ck42_swing_mv}
    for lane, figures in zip(LANES, result.lanes):
        out.update({
            f"ckf_swing_lane{lane}_mv": figures.ckf_swing_mv,
            f"ck42_swing_lane{lane}_mv": figures.ck42_swing_mv,
            f"final_setup_lane{lane}_ps": figures.final.setup_ps,
            f"final_hold_lane{lane}_ps": figures.final.hold_ps,
            f"ck84_swing_lane{lane}_mv": figures.ck84_swing_mv,
            f"ck168_swing_lane{lane}_mv": figures.ck168_swing_mv,
            f"wclk_swing_lane{lane}_v": figures.wclk_swing_v,
            f"feed_margin_lane{lane}_ps": min(figures.feed.setup_ps, figures.feed.hold_ps),
        })
    return out


# RUN

def run(header, netlist, folder, seeds=SEEDS):
    """Seeds the netlist, runs the deck and re-centres the data once when needed.

    Returns the figures, the number of deck runs and the data start of the last one.
    """
    folder = Path(folder)
    cells = seeded_netlist(netlist, folder, seeds)
    start = DATA_START
    runs = 0
    for _ in range(2):
        blockdecks.run(folder, "pair_clock", deck(header, cells, start))
        runs += 1
        time, wave = read_waveform(folder / WAVEFORM)
        centred = centred_start(time, wave, start)
        if abs(centred - start) < SPEED.ckf_period / 4:
            break
        start = centred
    result = figures_of(time, wave)
    for lane, figures in zip(LANES, result.lanes):
        worst = min(figures.feed.setup_ps, figures.feed.hold_ps)
        if worst < timing.FEED_LIMIT * SPEED.ckf_period * 1e12:
            raise ValueError(f"lane {lane} 4:2 inputs change {worst:.1f} ps from a falling ck42 crossing, "
                             "the stimulus missed the middle of the window")
    return result, runs, start
