import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Threshold sigma of a one-fin device, scaled by one over the square root of the fin count.
# delvtrand is the kit model's instance shift, and a positive value LOWERS the threshold in this
# build (a 4-fin LVT nFET at 0.35 V gate and drain goes from 23.3 to 29.6 uA at +20 mV).
SIGMA_ONE_FIN = 25e-3
TOP = "tx_lane"

# The kit's standard cells (the launch flip-flop and its PM_ parasitic parts) carry no mismatch,
# because the kit gives them none and their timing is not what the trims cancel.
KIT_CELL = re.compile(r"^(pm_)?\w+_asap7_\w+", re.I)
NFIN = re.compile(r"^nfin=(\d+)$", re.I)


@dataclass
class Subcircuit:
    name: str
    header: str
    statements: list = field(default_factory=list)   # token lists, dot cards as one token list each

    @property
    def kit(self):
        return bool(KIT_CELL.match(self.name))


def _statements(text):
    """Logical lines as token lists: comments dropped, continuations joined."""
    statements = []
    for raw in text.splitlines():
        code = raw.split(";")[0]
        code = re.sub(r"\s\$.*$", "", code).strip()
        if not code or code.startswith("*"):
            continue
        if code.startswith("+"):
            if not statements:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            statements[-1] += code[1:].split()
        else:
            statements.append(code.split())
    return statements


def parse(text):
    """Top-level cards and subcircuits of a netlist, in their order."""
    cards, subcircuits, current = [], {}, None
    for tokens in _statements(text):
        word = tokens[0].lower()
        if word == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {tokens[1]} inside {current.name}")
            current = Subcircuit(tokens[1], " ".join(tokens))
            if current.name.lower() in subcircuits:
                raise ValueError(f"subcircuit {current.name} is defined twice")
            subcircuits[current.name.lower()] = current
        elif word == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif word in (".include", ".inc", ".lib"):
            raise ValueError(f"the netlist includes another file ({' '.join(tokens)}), whose devices would go unseeded")
        elif current is not None:
            current.statements.append(tokens)
        elif word.startswith("."):
            cards.append(tokens)
        else:
            raise ValueError(f"element {tokens[0]} stands outside every subcircuit")
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return cards, subcircuits


def instance_target(tokens):
    names = [t for t in tokens[1:] if "=" not in t]
    if not names:
        raise ValueError(f"instance {tokens[0]} names no subcircuit")
    return names[-1]


def fins(tokens):
    found = [int(m.group(1)) for m in map(NFIN.match, tokens[1:]) if m]
    if len(found) != 1 or found[0] < 1:
        raise ValueError(f"device {tokens[0]}: no single whole nfin=N to scale its mismatch ({' '.join(tokens)})")
    if any(t.lower().startswith("delvtrand=") for t in tokens):
        raise ValueError(f"device {tokens[0]} already carries delvtrand")
    return found[0]


class _Writer:
    def __init__(self, subcircuits, seed, reseed=None):
        self.subcircuits = subcircuits
        self.random = np.random.default_rng(seed) if seed else None
        self.reseed = {name.lower(): value for name, value in (reseed or {}).items()}
        self.first_copy = {}    # cell (lower case) -> its first copy
        self.bodies = {}        # emitted name -> (header tokens, body lines)

    def emit(self, name, emitted_name, path=()):
        cell = self.subcircuits[name.lower()]
        header = cell.header.split()
        header[1] = emitted_name
        body = []
        for tokens in cell.statements:
            letter = tokens[0][0].upper()
            if letter == "N":
                nfin = fins(tokens)
                if self.random is not None:
                    shift = self.random.normal(0.0, SIGMA_ONE_FIN / np.sqrt(nfin))
                    tokens = tokens + [f"delvtrand={shift:.5e}"]
            elif letter == "X":
                target = instance_target(tokens)
                if target.lower() not in self.subcircuits:
                    raise ValueError(f"{name}: {tokens[0]} uses {target}, which is not defined")
                if not self.subcircuits[target.lower()].kit:
                    place = (*path, tokens[0].lower())
                    copy = "__".join([target.lower(), *place])
                    if copy in self.bodies:
                        raise ValueError(f"two instances of {target} would share the copy {copy}")
                    self.first_copy.setdefault(target.lower(), copy)
                    if not path and tokens[0].lower() in self.reseed:
                        self.emit_reseeded(target, copy, place, *self.reseed[tokens[0].lower()])
                    else:
                        self.emit(target, copy, place)
                    position = len(tokens) - 1 - [t.lower() for t in reversed(tokens)].index(target.lower())
                    tokens = tokens[:position] + [copy] + tokens[position + 1:]
            body.append(" ".join(tokens))
        self.bodies[emitted_name.lower()] = (header, body)

    def emit_reseeded(self, name, emitted_name, path, seed, skipped):
        """One instance's subtree from its own seed, after that seed's first draws for skipped cells."""
        main = self.random
        if main is not None:
            self.random = np.random.default_rng(seed)
            for _ in range(sum(draw_count(self.subcircuits, cell) for cell in skipped)):
                self.random.normal(0.0, 1.0)
        self.emit(name, emitted_name, path)
        self.random = main

    def text(self, name, emitted_name=None):
        header, body = self.bodies[name.lower()]
        emitted_name = emitted_name or header[1]
        return [" ".join([header[0], emitted_name, *header[2:]]), *body, f".ends {emitted_name}", ""]


