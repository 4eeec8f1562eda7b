import argparse
import json
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from lanedriver import benchclock, blockdecks, blocks, halfdeck, lanedeck, measure, timing
from lanedriver.blockdecks import code_bits
from model import params as model
from model import pulse
from model.params import POST_ENABLES, RATIOS, ratio_key

UI = 40e-12
INPUT_PERIOD = 4 * UI        # each 4:2 input carries every fourth bit
RST_RELEASE = 1.245e-9       # as in the lane, between two bench clock edges
CLOCK_RUN = 2.6e-9
DATA_AFTER = 1.6e-9          # first 4:2 input change at the first ck42 rise after this
INPUT_LAG = 0.0              # inputs start to change at a ck42 rise, midway between its sampling edges
BITS = 160                   # fit record, a whole number of 4:2 periods
FIT_SEED = 25
LATENCY_ROOM = 0.5e-9        # 4:2 stage, final stage, pre-drivers and slices after the last input change
STEP = 2e-12
EDGE = 15e-12
BENCH_PAD = "150f"
BENCH_LOAD_OHM = 50.0
FEED_MARGIN = 0.3 * INPUT_PERIOD

# Serial bit k rides on input (k mod 4) of the 4:2 stage, in the tree's order: the even ser2 takes
# bits 0 and 2 of each group of four, the odd one bits 1 and 3
INPUTS = halfdeck.INPUTS

# Output impedance from a differential probe at the pads
AC_POINTS = "ac lin 20 1e9 20e9"
IMPEDANCE_BAND = (1e9, 20e9)


@dataclass(frozen=True)
class Codes:
    offset: int = 0
    tap: int = 0
    cmptrim: int = 0


def bits():
    """Random bits from a fixed seed, the pattern the pulses are fitted on.

    The model is judged on the lane's PRBS7, so the fit takes bits the lane never sends. PRBS7 also
    ties every bit's edge weight to the bit 55 UI later, and its 127 windows repeat, where independent
    bits set every pulse and edge sample by bit combinations that random data will carry.
    """
    return np.random.default_rng(FIT_SEED).integers(0, 2, BITS).astype(np.uint8)


def judged_sequence(sent):
    """True where sent is the lane's PRBS7 from some state, or its inverse."""
    sent = np.asarray(sent)
    for state in range(1, 128):
        prbs = measure.prbs7(sent.size, state=state)
        if np.array_equal(sent, prbs) or np.array_equal(sent, 1 - prbs):
            return True
    return False


# DECK PARTS

def _driver_and_comparator(ratio, codes):
    """Driver at the ratio with the codes, and the sense comparator idle on the pads as tx_lane has it."""
    enables = POST_ENABLES[float(ratio)]
    ports = ["vdd", "0", "vbcs", "vbslice", "zero", "mainp", "mainn", "postp", "postn"]
    ports += [f"post{k}" for k in range(3, -1, -1)] + ["zero"] * 12
    ports += [f"off{k}" for k in range(5, -1, -1)] + [f"tap{k}" for k in range(5, -1, -1)] + ["txp", "txn"]
    lines = ["* CONTROLS", "Vzero zero 0 0"]
    lines += [f"Vpost{k} post{k} 0 {{vdd*{(enables >> k) & 1}}}" for k in range(4)]
    for prefix, value in (("off", codes.offset), ("tap", codes.tap), ("trim", codes.cmptrim)):
        lines += [f"V{prefix}{k} {prefix}{k} 0 {{vdd*{bit}}}" for k, bit in zip(range(5, -1, -1), code_bits(value))]
    lines += ["", "* DRIVER, SENSE COMPARATOR IDLE, 150 FF PADS AND 50 OHM TO VDD",
              "Xdriver " + " ".join(ports) + " driver",
              "Xcmp vdd 0 txp txn zero zero zero " + " ".join(f"trim{k}" for k in range(5, -1, -1))
              + " cmpout sense_cmp",
              f"Cpadp txp 0 {BENCH_PAD}", f"Cpadn txn 0 {BENCH_PAD}",
              f"Rfarp txp vdd {BENCH_LOAD_OHM:g}", f"Rfarn txn vdd {BENCH_LOAD_OHM:g}"]
    return lines


