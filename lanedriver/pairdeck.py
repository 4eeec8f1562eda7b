import re
from dataclasses import dataclass, field
from pathlib import Path

from lanedriver import benchclock, lanedeck, measure, netlist
from lanedriver.patterndeck import Codes

ROOT = Path(__file__).resolve().parent.parent

TOP = "tx_pair"
PAIR_LEVEL = "circuits/levels/tx_pair.sp"
SHARED_CLOCK_LEVEL = "circuits/levels/tx_clock_shared.sp"
# Level files of the pair: the lane's without tx_lane, and tx_pair
LEVELS = [level for level in lanedeck.LEVELS if Path(level).name != "tx_lane.sp"] + [SHARED_CLOCK_LEVEL, PAIR_LEVEL]
LANES = (0, 1)
# Lane 1's PRBS7 starts as pair_ctrl's lane 1 generator does, four words behind lane 0: its bit n is
# lane 0's bit n - 64
LANE1_STATE = 0x07
STATES = (0x7F, LANE1_STATE)
# Lane 1 sends the complement of its PRBS7. A shift of PRBS7 against PRBS7 at its best latency still
# matches, so lanes crossed on the d bus or at the pads would pass. The complement holds 63 ones a
# period against 64, so it is no shift of PRBS7, and an inverted far end counts as all errors.
INVERTED = (False, True)
# The lane that leaves idle in the wake run, its idle through 100 ohm with the data's edge
WAKING_LANE = 0

# Ports of one lane's group of tx_pair, without the lane's suffix
GROUP = ([f"d{index}" for index in range(15, -1, -1)] + ["idle"]
         + [f"post{index}" for index in range(3, -1, -1)] + [f"calmask{index}" for index in range(11, -1, -1)]
         + [f"{prefix}{index}" for prefix in ("off", "tap", "trim") for index in range(5, -1, -1)]
         + ["cmpclk", "swap1", "swap0", "cmpout", "txp", "txn"])


def net(name, lane):
    return f"{name}_{lane}"


def pair_ports():
    return (["vdd", "vss", "ckp_pad", "ckn_pad", "iref_node", "rst", "half", "wclk"]
            + [net(name, lane) for lane in LANES for name in GROUP])


@dataclass
class PairSetup:
    """Bench settings of one run of the pair; timing as the lane bench's."""

    words: int = 20
    ratio: float = 2.0
    codes: tuple = (Codes(), Codes())
    states: tuple = STATES
    wake: float = None                  # lane 0 leaves idle here, or runs throughout
    bias_start: dict = field(default_factory=dict)
    inverted: tuple = INVERTED
    steps: tuple = ()                   # lane 0's calibration steps as (time, calmask, post code)

    def lane(self, index):
        """The lane bench's settings for one lane of the pair."""
        codes = self.codes[index]
        return lanedeck.LaneSetup(words=self.words, ratio=self.ratio, offset_code=codes.offset, tap_code=codes.tap,
                                  cmptrim_code=codes.cmptrim, seed=self.states[index], levels=[], bias_start={})

    @property
    def first_wclk_edge(self):
        return self.lane(0).first_wclk_edge

    @property
    def stop(self):
        return self.lane(0).stop

    def bits(self, index):
        bits = self.lane(index).bits()
        return 1 - bits if self.inverted[index] else bits


# INNER NETS

@dataclass(frozen=True)
class Coupling:
    farads: float         # before cscale
    pads: tuple           # the two pads as (lane, side), side 0 for txp and 1 for txn


@dataclass(frozen=True)
class PairNets:
    vbref: str
    clock_vbcs: str
    ckf: tuple            # each lane's ckfp at its final stage
    lane_vbcs: tuple      # each lane's pre-driver vbcs
    coupling: Coupling
    tree_clocks: tuple = ()  # each lane's {"ck84": (p, n), "ck42": (p, n)} at its tree


COUPLING_VALUE = re.compile(r"^\{(\d*\.?\d+(?:e-?\d+)?)([fp])\*cscale\}$", re.I)
PADS = {net(name, lane): (lane, side) for lane in LANES for side, name in enumerate(("txp", "txn"))}


def _coupling(cell):
    """The one capacitor of tx_pair between pads of the two lanes."""
    found = []
    for name, tokens in cell.elements:
        if name[0].upper() != "C" or len(tokens) < 4:
            continue
        pads = tuple(PADS.get(node.lower()) for node in tokens[1:3])
        if None in pads or pads[0][0] == pads[1][0]:
            continue
        match = COUPLING_VALUE.match(tokens[3])
        if not match:
            raise ValueError(f"{TOP}.{name} couples the pads with {tokens[3]}, not a capacitance times cscale")
        found.append(Coupling(float(match.group(1)) * {"f": 1e-15, "p": 1e-12}[match.group(2).lower()], pads))
    if len(found) != 1:
        raise ValueError(f"{TOP} holds {len(found)} capacitors between the two lanes' pads, not one")
    return found[0]


