import re
from pathlib import Path

import numpy as np
import pytest

from lanedriver import blockdecks, clocksweep, halfdeck, lanedeck, mismatch, patterndeck, ratesweep, timing

ROOT = Path(__file__).resolve().parent.parent
LANE_DIVIDERS = {"Xprescale": "div2", "Xdiv42": "div2_medium", "Xdiv84": "div2_slow", "Xdiv168": "div2_slow"}
SHARED_DIVIDERS = {"Xprescale": "div2", "Xdiv42": "div2_fanout", "Xdiv84": "div2_fanout", "Xdiv168": "div2"}
# The slave latch's loads and devices, the only lines div2_fanout sizes apart from div2
SLAVE = {"Rqp": "1150", "Rqn": "1150", "Nslavetrackp": 22, "Nslavetrackn": 22, "Nslaveholdp": 44,
         "Nslaveholdn": 44, "Nslaveclocktrack": 16, "Nslaveclockhold": 28, "Nslavereset": 16}
SIZE_KEYS = ("nfin", "asej", "adej", "psej", "pdej")


def cell(name):
    _, subcircuits = mismatch.parse((ROOT / "circuits" / f"{name}.sp").read_text())
    return subcircuits[name]


def without_sizes(tokens):
    kept = [t for t in tokens if t.split("=")[0].lower() not in SIZE_KEYS]
    return kept[:3] if tokens[0][0].upper() == "R" else kept


def nfin(tokens):
    return mismatch.fins(tokens)


# THE CELL

def test_fanout_divider_keeps_div2_devices_in_their_order():
    div2, fanout = cell("div2"), cell("div2_fanout")
    assert fanout.header.split()[2:] == div2.header.split()[2:]
    assert [t[0] for t in fanout.statements] == [t[0] for t in div2.statements]
    assert [without_sizes(t) for t in fanout.statements] == [without_sizes(t) for t in div2.statements]


def test_fanout_divider_sizes_only_the_slave():
    for old, new in zip(cell("div2").statements, cell("div2_fanout").statements):
        if new[0] not in SLAVE:
            assert new == old, new[0]
        elif new[0].startswith("R"):
            assert old[3] == "{1600*rscale}" and new[3] == f"{{{SLAVE[new[0]]}*rscale}}"
        else:
            assert nfin(new) == SLAVE[new[0]] and nfin(new) > nfin(old), new[0]


def dividers(level, name):
    _, subcircuits = mismatch.parse((ROOT / "circuits/levels" / level).read_text())
    return {t[0]: mismatch.instance_target(t) for t in subcircuits[name].statements if t[0] in LANE_DIVIDERS}


def test_lane_clock_path_uses_dividers_sized_for_one_lane():
    assert dividers("tx_clock.sp", "tx_clock") == LANE_DIVIDERS


def test_shared_clock_path_uses_the_fanout_divider_for_the_tree_clocks():
    assert dividers("tx_clock_shared.sp", "tx_clock_shared") == SHARED_DIVIDERS


def test_pair_places_the_shared_clock_path():
    _, subcircuits = mismatch.parse((ROOT / "circuits/levels/tx_pair.sp").read_text())
    clock = next(t for t in subcircuits["tx_pair"].statements if t[0] == "Xclock")
    assert mismatch.instance_target(clock) == "tx_clock_shared"


@pytest.mark.parametrize("name", ["div2_medium", "div2_slow"])
def test_lane_divider_keeps_div2_devices_in_their_order(name):
    div2, resized = cell("div2"), cell(name)
    assert resized.header.split()[2:] == div2.header.split()[2:]
    assert [without_sizes(t) for t in resized.statements] == [without_sizes(t) for t in div2.statements]


def clock_fins(name):
    """Fins whose gates sit on ckp and on ckn."""
    fins = {"ckp": 0, "ckn": 0}
    for tokens in cell(name).statements:
        if tokens[0][0].upper() == "N" and tokens[2] in fins:
            fins[tokens[2]] += nfin(tokens)
    return fins["ckp"], fins["ckn"]


@pytest.mark.parametrize("name, expected", [("div2", (40, 40)), ("div2_medium", (36, 36)), ("div2_slow", (13, 13))])
def test_divider_loads_its_two_clock_inputs_equally(name, expected):
    assert clock_fins(name) == expected


def test_slow_divider_is_a_quarter_of_div2():
    for old, new in zip(cell("div2").statements, cell("div2_slow").statements):
        if new[0].startswith(("Nmaster", "Nslave")) and new[0] != "Nslavereset":
            assert nfin(new) * 4 == nfin(old), new[0]
        elif new[0] in ("Rmp", "Rmn", "Rqp", "Rqn"):
            assert new[3] == "{6.4k*rscale}" and old[3] == "{1600*rscale}"


# MISMATCH DRAWS

def clock_netlist(divider):
    """tx_clock_shared with its cells, Xdiv42 and Xdiv84 on the given divider cell."""
    cells = [(ROOT / "circuits" / f"{name}.sp").read_text()
             for name in ("bias", "clk_in", "rate_mux", "div2", "div2_fanout", "cml2cmos")]
    level = (ROOT / "circuits/levels/tx_clock_shared.sp").read_text()
    level = re.sub(r"(?m)^(Xdiv(42|84) .*) div2_fanout$", rf"\1 {divider}", level)
    return "\n".join([*cells, level])