def draw_count(subcircuits, name):
    """FinFETs under one cell, every instance counted, the kit's cells excepted."""
    cell = subcircuits[name.lower()]
    if cell.kit:
        return 0
    count = 0
    for tokens in cell.statements:
        letter = tokens[0][0].upper()
        if letter == "N":
            count += 1
        elif letter == "X":
            target = instance_target(tokens)
            if target.lower() not in subcircuits:
                raise ValueError(f"{name}: {tokens[0]} uses {target}, which is not defined")
            count += draw_count(subcircuits, target)
    return count


def seeded(text, seed, top=TOP, reseed=None):
    """The netlist with its own hierarchy made unique per instance and a delvtrand on every FinFET.

    Draws come from default_rng(seed) in depth-first order from top, then from each cell that top
    does not reach, in the order of the file. A cell's own name keeps the draws of its first
    instance under top, so a block bench and the whole lane see the same devices. Seed 0 writes
    the same hierarchy with no mismatch.

    reseed maps an instance of top to (seed, cells): its subtree draws from that seed, after the
    draws that the listed cells take first. A pair's second lane ("xdata1": (2, ["tx_clock"])) so
    carries exactly the devices that tx_lane at seed 2 gives its tx_data.
    """
    if seed < 0:
        raise ValueError(f"seed {seed} is negative")
    if any(value[0] < 1 for value in (reseed or {}).values()):
        raise ValueError(f"a lane's own seed in {reseed} is not positive")
    cards, subcircuits = parse(text)
    if reseed and not seed:
        raise ValueError("a netlist without mismatch (seed 0) has no lane to reseed")
    top_cell = subcircuits.get(top.lower())
    names = {tokens[0].lower() for tokens in top_cell.statements} if top_cell else set()
    missing = [name for name in (reseed or {}) if name.lower() not in names]
    if missing:
        raise ValueError(f"{top} has no instance {', '.join(missing)} to reseed")
    writer = _Writer(subcircuits, seed, reseed)
    roots = [key for key in subcircuits if not subcircuits[key].kit]
    if top.lower() in subcircuits:
        roots.remove(top.lower())
        roots.insert(0, top.lower())
    for key in roots:
        if key not in writer.first_copy:
            writer.emit(key, subcircuits[key].name, () if key == top.lower() else (key,))

    lines = [f"* cells with mismatch, seed {seed}, {SIGMA_ONE_FIN * 1e3:g} mV over the square root of nfin"]
    lines += [" ".join(c) for c in cards] + [""]
    for cell in subcircuits.values():
        if cell.kit:
            lines += [cell.header, *(" ".join(t) for t in cell.statements), f".ends {cell.name}", ""]
    for name in writer.bodies:
        lines += writer.text(name)
    # Each cell's own name, with the devices of its first copy
    for key, copy in writer.first_copy.items():
        if key not in writer.bodies:
            lines += writer.text(copy, subcircuits[key].name)
    return "\n".join(lines) + "\n"


def write(sources, seed, target, top=TOP, reseed=None):
    """Seeded copy of the concatenated source files (cells netlist first, then the level files)."""
    texts = []
    for source in sources:
        path = Path(source)
        if not path.is_file():
            raise FileNotFoundError(f"netlist file not found: {path}")
        texts.append(path.read_text(errors="replace"))
    target = Path(target)
    target.write_text(seeded("\n".join(texts), seed, top, reseed))
    return target
