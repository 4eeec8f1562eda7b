import re
from dataclasses import dataclass, field

from lanedriver import benchclock, measure

BIT_RATE = 25e9
UI = 1.0 / BIT_RATE
WORD_BITS = 16
WORD_PERIOD = WORD_BITS * UI
CLOCK_PERIOD = 2 * UI
# First rising midpoint of the bench clock, from which the reset release and first wclk edge are timed
CLOCK_FIRST_RISE = 9.375e-12

LEVELS = [
    "circuits/levels/ser2.sp",
    "circuits/levels/ser_tree.sp",
    "circuits/levels/final_stage.sp",
    "circuits/levels/driver.sp",
    "circuits/levels/tx_clock.sp",
    "circuits/levels/tx_data.sp",
    "circuits/levels/tx_lane.sp",
]
CHANNEL = "channel/channel.sp"

# Bias nets at their typical values (bias block bench); the lane bench replaces them with the
# corner's own operating point
BIAS_START = {"xlane.vbcsclock": 0.43, "xlane.xdata.vbcs": 0.43, "xlane.vbref": 0.47, "xlane.xdata.vbslice": 0.47}

# Replica loop nodes, named as in the bias cell's lower half
REPLICA_NODES = ("target", "replica", "common", "mirror", "stage1", "amptail")

# Nodes of a lane's own slice reference, named and biased as those of the bias cell's upper half
SLICE_REFERENCE_NODES = ("fold", "foldsource", "pfoldsource", "pcopysource", "folddrain", "copydrain", "refsource",
                         "refgate", "copymirror", "copyamptail", "copyampsource")

# Every deck biased as the lane carries the lane's own slice reference, and its driver takes vbslice
SLICE_REFERENCE = "Xslicereference vdd 0 {iref} vbslice slice_reference"

# Clock input nodes that start at the centre tap's divider, 6/7 of vdd
CLOCK_INPUT_NODES = ("centre", "inp", "inn")


def clock_input_start(instance, pads=("ckp_pad", "ckn_pad")):
    """.ic card of the bench clock's pads at the source's mid level, and of the centre tap and inputs
    of a clk_in instance (such as xlane.xclock.xclkin) at the tap's divider.

    The 1 pF coupling capacitors then start at their running voltage. From 0 V they and the centre
    tap's 500 fF settled through the 1.7 kohm divider with a time constant of about 5 ns at ss, and
    the prescaler clock rose from 244 to 300 mV a side over the run.
    """
    middle = benchclock.OPEN_CIRCUIT_PP / 2
    return ".ic " + " ".join([f"v({pad})={middle:g}" for pad in pads]
                             + [f"v({instance}.{node})={{vdd*6/7}}" for node in CLOCK_INPUT_NODES])


# RATIO SETTINGS (post slice enables, slice 12 down to 9)
POST_CODES = {1.0: "0000", 1.5: "0011", 2.0: "0111", 3.0: "1111"}


@dataclass
class LaneSetup:
    """Bench settings of one whole-lane run."""

    # Bits are compared from word 4, once the dividers, bias loop and channel have settled, and the eye
    # from word 6. The far end reaches word 4's wclk edge at about bit 50 of the stream, so 20 words and
    # a closing word compare 270 bits at tt, 16 above the 254 needed, and open the eye over 238. With
    # 19 words the run would compare 253 bits at most.
    words: int = 20
    ratio: float = 2.0
    rst_release: float = 1.245e-9        # host releases the divider reset here, between clock edges
    first_wclk_edge: float = 2.267e-9     # nominal first rising wclk edge, 1.022 ns after the release at tt
    data_delay: float = 320e-12           # d changes half a word after each wclk rise
    edge: float = 15e-12                  # 10-90 % edges of bench clock and data
    step: float = 2e-12                   # largest time step
    offset_code: int = 0
    tap_code: int = 0
    cmptrim_code: int = 0
    seed: int = 0x7F
    levels: list = field(default_factory=lambda: list(LEVELS))
    bias_start: dict = field(default_factory=lambda: dict(BIAS_START))

    @property
    def stop(self):
        return self.first_wclk_edge + (self.words + 1) * WORD_PERIOD

    def bits(self):
        return measure.prbs7(self.words * WORD_BITS, state=self.seed)


def _code_bits(value, width):
    """Sign-magnitude code as a list of 0/1, most significant (sign) first."""
    magnitude = abs(value)
    if magnitude >= 1 << (width - 1):
        raise ValueError(f"code {value} does not fit {width} bits")
    bits = [1 if value < 0 else 0]
    bits += [(magnitude >> k) & 1 for k in range(width - 2, -1, -1)]
    return bits


def _pwl_word_source(name, node, levels, setup):
    """CMOS data source through 100 ohm: one level per word, changing at the data instants."""
    points = [(0.0, levels[0])]
    for word, level in enumerate(levels):
        start = setup.first_wclk_edge + word * WORD_PERIOD + setup.data_delay
        if word and level != levels[word - 1]:
            points.append((start, levels[word - 1]))
            points.append((start + setup.edge / 0.8, level))
    text = " ".join(f"{t:.6e} {{vdd*{v}}}" for t, v in points)
    return [f"V{name} {name}_src 0 pwl({text})", f"R{name} {name}_src {node} 100"]


