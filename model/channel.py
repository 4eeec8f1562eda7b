import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "channel.sp"

Z0 = 50.0
PAD_F = 150e-15             # pad capacitance at either end, per side
RECEIVER_OHM = 50.0         # far-end termination per side, to vdd
TOP = "channel"
DC_HZ = 1e3                 # stands in for 0 Hz, where an inductor's admittance is infinite

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
NAME = re.compile(r"^[a-z_][a-z0-9_]*$", re.IGNORECASE)


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    value: str                  # number or {product of numbers and parameters}
    options: dict               # instance parameters, or z0 and td of a line
    line: int


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    defaults: dict
    elements: tuple


# NETLIST READER

def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{where}: cannot read {text!r} as a number")
    scale = SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def evaluate(text, parameters, where):
    """A plain number, or a product of numbers and parameters in braces."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text, where)
    value = 1.0
    for factor in text[1:-1].split("*"):
        factor = factor.strip()
        if NAME.match(factor):
            if factor.lower() not in parameters:
                raise ValueError(f"{where}: parameter {factor!r} is not defined")
            value *= parameters[factor.lower()]
        else:
            value *= number(factor, where)
    return value


def assignments(fields, where):
    options = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if not equals or not NAME.match(key):
            raise ValueError(f"{where}: expected NAME=VALUE, got {field!r}")
        options[key.lower()] = number(value, where)
    return options


def parse_netlist(text, source="netlist"):
    """Subcircuits of R, L, C, lossless T lines and instances; any other line raises."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        body = raw.split(";", 1)[0].strip()
        if body.startswith("+"):
            if not lines:
                raise ValueError(f"{source}:{line_number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + body[1:])
        elif body and not body.startswith("*"):
            lines.append((line_number, body))

    subcircuits = {}
    current = None
    for line_number, body in lines:
        where = f"{source}:{line_number}"
        fields = body.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: .subckt inside {current['name']}")
            names = [field for field in fields[2:] if "=" not in field]
            settings = [field for field in fields[2:] if "=" in field]
            if not names or fields[2 + len(names):] != settings:
                raise ValueError(f"{where}: cannot read the .subckt line")
            current = {"name": fields[1].lower(), "ports": tuple(n.lower() for n in names),
                       "defaults": assignments(settings, where), "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends without .subckt")
            if current["name"] in subcircuits:
                raise ValueError(f"{where}: subcircuit {current['name']} defined twice")
            subcircuits[current["name"]] = Subcircuit(current["name"], current["ports"], current["defaults"],
                                                      tuple(current["elements"]))
            current = None
        elif current is None:
            raise ValueError(f"{where}: {body!r} sits outside a subcircuit")
        elif keyword[0] in "rlc":
            if len(fields) != 4:
                raise ValueError(f"{where}: expected NAME NODE NODE VALUE, got {body!r}")
            evaluate(fields[3], {**current["defaults"]}, where)
            current["elements"].append(Element(keyword, (fields[1].lower(), fields[2].lower()), fields[3], {},
                                               line_number))
        elif keyword[0] == "t":
            options = assignments(fields[5:], where)
            if len(fields) < 7 or set(options) - {"z0", "td", "rel"} or not {"z0", "td"} <= set(options):
                raise ValueError(f"{where}: expected a lossless line with z0 and td, got {body!r}")
            if fields[2] != "0" or fields[4] != "0":
                raise ValueError(f"{where}: line references must be ground")
            current["elements"].append(Element(keyword, (fields[1].lower(), fields[3].lower()), "", options,
                                               line_number))
        elif keyword[0] == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            settings = fields[1 + len(nodes):]
            if len(nodes) < 2 or any("=" not in field for field in settings):
                raise ValueError(f"{where}: cannot read the instance {body!r}")
            current["elements"].append(Element(keyword, tuple(n.lower() for n in nodes[:-1]),
                                               nodes[-1].lower(), assignments(settings, where), line_number))
        else:
            raise ValueError(f"{where}: cannot read {body!r}")
    if current is not None:
        raise ValueError(f"{source}: subcircuit {current['name']} has no .ends")
    if TOP not in subcircuits:
        raise ValueError(f"{source}: no subcircuit named {TOP}")
    return subcircuits


def read_netlist(path=NETLIST):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such channel netlist")
    return parse_netlist(path.read_text(), str(path))


# TWO-PORT MATRICES

def series_abcd(impedance):
    """Series impedance (D. M. Pozar, Microwave Engineering, 4th ed., section 4.4, Table 4.1)."""
    one = np.ones_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([0 * one, one], -1)], -2)


