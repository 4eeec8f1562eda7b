import re
from dataclasses import dataclass, field
from pathlib import Path

# Element letters allowed inside the IP (kit FinFETs, resistors, capacitors, instances)
IP_ELEMENTS = set("NRCX")
# The channel is the bench's own board model: lines and ladders are allowed there
CHANNEL_ELEMENTS = set("RLCTX")
# Behavioural or ideal elements that never belong in the lane, in the IP or at the bench
IDEAL_ELEMENTS = set("BEFGHASWK")


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)   # (name, tokens)


@dataclass
class Netlist:
    top: list = field(default_factory=list)
    subcircuits: dict = field(default_factory=dict)
    files: list = field(default_factory=list)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read(path, root, netlist=None, title=True):
    """Reads a deck or netlist with its includes; paths resolve against the file, then root."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"netlist file not found: {path}")
    netlist = netlist or Netlist()
    netlist.files.append(str(path))
    text = path.read_text(errors="replace")
    if title:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    lines = _logical_lines(text)
    current = None
    in_control = False
    for line in lines:
        word = line.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
            continue
        if word in (".include", ".inc", ".lib"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if target.lower().endswith(".pm"):
                continue
            candidates = [path.parent / target, Path(root) / target, Path(target)]
            found = next((c for c in candidates if c.is_file()), None)
            if found is None:
                raise FileNotFoundError(f"{path}: include not found: {target}")
            read(found, root, netlist, title=False)
            continue
        if word == ".subckt":
            tokens = line.split()
            ports = [t for t in tokens[2:] if "=" not in t]
            current = Subcircuit(tokens[1].lower(), ports)
            netlist.subcircuits[current.name] = current
            continue
        if word == ".ends":
            current = None
            continue
        if word.startswith("."):
            continue
        tokens = line.split()
        (current.elements if current else netlist.top).append((tokens[0], tokens))
    return netlist


def instance_target(tokens):
    """Subcircuit named by an X line: the last token that is not a parameter."""
    names = [t for t in tokens[1:] if "=" not in t]
    return names[-1].lower()


def reachable(netlist, start):
    """Subcircuits instantiated under start, start included."""
    seen, stack = [], [start.lower()]
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        if name not in netlist.subcircuits:
            raise KeyError(f"subcircuit {name} is used but not defined")
        seen.append(name)
        for element, tokens in netlist.subcircuits[name].elements:
            if element[0].upper() == "X":
                stack.append(instance_target(tokens))
    return seen


def ip_violations(netlist, top="tx_lane", channel="channel"):
    """Elements that are not allowed: ideal ones anywhere, anything but N/R/C/X under the IP top."""
    problems = []
    for element, _ in netlist.top:
        if element[0].upper() in IDEAL_ELEMENTS:
            problems.append(f"bench: {element} is an ideal or behavioural element")
    channel_cells = set(reachable(netlist, channel)) if channel in netlist.subcircuits else set()
    for name in reachable(netlist, top):
        for element, _ in netlist.subcircuits[name].elements:
            if element[0].upper() not in IP_ELEMENTS:
                problems.append(f"{name}: {element} is not a transistor, resistor or capacitor")
    for name in channel_cells:
        for element, _ in netlist.subcircuits[name].elements:
            if element[0].upper() not in CHANNEL_ELEMENTS:
                problems.append(f"{name}: {element} does not belong in a channel ladder")
    return problems


def device_count(netlist, name):
    """FinFETs directly inside a subcircuit (kit cells: their M or N lines)."""
    cell = netlist.subcircuits[name.lower()]
    return sum(1 for element, _ in cell.elements if element[0].upper() in "NM")


# JUNCTION AREAS
# Per fin, the drain or source is one fin pitch wide (27 nm) and one gate pitch less a gate width long
# (54 - 20 nm), and its sidewall runs round that length and the 7 nm fin. Every FinFET line of the IP
# carries nfin times these as asej, adej, psej and pdej.
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
GATE_WIDTH = 20e-9
FIN_WIDTH = 7e-9
FIN_JUNCTION_AREA = FIN_PITCH * (GATE_PITCH - GATE_WIDTH)
FIN_JUNCTION_PERIMETER = 2 * (GATE_PITCH - GATE_WIDTH + FIN_WIDTH)
JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def junction_violations(text, name="netlist"):
    """FinFET lines whose junction areas and perimeters are missing or not nfin times the per-fin values."""
    problems = []
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens[0][0].upper() != "N" or not any(re.fullmatch(r"[np]mos_\w+", t, re.I) for t in tokens):
            continue
        values = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
        if "nfin" not in values:
            problems.append(f"{name}: {tokens[0]} has no nfin")
            continue
        fins = int(values["nfin"])
        expected = {"asej": FIN_JUNCTION_AREA, "adej": FIN_JUNCTION_AREA,
                    "psej": FIN_JUNCTION_PERIMETER, "pdej": FIN_JUNCTION_PERIMETER}
        for key in JUNCTION_KEYS:
            if key not in values:
                problems.append(f"{name}: {tokens[0]} has no {key}")
            elif abs(_number(values[key]) / (fins * expected[key]) - 1) > 1e-3:
                problems.append(f"{name}: {tokens[0]} has {key}={values[key]}, not {fins} fins' worth")
    return problems
