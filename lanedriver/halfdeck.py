from dataclasses import dataclass

import numpy as np

from lanedriver import benchclock, lanedeck, link, measure, timing

UI = 80e-12                  # half speed, 12.5 Gb/s
INPUT_PERIOD = 4 * UI        # each 4:2 input carries every fourth bit
CLOCK_PERIOD = 80e-12        # bench clock, 12.5 GHz in both speeds
RST_RELEASE = 1.245e-9       # as in the lane, between two bench clock edges
CLOCK_RUN = 3.2e-9
DATA_AFTER = 1.6e-9          # first 4:2 input change at the first ck42 rise after this
INPUT_LAG = 20e-12           # inputs change this long after a ck42 rise, as the 8:4 outputs do
PERIODS = 22                 # 88 bits sent
CHECK_AFTER = 1.3e-9         # channel delay and the final stage's latency, before bits are compared
STEP = 2e-12
# The half-speed run takes a 4 ps largest step and looser tolerances, which cut its Newton iterations
# by 54 % and moved the final-stage margins by at most 0.14 ps at tt, ss and ff (seed 1). The clock
# run takes them too, for 58 % less CPU, and its ck42 edge moved by 0.4 ps against a 96 ps feed margin.
HALF_MAX_STEP = 4e-12
HALF_OPTIONS = "klu abstol=1e-7 reltol=1e-2 vntol=1e-4"
EDGE = 15e-12

# Serial bit k rides on input (k mod 4) of the 4:2 stage, in the tree's order: the even ser2 takes
# bits 0 and 2 of each group of four, the odd one bits 1 and 3
INPUTS = {0: "a0", 2: "b0", 1: "a1", 3: "b1"}


@dataclass
class HalfSetup:
    ratio: float = 2.0
    periods: int = PERIODS
    seed: int = 0x7F

    def bits(self):
        return measure.prbs7(4 * self.periods, state=self.seed)