def shunt_abcd(admittance):
    """Shunt admittance (Pozar, section 4.4, Table 4.1)."""
    one = np.ones_like(admittance)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([admittance, one], -1)], -2)


def line_abcd(f, impedance, delay):
    """Lossless line of electrical length w*td (Pozar, section 4.4, Table 4.1)."""
    theta = 2 * np.pi * np.asarray(f, dtype=float) * delay
    cos, sin = np.cos(theta) + 0j, np.sin(theta)
    return np.stack([np.stack([cos, 1j * impedance * sin], -1), np.stack([1j * sin / impedance, cos], -1)], -2)


def admittance_to_abcd(y):
    """Two-port Y to ABCD (Pozar, section 4.4, Table 4.2)."""
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    determinant = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1), np.stack([-determinant / y21, -y11 / y21], -1)], -2)


def s_parameters(abcd, impedance=Z0):
    """S11 and S21 of a two-port between equal terminations (Pozar, section 4.4, Table 4.2)."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / impedance + c * impedance + d
    return (a + b / impedance - c * impedance - d) / denominator, 2 / denominator


def cascade(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = total @ matrix
    return total


# SUBCIRCUITS

def element_admittance(kind, value, omega):
    if value <= 0:
        raise ValueError(f"element value {value} must be positive")
    if kind == "r":
        return np.full_like(omega, 1 / value, dtype=complex)
    if kind == "l":
        return 1 / (1j * omega * value)
    return 1j * omega * value


def port_admittance(subcircuit, f, parameters):
    """Nodal admittance matrix of an R, L, C subcircuit seen at its ports, internal nodes eliminated
    (Pozar, section 4.2, admittance matrix)."""
    f = np.where(np.asarray(f, dtype=float) > 0, f, DC_HZ)
    omega = 2 * np.pi * f
    values = {**subcircuit.defaults, **parameters}
    internal = sorted({node for element in subcircuit.elements for node in element.nodes}
                      - set(subcircuit.ports) - {"0"})
    order = {node: index for index, node in enumerate(list(subcircuit.ports) + internal)}
    matrix = np.zeros(f.shape + (len(order), len(order)), dtype=complex)
    for element in subcircuit.elements:
        where = f"{subcircuit.name}.{element.name} (line {element.line})"
        if element.name[0] not in "rlc":
            raise ValueError(f"{where}: only R, L and C may sit in a leaf subcircuit")
        if element.nodes[0] == element.nodes[1]:
            raise ValueError(f"{where}: both ends on one node")
        admittance = element_admittance(element.name[0], evaluate(element.value, values, where), omega)
        ends = [order.get(node) for node in element.nodes]
        for end in ends:
            if end is not None:
                matrix[..., end, end] += admittance
        if None not in ends:
            matrix[..., ends[0], ends[1]] -= admittance
            matrix[..., ends[1], ends[0]] -= admittance

    # Schur complement onto the ports
    count = len(subcircuit.ports)
    ports, inner = matrix[..., :count, :count], matrix[..., count:, count:]
    if not internal:
        return ports
    return ports - matrix[..., :count, count:] @ np.linalg.solve(inner, matrix[..., count:, :count])


def side_abcd(subcircuits, name, f):
    """ABCD of one side, walked element by element from its first port to its second."""
    side = subcircuits.get(name)
    if side is None or len(side.ports) != 2:
        raise ValueError(f"no two-port subcircuit named {name}")
    f = np.asarray(f, dtype=float)
    node = side.ports[0]
    matrices = []
    solved = {}
    for element in side.elements:
        where = f"{name}.{element.name} (line {element.line})"
        if element.nodes[0] != node:
            raise ValueError(f"{where}: starts at {element.nodes[0]}, but the chain has reached {node}")
        if element.name[0] == "t":
            matrices.append(line_abcd(f, element.options["z0"], element.options["td"]))
            node = element.nodes[1]
            continue
        if element.name[0] != "x":
            raise ValueError(f"{where}: a side holds only instances and lines")
        leaf = subcircuits.get(element.value)
        if leaf is None or len(leaf.ports) != len(element.nodes):
            raise ValueError(f"{where}: no subcircuit {element.value} with {len(element.nodes)} ports")
        unknown = set(element.options) - set(leaf.defaults)
        if unknown:
            raise ValueError(f"{where}: {element.value} has no parameter {', '.join(sorted(unknown))}")
        key = (element.value, tuple(sorted(element.options.items())))
        if key not in solved:
            solved[key] = port_admittance(leaf, f, element.options)
        y = solved[key]
        if len(leaf.ports) == 1:
            matrices.append(shunt_abcd(y[..., 0, 0]))
        elif len(leaf.ports) == 2:
            matrices.append(admittance_to_abcd(y))
            node = element.nodes[1]
        else:
            raise ValueError(f"{where}: {element.value} has more than two ports")
    if node != side.ports[1] or not matrices:
        raise ValueError(f"{name}: the chain ends at {node}, not at the port {side.ports[1]}")
    return cascade(matrices)


def differential_sides(subcircuits):
    """The two side subcircuits of the top channel, (inp, inn, outp, outn) ports, no coupling."""
    top = subcircuits[TOP]
    if len(top.ports) != 4:
        raise ValueError(f"{TOP} must have the ports inp inn outp outn")
    inp, inn, outp, outn = top.ports
    wanted = {(inp, outp): None, (inn, outn): None}
    for element in top.elements:
        if element.name[0] != "x" or element.nodes not in wanted or element.options:
            raise ValueError(f"{TOP}.{element.name} (line {element.line}) is not a plain side instance")
        wanted[element.nodes] = element.value
    if None in wanted.values() or len(top.elements) != 2:
        raise ValueError(f"{TOP} must hold exactly one side from inp to outp and one from inn to outn")
    return tuple(wanted.values())


# CHANNEL

class Channel:
    def __init__(self, subcircuits):
        self.subcircuits = subcircuits
        self.sides = differential_sides(subcircuits)

    @classmethod
    def read(cls, path=NETLIST):
        return cls(read_netlist(path))

    def abcd(self, f):
        """ABCD of each side, stacked on a leading axis of two."""
        matrices = {side: side_abcd(self.subcircuits, side, f) for side in set(self.sides)}
        return np.stack([matrices[side] for side in self.sides])

    def s_parameters(self, f, impedance=Z0):
        """Differential S11 and S21 of the uncoupled pair, mean of the two sides."""
        s11, s21 = s_parameters(self.abcd(f), impedance)
        return s11.mean(0), s21.mean(0)

    def transimpedance(self, f, source_admittance, pad_f=PAD_F, receiver_ohm=RECEIVER_OHM):
        """Far-end differential volts per ampere of differential Norton current, mean of the two sides."""
        load = 1 / receiver_ohm + 2j * np.pi * np.asarray(f, dtype=float) * pad_f
        return loaded_transimpedance(self.abcd(f), source_admittance, load).mean(0)

    def voltage_transfer(self, f, pad_f=PAD_F, receiver_ohm=RECEIVER_OHM):
        """Far-end over near-end differential voltage with the far pads and termination, mean of the two sides."""
        load = 1 / receiver_ohm + 2j * np.pi * np.asarray(f, dtype=float) * pad_f
        return loaded_voltage_transfer(self.abcd(f), load).mean(0)


def loaded_transimpedance(abcd, source_admittance, load_admittance):
    """V2 / I for a Norton source I with its admittance at port 1 and a load at port 2.

    V1 = (A + B YL) V2 and I1 = (C + D YL) V2 (Pozar, section 4.4), so
    I = YS V1 + I1 = V2 (YS (A + B YL) + C + D YL).
    """
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return 1 / (source_admittance * (a + b * load_admittance) + c + d * load_admittance)


def loaded_voltage_transfer(abcd, load_admittance):
    """V2 / V1 with a load at port 2: V1 = (A + B YL) V2 (Pozar, section 4.4)."""
    a, b = abcd[..., 0, 0], abcd[..., 0, 1]
    return 1 / (a + b * load_admittance)


def driver_admittance(f, driver_r_ohm, driver_c_ff, pad_f=PAD_F):
    """Driver's own output admittance in parallel with the transmit pad, per side."""
    if not driver_r_ohm > 0 or not driver_c_ff >= 0:
        raise ValueError(f"driver resistance {driver_r_ohm} ohm and capacitance {driver_c_ff} fF out of range")
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / driver_r_ohm + 1j * omega * (driver_c_ff * 1e-15 + pad_f)