def _connections(parsed, cell, instance):
    """{port of the instance's cell: net in cell} for one instance line."""
    cell = parsed.subcircuits[cell]
    found = [tokens for name, tokens in cell.elements if name.lower() == instance.lower()]
    if len(found) != 1:
        raise ValueError(f"{cell.name} holds {len(found)} instances named {instance}, not one")
    tokens = found[0]
    target = netlist.instance_target(tokens)
    if target not in parsed.subcircuits:
        raise ValueError(f"{cell.name}.{instance} uses {target}, which is not defined")
    nodes = [t.lower() for t in tokens[1:] if "=" not in t][:-1]
    ports = [p.lower() for p in parsed.subcircuits[target].ports]
    if len(nodes) != len(ports):
        raise ValueError(f"{cell.name}.{instance} has {len(nodes)} nets for the {len(ports)} ports of {target}")
    return dict(zip(ports, nodes))


def pair_nets(files=None, root=ROOT):
    """Deck names of the bias and clock nets inside tx_pair, found from its instance lines."""
    parsed = netlist.Netlist()
    for level in files or LEVELS:
        path = Path(level) if Path(level).is_absolute() else Path(root) / level
        netlist.read(path, root, parsed, title=False)
    if TOP not in parsed.subcircuits:
        raise ValueError(f"no subcircuit {TOP} in {', '.join(map(str, files or LEVELS))}")
    ports = [p.lower() for p in parsed.subcircuits[TOP].ports]
    if len(ports) != len(pair_ports()):
        raise ValueError(f"{TOP} has {len(ports)} ports, the bench drives {len(pair_ports())}")

    def outside(name):
        return pair_ports()[ports.index(name)] if name in ports else f"xpair.{name}"

    clock = _connections(parsed, TOP, "xclock")
    data = [_connections(parsed, TOP, f"xdata{lane}") for lane in LANES]
    for lane, connections in zip(LANES, data):
        for name in ("txp", "txn", "idle"):
            if connections[name] != ports[pair_ports().index(net(name, lane))]:
                raise ValueError(f"{TOP}.xdata{lane} takes {name} from {connections[name]}, not from its "
                                 f"port {net(name, lane)}")
    if "vbcs" in parsed.subcircuits["tx_data"].ports:
        raise ValueError("tx_data has a vbcs port, so its pre-drivers do not bias themselves")
    return PairNets(vbref=outside(clock["vbref"]), clock_vbcs=outside(clock["vbcs"]),
                    ckf=tuple(outside(connections["ckfp"]) for connections in data),
                    lane_vbcs=tuple(f"xpair.xdata{lane}.vbcs" for lane in LANES),
                    coupling=_coupling(parsed.subcircuits[TOP]),
                    tree_clocks=tuple({clock: tuple(outside(connections[clock + side]) for side in "pn")
                                       for clock in ("ck84", "ck42")} for connections in data))


def bias_start(values, nets):
    """Pair .ic values from the bias deck's values (lanedeck.bias_values), for both replica loops."""
    names = {"iref_node": ["iref_node"], "vbref": [nets.vbref], "vbcsclock": [nets.clock_vbcs],
             "vbcs": list(nets.lane_vbcs), "vbslice": [f"xpair.xdata{lane}.vbslice" for lane in LANES],
             "xbias.": ["xpair.xclock.xbias."], "xreplica.": [f"xpair.xdata{lane}.xreplica." for lane in LANES],
             "xslicereference.": [f"xpair.xdata{lane}.xslicereference." for lane in LANES]}
    start = {}
    for name, value in lanedeck.bias_nets(values).items():
        key = name if name in names else name[:name.index(".") + 1] if "." in name else None
        if key not in names:
            raise ValueError(f"bias start: {name} is not a bias net of the pair")
        for target in names[key]:
            start[target + name.removeprefix(key) if key.endswith(".") else target] = value
    return start


# STIMULUS

def _statics(setup, lane):
    """A lane's controls at its codes: name -> level, without the lane's suffix."""
    one = setup.lane(lane)
    statics = {"cmpclk": 0, "swap1": 0, "swap0": 0}
    for index, bit in zip(range(3, -1, -1), lanedeck.POST_CODES[setup.ratio]):
        statics[f"post{index}"] = int(bit)
    for index in range(12):
        statics[f"calmask{index}"] = 0
    for prefix, value in (("off", one.offset_code), ("tap", one.tap_code), ("trim", one.cmptrim_code)):
        for index, bit in zip(range(5, -1, -1), lanedeck._code_bits(value, 6)):
            statics[f"{prefix}{index}"] = bit
    return statics