def stimulus(setup):
    """Bench sources: supply, clock, reference current, reset, controls and data."""
    lines = []
    lines += [
        "* SUPPLY AND FAR-END TERMINATION SUPPLY",
        "Vdd vdd 0 {vdd}",
        "Vrx vddrx 0 {vdd}",
        "Vss vss 0 0",
        "",
    ]
    rise = setup.edge / 0.8
    lines += benchclock.sources(CLOCK_FIRST_RISE, "ckp_pad", "ckn_pad")
    lines += [
        "",
        "* REFERENCE CURRENT, 100 UA WITH 1 MEG SOURCE RESISTANCE",
        "Iref vdd iref_node 100u",
        "Riref vdd iref_node 1meg",
        "",
        "* DIVIDER RESET FROM THE HOST",
        f"Vrst rst_src 0 pwl(0 {{vdd}} {setup.rst_release:.4e} {{vdd}} {setup.rst_release + rise:.4e} 0)",
        "Rrst rst_src rst 100",
        "",
        "* STATIC CONTROLS",
    ]
    post = POST_CODES[setup.ratio]
    statics = {"half": 0, "idle": 0, "cmpclk": 0, "swap1": 0, "swap0": 0}
    for index, bit in zip(range(3, -1, -1), post):
        statics[f"post{index}"] = int(bit)
    for index in range(12):
        statics[f"calmask{index}"] = 0
    for prefix, value in (("off", setup.offset_code), ("tap", setup.tap_code), ("trim", setup.cmptrim_code)):
        for index, bit in zip(range(5, -1, -1), _code_bits(value, 6)):
            statics[f"{prefix}{index}"] = bit
    for name, level in statics.items():
        lines.append(f"V{name} {name} 0 {{vdd*{level}}}")
    lines += ["", "* DATA WORDS, BIT 0 SENT FIRST"]
    bits = setup.bits()
    for index in range(WORD_BITS):
        levels = [bits[word * WORD_BITS + index] for word in range(setup.words)]
        lines += _pwl_word_source(f"d{index}", f"d{index}", levels, setup)
    return lines


def lane_instance():
    ports = ["vdd", "vss", "ckp_pad", "ckn_pad", "iref_node", "rst"]
    ports += [f"d{index}" for index in range(15, -1, -1)]
    ports += ["wclk", "half", "idle"]
    ports += [f"post{index}" for index in range(3, -1, -1)]
    ports += [f"calmask{index}" for index in range(11, -1, -1)]
    for prefix in ("off", "tap", "trim"):
        ports += [f"{prefix}{index}" for index in range(5, -1, -1)]
    ports += ["cmpclk", "swap1", "swap0", "cmpout", "txp", "txn"]
    return ["* LANE", "Xlane " + " ".join(ports) + " tx_lane", "Cwclk wclk vss 20f"]


def far_end():
    return [
        "* PADS, CHANNEL AND BENCH RECEIVER, 150 FF PADS AT BOTH ENDS, 50 OHM TO VDD",
        "Cpadtxp txp 0 150f",
        "Cpadtxn txn 0 150f",
        "Xchannel txp txn rxp rxn channel",
        "Cpadrxp rxp 0 150f",
        "Cpadrxn rxn 0 150f",
        "Rrxp vddrx rxp 50",
        "Rrxn vddrx rxn 50",
    ]


def bias_deck(header, netlist):
    """Operating point of the bias cell alone, fed as the lane feeds it."""
    return "\n".join([
        "lanedriverslice bias operating point", f".include {header}", f".include {netlist}",
        "Vdd vdd 0 {vdd}", "Iref vdd iref_node 100u", "Riref vdd iref_node 1meg",
        "Xbias vdd 0 iref_node vbcs vbref bias",
        ".control", "op", "print all", ".endc", ".end"]) + "\n"


def bias_values(log_text):
    """Bias deck printout as {net: volts}: iref_node, vbcs, vbref and every node inside the cell."""
    values = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([\w.]+) = (\S+)\s*$", line)
        if not match or "#" in line:
            continue
        name, text = match.groups()
        if name not in ("vbcs", "vbref", "iref_node") and not name.startswith("xbias."):
            continue
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"bias operating point: cannot read {line.strip()!r}") from None
    required = ["vbcs", "vbref", "iref_node", *(f"xbias.{node}" for node in REPLICA_NODES)]
    missing = [net for net in required if net not in values]
    if missing:
        raise ValueError(f"bias operating point: {', '.join(missing)} not in the printout")
    return values