def bench_impedance(f, driver_r_ohm, driver_c_ff, pad_f=PAD_F, load_ohm=Z0):
    """Pad impedance of the step bench: driver, pad, and a matched line's input of 50 ohm."""
    return 1 / (driver_admittance(f, driver_r_ohm, driver_c_ff, pad_f) + 1 / load_ohm)


def loss_db(s):
    return -20 * np.log10(np.abs(s))


def summary(channel, nyquist=12.5e9, band=(0.1e9, 25e9)):
    """Datasheet figures of the differential channel between 50 ohm terminations, pads excluded."""
    f = np.linspace(band[0], band[1], 500)
    s11, _ = channel.s_parameters(f)
    _, s21 = channel.s_parameters(np.array([nyquist]))
    around = np.array([nyquist - 10e6, nyquist + 10e6])
    _, pair = channel.s_parameters(around)
    delay = -np.angle(pair[1] / pair[0]) / (2 * np.pi * (around[1] - around[0]))
    return {
        "insertion_loss_db": float(loss_db(s21[0])),
        "worst_return_loss_db": float(loss_db(np.abs(s11).max())),
        "worst_return_loss_ghz": float(f[np.argmax(np.abs(s11))] / 1e9),
        "dc_resistance_ohm": float(channel.abcd(np.array([0.0]))[:, 0, 0, 1].real.mean()),
        "delay_ns": float(delay * 1e9),
    }


# RETURN LOSS

def input_impedance(abcd, load_ohm=Z0):
    """Zin = (A ZL + B) / (C ZL + D) at port 1 with port 2 ending in load_ohm (Pozar, section 4.4)."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (a * load_ohm + b) / (c * load_ohm + d)


def reflection(impedance, reference=Z0):
    """Gamma = (Z - Z0) / (Z + Z0) (Pozar, section 2.3)."""
    impedance = np.asarray(impedance)
    return (impedance - reference) / (impedance + reference)


def characteristic_impedance(series_impedance, shunt_admittance):
    """Z0 = sqrt(Z / Y) of a ladder cell, the line's sqrt((R + jwL) / (G + jwC)) (Pozar, section 2.1)."""
    return np.sqrt(np.asarray(series_impedance) / np.asarray(shunt_admittance))


def magnitude_db(s):
    """20 log10 |s|, minus infinity where s is exactly zero."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(s))