def _idle(setup, lane):
    name = net("idle", lane)
    if setup.wake is None or lane != WAKING_LANE:
        return [f"V{name} {name} 0 0"]
    fall = setup.lane(lane).edge / 0.8
    return [f"V{name} {name}_src 0 pwl(0 {{vdd}} {setup.wake:.4e} {{vdd}} {setup.wake + fall:.4e} 0)",
            f"R{name} {name}_src {name} 100"]


def _step_levels(setup):
    """{control: [level before the first step, then after each step]} of lane 0's calibration steps."""
    statics = _statics(setup, 0)
    levels = {}
    for index in range(12):
        levels[f"calmask{index}"] = [statics[f"calmask{index}"]] + [(mask >> index) & 1 for _, mask, _ in setup.steps]
    for index in range(4):
        levels[f"post{index}"] = [statics[f"post{index}"]] + [int(code[3 - index]) for _, _, code in setup.steps]
    return levels


def _stepped(setup, lane):
    """Lane 0's calmask and post sources through 100 ohm with the data's edge, when it steps them."""
    if lane != 0 or not setup.steps:
        return {}
    times = [time for time, _, _ in setup.steps]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or times[0] <= 0:
        raise ValueError(f"calibration steps at {times} s are not rising")
    edge = setup.lane(0).edge / 0.8
    stepped = {"lines": ["", "* LANE 0 CALIBRATION STEPS"]}
    for name, levels in _step_levels(setup).items():
        if len(set(levels)) == 1:
            continue
        node = net(name, 0)
        points = [(0.0, levels[0])]
        for time, before, after in zip(times, levels, levels[1:]):
            if after != before:
                points += [(time, before), (time + edge, after)]
        text = " ".join(f"{time:.6e} {{vdd*{level}}}" for time, level in points)
        stepped["lines"] += [f"V{node} {node}_src 0 pwl({text})", f"R{node} {node}_src {node} 100"]
        stepped[name] = True
    return stepped


def stimulus(setup):
    first = setup.lane(0)
    rise = first.edge / 0.8
    lines = ["* SUPPLY AND FAR-END TERMINATION SUPPLY", "Vdd vdd 0 {vdd}", "Vrx vddrx 0 {vdd}", "Vss vss 0 0", ""]
    lines += benchclock.sources(lanedeck.CLOCK_FIRST_RISE, "ckp_pad", "ckn_pad")
    lines += ["", "* REFERENCE CURRENT, 100 UA WITH 1 MEG SOURCE RESISTANCE",
              "Iref vdd iref_node 100u", "Riref vdd iref_node 1meg", "",
              "* DIVIDER RESET FROM THE HOST",
              f"Vrst rst_src 0 pwl(0 {{vdd}} {first.rst_release:.4e} {{vdd}} {first.rst_release + rise:.4e} 0)",
              "Rrst rst_src rst 100", "", "* FULL SPEED", "Vhalf half 0 0"]
    for lane in LANES:
        lines += ["", f"* LANE {lane} CONTROLS AND CODES"] + _idle(setup, lane)
        stepped = _stepped(setup, lane)
        lines += [f"V{net(name, lane)} {net(name, lane)} 0 {{vdd*{level}}}"
                  for name, level in _statics(setup, lane).items() if name not in stepped]
        lines += stepped.get("lines", [])
        lines += ["", f"* LANE {lane} DATA WORDS, BIT 0 SENT FIRST"]
        one = setup.lane(lane)
        bits = setup.bits(lane)
        for index in range(lanedeck.WORD_BITS):
            levels = [bits[word * lanedeck.WORD_BITS + index] for word in range(one.words)]
            lines += lanedeck._pwl_word_source(net(f"d{index}", lane), net(f"d{index}", lane), levels, one)
    return lines


def far_end(lane):
    """One lane's pads, channel and bench receiver, as the lane deck's far_end()."""
    txp, txn, rxp, rxn = (net(name, lane) for name in ("txp", "txn", "rxp", "rxn"))
    return [f"* LANE {lane} PADS, CHANNEL AND BENCH RECEIVER",
            f"Cpad{txp} {txp} 0 150f", f"Cpad{txn} {txn} 0 150f",
            f"Xchannel_{lane} {txp} {txn} {rxp} {rxn} channel",
            f"Cpad{rxp} {rxp} 0 150f", f"Cpad{rxn} {rxn} 0 150f",
            f"R{rxp} vddrx {rxp} 50", f"R{rxn} vddrx {rxn} 50"]


# DECK