def bias_nets(values):
    """Bias deck values on the nets of a deck that is biased as the lane is.

    The bias cell (Xbias) drives vbref and the clock path's vbcsclock, and the replica loop
    (Xreplica) on vbref drives the pre-drivers' vbcs. The replica is the bias cell's lower half and
    the lane's slice reference (Xslicereference, on vbslice) a copy of its upper half, so their
    nodes start at those halves' values.
    """
    nets = {"iref_node": values["iref_node"], "vbref": values["vbref"],
            "vbcsclock": values["vbcs"], "vbcs": values["vbcs"], "vbslice": values["vbref"]}
    nets.update((net, value) for net, value in values.items() if net.startswith("xbias."))
    nets.update((f"xreplica.{node}", values[f"xbias.{node}"]) for node in REPLICA_NODES)
    missing = [node for node in SLICE_REFERENCE_NODES if f"xbias.{node}" not in values]
    if missing:
        raise ValueError(f"bias operating point: xbias.{', xbias.'.join(missing)} not in the printout")
    nets.update((f"xslicereference.{node}", values[f"xbias.{node}"]) for node in SLICE_REFERENCE_NODES)
    return nets


# Bias nets of a part deck against those of the lane, whose bias cell sits in tx_clock and whose
# replica loop sits in tx_data. A name ending in a period stands for the nodes inside an instance.
LANE_NETS = {"iref_node": "iref_node", "vbref": "xlane.vbref", "vbcsclock": "xlane.vbcsclock",
             "vbcs": "xlane.xdata.vbcs", "vbslice": "xlane.xdata.vbslice", "xbias.": "xlane.xclock.xbias.",
             "xreplica.": "xlane.xdata.xreplica.", "xslicereference.": "xlane.xdata.xslicereference."}


def _renamed(net, names):
    for old, new in names.items():
        if net == old or (old.endswith(".") and net.startswith(old)):
            return new + net.removeprefix(old)
    raise ValueError(f"bias start: {net} is not a bias net")


def bias_start(log_text):
    """Lane .ic values from the bias deck's printout, on the lane's own net names.

    The slow reference loops then start where they settle, instead of trimming for tens of ns.
    """
    return {_renamed(net, LANE_NETS): value for net, value in bias_nets(bias_values(log_text)).items()}


def part_start(start):
    """Lane .ic values (bias_start) on the nets of a part deck (bias_nets)."""
    names = {lane: part for part, lane in LANE_NETS.items()}
    return {_renamed(net, names): value for net, value in start.items()}


def deck(setup, header, netlist, waveform_file="lane.txt"):
    """Complete deck text; header and netlist are the corner's and the cells' files."""
    lines = ["lanedriverslice whole lane, PRBS7 through pads and channel", ""]
    lines += [f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in setup.levels]
    lines += [f".include {CHANNEL}", ""]
    lines += stimulus(setup) + [""] + lane_instance() + [""] + far_end() + [""]
    # The bias nets start near their operating point, so the replica loop only trims them to the
    # corner's own values before reset is released, instead of a 5 ns cold start.
    # Looser current and voltage tolerances save 6 to 14 % of the Newton iterations and moved the
    # far end by at most 0.05 mV at tt, ss and ff. The 2 ps step stays, because a 3 ps cap moved it by 1 mV.
    lines += [
        ".ic " + " ".join(f"v({net})={value:.6g}" for net, value in setup.bias_start.items()),
        clock_input_start("xlane.xclock.xclkin"),
        ".options klu abstol=1e-7 vntol=1e-4",
        ".save v(rxp) v(rxn) v(txp) v(txn) i(Vdd) i(Vrx) v(wclk) " + " ".join(f"v({n})" for n in CLOCK_NETS)
        + " " + " ".join(f"v({n}p) v({n}n)" for n in FINAL_INPUTS + HANDOFF_NETS),
        f".tran {setup.step:.3e} {setup.stop:.4e} uic",
        ".control",
        "run",
        "rusage all",
        f"wrdata {waveform_file} v(rxp)-v(rxn) v(txp)-v(txn) i(Vdd) i(Vrx) v(wclk) "
        + " ".join(f"v({n})" for n in CLOCK_NETS) + " "
        + " ".join(f"v({n}p)-v({n}n)" for n in FINAL_INPUTS + HANDOFF_NETS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Final-stage and first-divider clock (ckf) and prescaler clock (cin), one side each
CLOCK_NETS = ["xlane.ckfp", "xlane.xclock.cinp"]
# Final-stage clock and inputs, differential, for its setup and hold margins
FINAL_INPUTS = ["xlane.ckf", "xlane.xdata.s4even", "xlane.xdata.s4odd"]
# Tree clocks and the 16:8 and 8:4 outputs, differential, for the margins of the hand-offs inside the tree
TREE = "xlane.xdata.xtree"
HANDOFF_COLUMNS = ["ck84", "ck42", *(f"s16_{index}" for index in range(8)), *(f"s8_{index}" for index in range(4))]
HANDOFF_NETS = ["xlane.ck84", "xlane.ck42", *(f"{TREE}.{name}" for name in HANDOFF_COLUMNS[2:])]
WAVEFORM_COLUMNS = ["rx", "tx", "i_vdd", "i_rx", "wclk", "ckf", "cin", "ckf_diff", "even", "odd", *HANDOFF_COLUMNS]