def _common(header, netlist, bias_start, vdd):
    lines = [f".include {header}", f".include {netlist}", f".include {lanedeck.CHANNEL}", "",
             "* SUPPLY AND REFERENCE CURRENT", "Vdd vdd 0 {vdd}", "Vrx vddrx 0 {vdd}",
             "Iref vdd iref_node 100u", "Riref vdd iref_node 1meg",
             "Xbias vdd 0 iref_node vbcsclock vbref bias", "Xreplica vdd 0 vbref vbcs bias_replica",
             lanedeck.SLICE_REFERENCE.format(iref="iref_node"), ""]
    rise = EDGE / 0.8
    lines += [*benchclock.sources(lanedeck.CLOCK_FIRST_RISE, "ckp_pad", "ckn_pad"), "",
              "* HOST RESET AND HALF SPEED",
              f"Vrst rst_src 0 pwl(0 {{vdd}} {RST_RELEASE:.4e} {{vdd}} {RST_RELEASE + rise:.4e} 0)",
              "Rrst rst_src rst 100", "Vhalf half_src 0 {vdd}", "Rhalf half_src half 100", "",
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


def clock_deck(header, netlist, bias_start, vdd, waveform):
    """Clock path alone in half speed, for the ck42 edges that the data sources follow."""
    lines, start = _common(header, netlist, bias_start, vdd)
    lines = ["lanedriverslice clock path in half speed"] + lines
    lines += ["* 4:2 STAGE AS THE CK42 LOAD", "Xload0 vdd 0 vdd vdd vdd vdd ck42n ck42p loadp0 loadn0 ser2",
              "Xload1 vdd 0 vdd vdd vdd vdd ck42n ck42p loadp1 loadn1 ser2", "",
              start, f".options {HALF_OPTIONS}", ".save v(ck42p) v(ck42n)",
              f".tran {STEP:.3e} {CLOCK_RUN:.4e} 0 {HALF_MAX_STEP:.3e} uic", ".control", "run",
              f"wrdata {waveform} v(ck42p)-v(ck42n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_source(name, levels, first_change, input_period=INPUT_PERIOD):
    """CML data source of one 4:2 input through 200 ohm, one level an input period."""
    points = [(0.0, levels[0])]
    for period in range(1, len(levels)):
        if levels[period] != levels[period - 1]:
            when = first_change + (period - 1) * input_period
            points += [(when, levels[period - 1]), (when + EDGE / 0.8, levels[period])]
    high, low = "{vdd}", "{vdd-0.3*vdd/0.7}"
    text_p = " ".join(f"{t:.6e} {high if v else low}" for t, v in points)
    text_n = " ".join(f"{t:.6e} {low if v else high}" for t, v in points)
    return [f"V{name}p {name}p_src 0 pwl({text_p})", f"R{name}p {name}p_src {name}p 200",
            f"V{name}n {name}n_src 0 pwl({text_n})", f"R{name}n {name}n_src {name}n 200"]


def half_deck(setup, header, netlist, bias_start, vdd, first_change, waveform):
    """4:2 stage, final stage, driver, pads and channel in half speed, on the real clock path."""
    lines, start = _common(header, netlist, bias_start, vdd)
    lines = ["lanedriverslice final stage and driver in half speed through the channel"] + lines
    bits = setup.bits()
    lines.append("* 4:2 INPUTS, ONE BIT OF EVERY FOUR EACH")
    for offset, name in INPUTS.items():
        lines += input_source(name, [int(b) for b in bits[offset::4]], first_change)
    ports = ["vdd", "0", "vbcs", "vbslice", "zero", "mainp", "mainn", "postp", "postn"]
    ports += [f"post{k}" for k in range(3, -1, -1)] + ["zero"] * 24 + ["txp", "txn"]
    enables = lanedeck.POST_CODES[setup.ratio]
    lines += ["", "* CONTROLS, UNTRIMMED", "Vzero zero 0 0"]
    lines += [f"Vpost{index} post{index} 0 {{vdd*{bit}}}" for index, bit in zip(range(3, -1, -1), enables)]
    lines += ["", "* 4:2 STAGE AND FINAL STAGE",
              "Xser4_0 vdd 0 a0p a0n b0p b0n ck42n ck42p evenp evenn ser2",
              "Xser4_1 vdd 0 a1p a1n b1p b1n ck42n ck42p oddp oddn ser2",
              "Xfinal vdd 0 evenp evenn oddp oddn ckfp ckfn mainp mainn postp postn final_stage", "",
              "* DRIVER AND SENSE COMPARATOR LOAD",
              "Xdriver " + " ".join(ports) + " driver",
              "Xcmp vdd 0 txp txn zero zero zero zero zero zero zero zero zero cmpout sense_cmp", ""]
    lines += lanedeck.far_end()
    stop = first_change + (setup.periods + 1) * INPUT_PERIOD + CHECK_AFTER
    lines += ["", start, f".options {HALF_OPTIONS}",
              ".save v(rxp) v(rxn) v(evenp) v(evenn) v(oddp) v(oddn) v(ckfp) v(ckfn) v(ck42p) v(ck42n) "
              + " ".join(f"v({name}p) v({name}n)" for name in INPUTS.values()),
              f".tran {STEP:.3e} {stop:.4e} 0 {HALF_MAX_STEP:.3e} uic", ".control", "run",
              f"wrdata {waveform} v(rxp)-v(rxn) v(evenp)-v(evenn) v(oddp)-v(oddn) v(ckfp)-v(ckfn) "
              "v(ck42n)-v(ck42p) " + " ".join(f"v({name}p)-v({name}n)" for name in INPUTS.values()),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ck42 inverted, so the 4:2 stage's sampling edges (falling ck42) are its rising crossings
WAVEFORM_COLUMNS = ["rx", "even", "odd", "ckf", "ck42_falling", *INPUTS.values()]
# The 4:2 inputs must change at least this far from the ck42 edges that sample them
FEED_MARGIN = 0.3 * INPUT_PERIOD


@dataclass
class HalfResult:
    errors: int
    bits_checked: int
    eye_height_mv: float
    eye_width_ui: float
    inverted: bool
    setup_ps: float       # final-stage inputs against ckf
    hold_ps: float


def half_rate(header, netlist, vdd, folder, run, setup=None):
    """Bit errors of the half-speed run; run(folder, name, text) runs ngspice and returns the log."""
    setup = setup or HalfSetup()
    folder.mkdir(parents=True, exist_ok=True)
    log = run(folder, "bias", lanedeck.bias_deck(header, netlist))
    bias_start = lanedeck.bias_start(log)

    run(folder, "clock", clock_deck(header, netlist, bias_start, vdd, "clock.txt"))
    time, values = measure.read_wrdata(folder / "clock.txt", columns=2)
    first_change = timing.rise_after(time, values[:, 0], DATA_AFTER, INPUT_PERIOD) + INPUT_LAG

    # The loads of the whole deck can start the dividers a ckf period away from the clock run, so the
    # sources are placed again from the run's own ck42 when they land near its sampling edges
    for attempt in range(2):
        run(folder, "half", half_deck(setup, header, netlist, bias_start, vdd, first_change, "half.txt"))
        time, values = measure.read_wrdata(folder / "half.txt", columns=2 * len(WAVEFORM_COLUMNS))
        signals = dict(zip(WAVEFORM_COLUMNS, values.T))
        feed = timing.final_stage_margins(time, {name: signals[name] for name in INPUTS.values()},
                                          signals["ck42_falling"], first_change)
        if min(feed.setup_ps, feed.hold_ps) * 1e-12 >= FEED_MARGIN:
            break
        if attempt:
            raise ValueError(f"half speed: the 4:2 inputs change {feed.setup_ps:.1f} ps before and "
                             f"{feed.hold_ps:.1f} ps after the ck42 edges that sample them, twice")
        first_change += (feed.setup_ps - feed.hold_ps) / 2 * 1e-12
    result = link.link_check(time, signals["rx"], setup.bits(), UI, t_start=first_change + CHECK_AFTER)
    margins = timing.final_stage_margins(time, {"even": signals["even"], "odd": signals["odd"]}, signals["ckf"],
                                         first_change + INPUT_PERIOD)
    return HalfResult(result.errors, result.bits_checked, 1e3 * result.eye_height, result.eye_width,
                      result.inverted, margins.setup_ps, margins.hold_ps), (time, signals)
