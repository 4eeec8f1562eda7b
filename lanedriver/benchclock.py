import re
from collections import Counter
from pathlib import Path

from lanedriver import netlist

FREQUENCY = 12.5e9
PERIOD = 1 / FREQUENCY
OPEN_CIRCUIT_PP = 0.4       # V a side, into the 50 ohm termination of clk_in
SOURCE_OHM = 50


def sources(first_rise, plus, minus):
    """Deck lines of the bench clock, a sine generator behind 50 ohm a side.

    ckp rises through its midpoint at first_rise and every period after. Before that both sides
    sit at the midpoint. A sine has no corners, so ngspice sets no breakpoints on it.
    """
    middle = OPEN_CIRCUIT_PP / 2
    return [
        "* BENCH CLOCK, 12.5 GHZ SINE, 0.4 V PEAK TO PEAK OPEN CIRCUIT A SIDE BEHIND 50 OHM",
        f"Vclkp clkp_src 0 sin({middle:g} {middle:g} {FREQUENCY:g} {first_rise:.5e} 0 0)",
        f"Vclkn clkn_src 0 sin({middle:g} {-middle:g} {FREQUENCY:g} {first_rise:.5e} 0 0)",
        f"Rclkp clkp_src {plus} {SOURCE_OHM}",
        f"Rclkn clkn_src {minus} {SOURCE_OHM}",
    ]


# DECK CHECK
CLOCK_INPUT = "clk_in"
PAD_PORTS = (2, 3)          # padp and padn of clk_in
SOURCE_NETS = ("clkp_src", "clkn_src")
FIRST_RISE = re.compile(r"\bsin\(\s*\S+\s+\S+\s+\S+\s+(\S+)", re.I)


def _nodes(tokens):
    """Nets of an instance line: every word but its name, parameters and cell."""
    words = [t.lower() for t in tokens[1:] if "=" not in t]
    return words[:-1]


def _pads(cell, subcircuits, faults, seen=()):
    """Port index pairs of a cell that reach the pads of a clk_in inside it."""
    if cell == CLOCK_INPUT:
        return [PAD_PORTS]
    if cell not in subcircuits or cell in seen:
        return []
    ports = [p.lower() for p in subcircuits[cell].ports]
    pairs = []
    for name, tokens in subcircuits[cell].elements:
        if name[0].upper() != "X":
            continue
        nodes = _nodes(tokens)
        for plus, minus in _pads(netlist.instance_target(tokens), subcircuits, faults, (*seen, cell)):
            if nodes[plus] in ports and nodes[minus] in ports:
                pairs.append((ports.index(nodes[plus]), ports.index(nodes[minus])))
            else:
                faults.append(f"{cell}: {name} has its clock pads on internal nets")
    return pairs


def clock_faults(deck, root):
    """Ways in which a deck drives its clk_in pads other than by exactly the lines of sources().

    deck is a file path. Includes resolve against the deck's folder, then root, and a missing one
    raises, so a deck that cannot be read is never passed.
    """
    deck = Path(deck)
    parsed = netlist.read(deck, root)
    faults = []
    pads = []
    for name, tokens in parsed.top:
        if name[0].upper() != "X":
            continue
        nodes = _nodes(tokens)
        for plus, minus in _pads(netlist.instance_target(tokens), parsed.subcircuits, faults):
            pads.append((name, nodes[plus], nodes[minus]))
    if not pads:
        return faults + [f"{deck.name}: no {CLOCK_INPUT} instance"]

    sources_found = [tokens for name, tokens in parsed.top if name.lower() == "vclkp"]
    match = FIRST_RISE.search(" ".join(sources_found[0])) if len(sources_found) == 1 else None
    if not match:
        return faults + [f"{deck.name}: no single sine source Vclkp"]
    first_rise = float(match.group(1))

    lines = {line.strip() for line in deck.read_text().splitlines()}
    for instance, plus, minus in pads:
        expected = sources(first_rise, plus, minus)
        if expected[0] not in lines:
            faults.append(f"{deck.name}: the bench clock's heading line is missing")
        wanted = Counter(line.lower() for line in expected[1:])
        nets = {plus, minus, *SOURCE_NETS}
        found = Counter(" ".join(tokens).lower() for name, tokens in parsed.top
                        if name != instance and nets & {t.lower() for t in tokens[1:]})
        faults += [f"{deck.name}: missing '{line}'" for line in wanted - found]
        faults += [f"{deck.name}: '{line}' on the clock nets of {instance}" for line in found - wanted]
    return faults