# Each lane's tree clocks and 16:8 and 8:4 outputs follow as lane0_ck84 and so on
HANDOFF_COLUMNS = [f"lane{lane}_{name}" for lane in LANES for name in lanedeck.HANDOFF_COLUMNS]
WAVEFORM_COLUMNS = ["rx0", "rx1", "tx0", "tx1", "sum0", "sum1", "i_vdd", "i_rx", "wclk", "ckf0", "ckf1",
                    "clock_vbcs", "lane0_vbcs", "lane1_vbcs", *HANDOFF_COLUMNS]
SLICES = 12
# Slices 9 to 12 carry a post tail besides the main one
POST_SLICES = range(9, SLICES + 1)


def tail_currents(lane):
    """Drain current vectors of every slice tail of a lane."""
    path = f"@n.xpair.xdata{lane}.xdriver.xslice"
    return ([f"{path}{index}.nmaintail[ids]" for index in range(1, SLICES + 1)]
            + [f"{path}{index}.nposttail[ids]" for index in POST_SLICES])


def handoff_sides(nets):
    """The p and n nets of each lane's tree clocks and 16:8 and 8:4 outputs, in HANDOFF_COLUMNS order."""
    if len(nets.tree_clocks) != len(LANES):
        raise ValueError(f"tree clocks of {len(nets.tree_clocks)} lanes, not {len(LANES)}")
    sides = []
    for lane, clocks in zip(LANES, nets.tree_clocks):
        for name in lanedeck.HANDOFF_COLUMNS:
            if name in clocks:
                sides.append(clocks[name])
            else:
                sides.append(tuple(f"xpair.xdata{lane}.xtree.{name}{side}" for side in "pn"))
    return sides


def waveforms(nets):
    """The expressions written for WAVEFORM_COLUMNS, in their order."""
    return (["v(rxp_0)-v(rxn_0)", "v(rxp_1)-v(rxn_1)", "v(txp_0)-v(txn_0)", "v(txp_1)-v(txn_1)",
             "v(txp_0)+v(txn_0)", "v(txp_1)+v(txn_1)", "i(Vdd)", "i(Vrx)", "v(wclk)"]
            + [f"v({name})" for name in nets.ckf] + [f"v({nets.clock_vbcs})"]
            + [f"v({name})" for name in nets.lane_vbcs]
            + [f"v({p})-v({n})" for p, n in handoff_sides(nets)])


def deck(setup, header, cells, nets, waveform_file="pair.txt"):
    """The whole pair deck; cells is the pair's seeded netlist with its level files."""
    lines = ["lanedriverslice lane pair on the shared clock tree, PRBS7 through pads and channels", "",
             f".include {header}", f".include {cells}", f".include {lanedeck.CHANNEL}", ""]
    lines += stimulus(setup)
    lines += ["", "* PAIR", "Xpair " + " ".join(pair_ports()) + f" {TOP}", "Cwclk wclk vss 20f", ""]
    for lane in LANES:
        lines += far_end(lane) + [""]
    expressions = waveforms(nets)
    saved = ["v(rxp_0)", "v(rxn_0)", "v(rxp_1)", "v(rxn_1)", "v(txp_0)", "v(txn_0)", "v(txp_1)", "v(txn_1)",
             "i(Vdd)", "i(Vrx)", "v(wclk)"]
    saved += [f"v({name})" for name in (*nets.ckf, nets.clock_vbcs, *nets.lane_vbcs)]
    saved += [f"v({name})" for sides in handoff_sides(nets) for name in sides] + tail_currents(1)
    # Tolerances and step as the lane deck's
    lines += [".ic " + " ".join(f"v({name})={value:.6g}" for name, value in setup.bias_start.items()),
              lanedeck.clock_input_start("xpair.xclock.xclkin"),
              ".options klu abstol=1e-7 vntol=1e-4",
              ".save " + " ".join(dict.fromkeys(saved)),
              f".tran {setup.lane(0).step:.3e} {setup.stop:.4e} uic",
              ".control", "run", "rusage all",
              f"wrdata {waveform_file} " + " ".join(expressions + tail_currents(1)), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waveforms(path):
    """(time, {column: values}) of the deck's wrdata file, with each lane's pads p0, n0, p1 and n1 and
    lane 1's slice current (A, the sum of its tails' drain currents)."""
    tails = len(tail_currents(1))
    time, values = measure.read_wrdata(path, columns=2 * (len(WAVEFORM_COLUMNS) + tails))
    signals = dict(zip(WAVEFORM_COLUMNS, values.T))
    signals["lane1_slice"] = values[:, len(WAVEFORM_COLUMNS):].sum(axis=1)
    for lane in LANES:
        signals[f"p{lane}"] = 0.5 * (signals[f"sum{lane}"] + signals[f"tx{lane}"])
        signals[f"n{lane}"] = 0.5 * (signals[f"sum{lane}"] - signals[f"tx{lane}"])
    return time, signals