def draws(text):
    """(device, nfin, delvtrand) of each FinFET under tx_clock_shared, in the order of the draws."""
    rows = []
    for match in re.finditer(r"(?ms)^\.subckt (\S+__\S+) .*?^\.ends", text):
        for line in match.group(0).splitlines():
            value = re.search(r"delvtrand=(\S+)", line)
            if value:
                place = match.group(1).split("__", 1)[1]
                rows.append((f"{place}/{line.split()[0]}", int(re.search(r"nfin=(\d+)", line).group(1)),
                             float(value.group(1))))
    return rows


def test_fanout_divider_keeps_every_draw_on_its_device():
    before = draws(mismatch.seeded(clock_netlist("div2"), 1, top="tx_clock_shared"))
    after = draws(mismatch.seeded(clock_netlist("div2_fanout"), 1, top="tx_clock_shared"))
    assert [row[0] for row in after] == [row[0] for row in before]
    resized = 0
    for (place, fins_before, value_before), (_, fins_after, value_after) in zip(before, after):
        if fins_after == fins_before:
            assert value_after == value_before, place
        else:
            # sigma goes as one over the square root of nfin, and five figures are written
            resized += 1
            assert value_after == pytest.approx(value_before * np.sqrt(fins_before / fins_after), rel=2e-5), place
    assert resized == 2 * (len(SLAVE) - 2)


def test_a_divider_with_a_device_added_moves_the_draws():
    text = clock_netlist("div2_fanout").replace(
        "Nslavereset qp rst vss vss nmos_lvt l=21n nfin=16",
        "Nextra qp rst vss vss nmos_lvt l=21n nfin=4\nNslavereset qp rst vss vss nmos_lvt l=21n nfin=16", 1)
    before = draws(mismatch.seeded(clock_netlist("div2"), 1, top="tx_clock_shared"))
    after = draws(mismatch.seeded(text, 1, top="tx_clock_shared"))
    assert len(after) == len(before) + 2
    assert [row[0] for row in after] != [row[0] for row in before]


# DECKS THAT BUILD THE CLOCK PATH FROM CELLS

def built_decks():
    return {
        "rate": blockdecks.rate_deck("header.spice", "cells.spice"),
        "half_clock": halfdeck.clock_deck("header.spice", "cells.spice", lanedeck.BIAS_START, 0.7, "clock.txt"),
        "pattern_clock": patterndeck.clock_deck("header.spice", "cells.spice", lanedeck.BIAS_START, 0.7, "clock.txt"),
        **{f"timing_{name}": timing.timing_deck(speed) for name, speed in timing.SPEEDS.items()},
        "clocksweep": clocksweep.sweep_deck(clocksweep.release_times()[0]),
        "ratesweep": ratesweep.sweep_deck(0),
        **{path.stem: path.read_text() for path in sorted((ROOT / "benches/blocks").glob("*_tb.sp"))
           if re.search(r"(?m)^Xdiv42 ", path.read_text())},
    }


def divider_faults(text):
    """Divider instances of a deck whose cell is not the lane's, and missing divider files."""
    faults = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or not re.fullmatch(r"Xprescaler?|Xdiv(42|84|168)", tokens[0]):
            continue
        expected = LANE_DIVIDERS["Xprescale" if tokens[0].startswith("Xprescale") else tokens[0]]
        if tokens[-1] != expected:
            faults.append(f"{tokens[0]} is {tokens[-1]}, the lane's is {expected}")
    included = re.findall(r"(?m)^\.include (circuits/\S+)$", text)
    if included:
        for name in sorted({t.split()[-1] for t in text.splitlines() if re.match(r"X(prescaler?|div)", t)}):
            if f"circuits/{name}.sp" not in included:
                faults.append(f"{name} is not included")
    if not re.search(r"(?m)^Xdiv42 ", text):
        faults.append("no Xdiv42")
    return faults


@pytest.mark.parametrize("name", list(built_decks()))
def test_deck_builds_the_dividers_as_the_lane_does(name):
    assert divider_faults(built_decks()[name]) == []


def test_block_decks_with_the_clock_path_are_covered():
    assert {"clock_tb", "rate_mux_tb"} <= set(built_decks())


def test_deck_on_the_old_divider_is_found():
    text = clocksweep.sweep_deck(clocksweep.release_times()[0])
    old = text.replace(".include circuits/div2_medium.sp\n", "")
    assert divider_faults(old) == ["div2_medium is not included"]
    old = old.replace("rst ck84p ck84n div2_slow", "rst ck84p ck84n div2_fanout")
    assert divider_faults(old) == ["Xdiv84 is div2_fanout, the lane's is div2_slow", "div2_fanout is not included",
                                   "div2_medium is not included"]
    swapped = text.replace("rst ck168p ck168n div2_slow\n", "rst ck168p ck168n div2\n")
    assert divider_faults(swapped) == ["Xdiv168 is div2, the lane's is div2_slow"]
    assert divider_faults("title\n.end\n") == ["no Xdiv42"]


def test_every_module_that_builds_the_dividers_is_covered():
    building = {p.stem for p in (ROOT / "lanedriver").glob("*.py") if re.search(r"\"Xdiv42 ", p.read_text())}
    assert building == {"blockdecks", "clocksweep", "halfdeck", "patterndeck", "ratesweep", "timing"}