def _clock_path(header, netlist, bias_start, vdd):
    """Supply, bias, bench clock and the full-speed clock path with the dividers released."""
    rise = EDGE / 0.8
    lines = [f".include {header}", f".include {netlist}", "",
             "* SUPPLY AND REFERENCE CURRENT", "Vdd vdd 0 {vdd}",
             "Iref vdd iref_node 100u", "Riref vdd iref_node 1meg",
             "Xbias vdd 0 iref_node vbcsclock vbref bias", "Xreplica vdd 0 vbref vbcs bias_replica",
             lanedeck.SLICE_REFERENCE.format(iref="iref_node"), "",
             *benchclock.sources(lanedeck.CLOCK_FIRST_RISE, "ckp_pad", "ckn_pad"), "",
             "* HOST RESET, FULL SPEED",
             f"Vrst rst_src 0 pwl(0 {{vdd}} {RST_RELEASE:.4e} {{vdd}} {RST_RELEASE + rise:.4e} 0)",
             "Rrst rst_src rst 100", "Vhalf half_src 0 0", "Rhalf half_src half 100", "",
             "* CLOCK PATH",
             "Xclkin vdd 0 ckp_pad ckn_pad vbcsclock cinp cinn clk_in",
             "Xprescaler vdd 0 cinp cinn rst chalfp chalfn div2",
             "Xratemux vdd 0 vbcsclock cinp cinn chalfp chalfn half ckfp ckfn rate_mux",
             "Xdiv42 vdd 0 ckfp ckfn rst ck42p ck42n div2_medium",
             "Xdiv84 vdd 0 ck42p ck42n rst ck84p ck84n div2_slow", ""]
    # The clock input and its pads start where they run, because from 0 V the prescaler runs free
    # for about 2.5 ns and then settles for several more
    start = lanedeck.part_start(bias_start)
    return lines, "\n".join([".ic " + " ".join(f"v({net})={value:.6g}" for net, value in start.items()),
                             lanedeck.clock_input_start("xclkin")])


# DECKS

def clock_deck(header, netlist, bias_start, vdd, waveform):
    """Clock path with the 4:2 stage and the final stage as its loads, for the ck42 edges."""
    lines, start = _clock_path(header, netlist, bias_start, vdd)
    lines = ["lanedriverslice clock path at full speed, for the pattern deck"] + lines
    lines += ["* 4:2 STAGE AND FINAL STAGE AS CLOCK LOADS, INPUTS HELD",
              "Xload0 vdd 0 vdd vdd vdd vdd ck42n ck42p evenp evenn ser2",
              "Xload1 vdd 0 vdd vdd vdd vdd ck42n ck42p oddp oddn ser2",
              "Xfinal vdd 0 evenp evenn oddp oddn ckfp ckfn mainp mainn postp postn final_stage", "",
              start, ".options klu", ".save v(ck42p) v(ck42n)",
              f".tran {STEP:.3e} {CLOCK_RUN:.4e} uic", ".control", "run",
              f"wrdata {waveform} v(ck42p)-v(ck42n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pattern_deck(header, netlist, bias_start, vdd, ratio, codes, first_change, waveform):
    """The fit pattern through the 4:2 stage, final stage and driver into the bench pads, on the running
    clock path."""
    lines, start = _clock_path(header, netlist, bias_start, vdd)
    lines = [f"lanedriverslice pad pattern at ratio {ratio:g}"] + lines
    sent = bits()
    lines.append("* 4:2 INPUTS, ONE BIT OF EVERY FOUR EACH")
    for offset, name in INPUTS.items():
        lines += halfdeck.input_source(name, [int(b) for b in sent[offset::4]], first_change, INPUT_PERIOD)
    lines += ["", "* 4:2 STAGE AND FINAL STAGE",
              "Xser4_0 vdd 0 a0p a0n b0p b0n ck42n ck42p evenp evenn ser2",
              "Xser4_1 vdd 0 a1p a1n b1p b1n ck42n ck42p oddp oddn ser2",
              "Xfinal vdd 0 evenp evenn oddp oddn ckfp ckfn mainp mainn postp postn final_stage", ""]
    lines += _driver_and_comparator(ratio, codes)
    stop = first_change + (len(sent) // 4) * INPUT_PERIOD + LATENCY_ROOM
    lines += ["", start, ".options klu",
              ".save v(txp) v(txn) v(ckfp) v(ckfn) v(ck42p) v(ck42n) "
              + " ".join(f"v({name}p) v({name}n)" for name in INPUTS.values()),
              f".tran {STEP:.3e} {stop:.4e} uic", ".control", "run",
              f"wrdata {waveform} v(txp)-v(txn) v(ckfp)-v(ckfn) v(ck42n)-v(ck42p) "
              + " ".join(f"v({name}p)-v({name}n)" for name in INPUTS.values()),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def impedance_deck(header, netlist, ratio, codes, waveform, bias=None, klu=True):
    """Small-signal pad impedance of the driver and comparator, running with a repeated 1 on both streams.

    A differential probe current of 1 A goes into txp and out of txn, so v(txp)-v(txn) is the
    differential impedance of driver, comparator and bench load together. The fallback for a seed
    whose operating point fails takes bias, the bias deck's operating point on this deck's nets
    (lanedeck.bias_nets), as a nodeset, ngspice's own sparse solver in place of KLU and 1 Tohm from
    every node to ground.
    """
    lines = [f"lanedriverslice driver output impedance at ratio {ratio:g}", f".include {header}",
             f".include {netlist}", "", "* SUPPLY AND BIAS", "Vdd vdd 0 {vdd}",
             "Iref vdd iref_node 100u", "Riref vdd iref_node 1meg",
             "Xbias vdd 0 iref_node vbcsclock vbref bias", "Xreplica vdd 0 vbref vbcs bias_replica",
             lanedeck.SLICE_REFERENCE.format(iref="iref_node"), "",
             "* PRE-DRIVER INPUTS HELD AT 1 THROUGH 200 OHM, CML LEVELS",
             "Vhigh high 0 {vdd}", "Vlow low 0 {vdd-0.3*vdd/0.7}",
             "Rmainp high mainp 200", "Rmainn low mainn 200", "Rpostp high postp 200", "Rpostn low postn 200", ""]
    lines += _driver_and_comparator(ratio, codes)
    lines += ["", "* DIFFERENTIAL PROBE", "Iprobe txn txp dc 0 ac 1", ""]
    if bias:
        lines += [".nodeset " + " ".join(f"v({net})={value:.6g}" for net, value in bias.items())]
    lines += [".options klu" if klu else ".options rshunt=1e12", ".control", AC_POINTS, "let zdiff = v(txp)-v(txn)",
              f"wrdata {waveform} real(zdiff) imag(zdiff)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

WAVEFORM_COLUMNS = ["tx", "ckf", "ck42_falling", *INPUTS.values()]


def read_pattern(path):
    time, values = measure.read_wrdata(path, columns=2 * len(WAVEFORM_COLUMNS))
    return time, dict(zip(WAVEFORM_COLUMNS, values.T))


def feed_margins(time, signals, first_change):
    """4:2 inputs against the falling ck42 edges that sample them."""
    return timing.final_stage_margins(time, {name: signals[name] for name in INPUTS.values()},
                                      signals["ck42_falling"], first_change)


def read_impedance(path):
    """Frequency and complex differential impedance from the impedance deck's wrdata file."""
    frequency, values = measure.read_wrdata(path, columns=4)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: not an impedance record over three or more rising frequencies")
    return frequency, values[:, 0] + 1j * values[:, 1]


def driver_admittance(f, z_differential, pad_f=150e-15, load_ohm=BENCH_LOAD_OHM):
    """Admittance a side of driver and comparator: the probe's impedance less the bench pad and load."""
    f = np.asarray(f, float)
    side = 2 / np.asarray(z_differential, complex)
    return side - 1 / load_ohm - 2j * np.pi * f * pad_f


def output_rc(f, admittance, band=IMPEDANCE_BAND):
    """Parallel R and C a side that fit the measured admittance over the band (ohm, fF).

    G is the band's mean conductance and C the least-squares slope of the susceptance through
    the origin.
    """
    f = np.asarray(f, float)
    admittance = np.asarray(admittance, complex)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three impedance points inside the band")
    omega, y = 2 * np.pi * f[inside], admittance[inside]
    conductance = float(np.mean(y.real))
    capacitance = float(np.sum(omega * y.imag) / np.sum(omega ** 2))
    if not conductance > 0 or not capacitance > 0:
        raise ValueError(f"driver conductance {conductance:.4g} S and capacitance {capacitance:.4g} F "
                         "are not those of a back-terminated driver")
    return 1 / conductance, capacitance * 1e15


# RUN

@dataclass
class PadPattern:
    time: np.ndarray             # s
    tx: np.ndarray               # pad differential, V
    bits: np.ndarray             # serial bits sent, bit 0 first
    first_change: float          # first 4:2 input change, s
    feed_setup_ps: float         # 4:2 inputs against falling ck42
    feed_hold_ps: float
    frequency: np.ndarray        # impedance probe, Hz
    admittance: np.ndarray       # driver and comparator a side, S
    driver_r_ohm: float
    driver_c_ff: float


def pad_pattern(header, netlist, vdd, folder, run, ratio, codes, bias_start):
    """Pad waveform of the fit pattern and the driver's output admittance at the lane's codes.

    run(folder, name, text) runs ngspice on a deck and returns its log.
    """
    folder.mkdir(parents=True, exist_ok=True)
    # KLU found the operating point singular for a seed at ff, where the sparse solver from the bias
    # cell's own operating point converges
    bias = lanedeck.part_start(bias_start)
    try:
        run(folder, "impedance", impedance_deck(header, netlist, ratio, codes, "impedance.txt"))
    except (SystemExit, RuntimeError):
        (folder / "impedance.log").replace(folder / "impedance.failed.log")
        run(folder, "impedance", impedance_deck(header, netlist, ratio, codes, "impedance.txt", bias=bias, klu=False))
    frequency, z_differential = read_impedance(folder / "impedance.txt")
    admittance = driver_admittance(frequency, z_differential)
    driver_r, driver_c = output_rc(frequency, admittance)

    run(folder, "clock", clock_deck(header, netlist, bias_start, vdd, "clock.txt"))
    time, values = measure.read_wrdata(folder / "clock.txt", columns=2)
    first_change = timing.rise_after(time, values[:, 0], DATA_AFTER, INPUT_PERIOD, edges=3) + INPUT_LAG

    # The loads of the whole deck can start the dividers a ckf period away from the clock run, so the
    # sources are placed again from the run's own ck42 when they land near its sampling edges
    for attempt in range(2):
        run(folder, "pattern", pattern_deck(header, netlist, bias_start, vdd, ratio, codes, first_change,
                                            "pattern.txt"))
        time, signals = read_pattern(folder / "pattern.txt")
        feed = feed_margins(time, signals, first_change)
        if min(feed.setup_ps, feed.hold_ps) * 1e-12 >= FEED_MARGIN:
            break
        if attempt:
            raise ValueError(f"pattern deck: the 4:2 inputs change {feed.setup_ps:.1f} ps before and "
                             f"{feed.hold_ps:.1f} ps after the ck42 edges that sample them, twice")
        first_change += (feed.setup_ps - feed.hold_ps) / 2 * 1e-12
    return PadPattern(time=time, tx=signals["tx"], bits=bits(), first_change=first_change,
                      feed_setup_ps=feed.setup_ps, feed_hold_ps=feed.hold_ps, frequency=frequency,
                      admittance=admittance, driver_r_ohm=driver_r, driver_c_ff=driver_c)


# PAD PULSES

PREFIX = 8                   # bits before bit 0, the first group of four held twice
SETTLE_BITS = 24             # bits after the first input change before the fit starts
SEARCH = (-4 * UI, 12 * UI)  # launch of bit 0 at the pads after the first input change


def stream(sent):
    """Serial bits as the pads carry them: each 4:2 input holds its first level before the pattern
    and its last level after it, so the first and last groups of four repeat."""
    sent = np.asarray(sent)
    return np.concatenate([np.tile(sent[:4], PREFIX // 4), sent, np.tile(sent[-4:], 4)])


def stream_start(time, tx, serial, ui, earliest, latest, first, last, points=16):
    """Start of the UI of serial[0] at the pads: the shift of the UI windows from first to last whose
    mean pad values correlate best with the bits. It lies half the edge's own delay after the launch."""
    time, tx = np.asarray(time, float), np.asarray(tx, float)
    starts = np.arange(earliest, latest, 0.5e-12)
    index = np.arange(first, last)
    inside = (np.arange(points) + 0.5) / points * ui
    instants = starts[:, None, None] + index[None, :, None] * ui + inside[None, None, :]
    if instants[0, 0, 0] < time[0] or instants[-1, -1, -1] > time[-1]:
        raise ValueError("the search for the pattern's start runs outside the pad record")
    means = np.interp(instants, time, tx).mean(axis=2)
    means -= means.mean(axis=1, keepdims=True)
    signs = np.asarray(serial, float)[index] - 0.5
    scores = means @ signs / (np.linalg.norm(means, axis=1) * np.linalg.norm(signs) + 1e-30)
    best = int(np.argmax(scores))
    if best in (0, starts.size - 1):
        raise ValueError("the pattern's start lies at the edge of its search range")
    if scores[best] < 0.5:
        raise ValueError(f"the pads follow the bits sent with a correlation of {scores[best]:.2f} at best")
    return float(starts[best])


def pattern_section(result, ratio, codes):
    """The parameter file's Pattern section from a pad pattern: even and odd pulses by least squares."""
    if judged_sequence(result.bits):
        raise ValueError("the pad pattern carries the lane's PRBS7, on which the model is judged")
    serial = stream(result.bits)
    sent = len(result.bits)
    tx_mv = 1e3 * np.asarray(result.tx, float)
    earliest = result.first_change + SEARCH[0] - PREFIX * UI
    latest = result.first_change + SEARCH[1] - PREFIX * UI
    t_first = stream_start(result.time, tx_mv, serial, UI, earliest, latest, PREFIX + SETTLE_BITS,
                           PREFIX + sent - 8)
    time_ps, *pulses, misfit = pulse.bit_pulses(result.time, tx_mv, serial, t_first, UI, PREFIX + SETTLE_BITS,
                                                PREFIX + sent)
    even, odd, even_edge, odd_edge = ([round(float(v), 4) for v in values] for values in pulses)
    return model.Pattern(ratio=float(ratio), ui_ps=UI * 1e12, time_ps=[round(t, 3) for t in time_ps],
                         even_mv=even, odd_mv=odd, even_edge_mv=even_edge, odd_edge_mv=odd_edge,
                         residual_mv=misfit, driver_r_ohm=result.driver_r_ohm, driver_c_ff=result.driver_c_ff,
                         codes={"offset": codes.offset, "tap": codes.tap, "cmptrim": codes.cmptrim})


# OTHER RATIOS OF A LANE RUN

LANE_SEED = 1                # the lane bench's mismatch seed


def lane_run_codes(folder, ratio):
    """The codes a lane run's calibration gave at a ratio, as the lane bench sets them."""
    entry = blocks.read_codes(Path(folder) / "codes.json", 1)[0]
    if entry["state"] != "RUN":
        raise ValueError(f"{folder}: the calibration ended in FAIL")
    key = ratio_key(ratio)
    tap = blocks.code_of(entry, "tap", key) if float(ratio) != 1.0 else 0
    return Codes(offset=blocks.code_of(entry, "offset", key), tap=tap,
                 cmptrim=blocks.code_of(entry, "cmptrim", "parked"))


def header_vdd(header):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise ValueError(f"{header}: expected one .param vdd line, found {len(found)}")
    return float(found[0])


def pattern_path(folder, ratio):
    return Path(folder) / "patterns" / f"ratio_{ratio_key(ratio)}.json"


def lane_run_pattern(folder, ratio):
    """Pattern section of a lane run's netlist, bias and codes at another ratio, written beside the run.

    Returns the section and the ngspice CPU seconds of each deck by name.
    """
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "blocks" / f"cells_seed{LANE_SEED}.spice"
    for path in (header, netlist, folder / "bias.log"):
        if not path.is_file():
            raise ValueError(f"{folder}: no {path.name}, not a lane run folder")
    bias_start = lanedeck.bias_start((folder / "bias.log").read_text(errors="replace"))
    codes = lane_run_codes(folder, ratio)
    cpu = {}

    def run(run_folder, name, text):
        (run_folder / f"{name}.sp").write_text(text)
        return blockdecks.run_bench_deck(run_folder, f"{name}.sp", cpu).read_text(errors="replace")

    result = pad_pattern(header, netlist, header_vdd(header), folder / "patterns" / f"ratio_{ratio_key(ratio)}",
                         run, ratio, codes, bias_start)
    section = pattern_section(result, ratio, codes)
    pattern_path(folder, ratio).write_text(json.dumps(asdict(section), indent=1) + "\n")
    return section, {path.stem: seconds for path, seconds in cpu.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pad pattern pulses of lane runs at other ratios")
    parser.add_argument("runs", nargs="+", type=Path, help="lane run folders")
    parser.add_argument("--ratios", type=float, nargs="+", default=list(RATIOS))
    args = parser.parse_args(argv)
    for folder in args.runs:
        for ratio in args.ratios:
            section, cpu = lane_run_pattern(folder, ratio)
            print(f"pattern: {folder} ratio {ratio:g}, misfit {section.residual_mv:.2f} mV rms, "
                  + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()) + " CPU s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        sys.exit(f"pattern: {error}")
