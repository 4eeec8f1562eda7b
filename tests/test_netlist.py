import os
import re
import tomllib
from pathlib import Path

import pytest

from lanedriver import lanedeck, netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"


def configuration():
    return tomllib.loads((ROOT / "signoff/lane.toml").read_text())


def lane_bench():
    benches = [b for b in configuration()["bench"] if b["name"] == "lane"]
    assert len(benches) == 1
    return benches[0]


def kit_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, and the kit's cell netlist is needed")
    path = Path(root) / KIT_NETLIST
    if not path.is_file():
        pytest.fail(f"no kit cell netlist at {path}")
    return path


def kit_cell_text(name):
    path = kit_netlist()
    text = path.read_text()
    blocks = re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.M | re.S | re.I)
    parts = [b.group(0) for b in blocks if b.group(1) == name or b.group(1).startswith(f"PM_{name}%")]
    assert parts, f"kit cell {name} not in {path}"
    # signoff hands kit cells over with their devices renamed for the OSDI models
    return re.sub(r"^M", "NM", "\n".join(parts), flags=re.M)


def cells_netlist(tmp_path, replace=None, cells=None):
    """The lane bench's cells (or those given) as signoff hands them over, with an optional cell file swapped."""
    config = configuration()
    replace = replace or {}
    kit = {c["name"] for c in config.get("cell", []) if c.get("schematic") == ""}
    texts = []
    for cell in cells or lane_bench()["cell"]:
        if cell in kit:
            texts.append(kit_cell_text(cell))
        else:
            source = replace.get(cell, ROOT / "circuits" / f"{cell}.sp")
            texts.append(Path(source).read_text())
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n" + "\n".join(texts) + "\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=0.7\n")
    return header, path


def lane_deck(tmp_path, replace=None):
    header, cells = cells_netlist(tmp_path, replace)
    deck = tmp_path / "lane.sp"
    deck.write_text(lanedeck.deck(lanedeck.LaneSetup(), header, cells))
    return netlist.read(deck, ROOT)


# KIT CELLS

def test_kit_cell_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit_cell_text("DFFHQNx1_ASAP7_75t_R")


def test_kit_cell_without_the_kit_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="no kit cell netlist"):
        kit_cell_text("DFFHQNx1_ASAP7_75t_R")


def test_kit_cell_missing_from_the_kit_netlist_fails(tmp_path, monkeypatch):
    path = tmp_path / KIT_NETLIST
    path.parent.mkdir(parents=True)
    path.write_text(".subckt INVx1_ASAP7_75t_R A Y VDD VSS\n.ends INVx1_ASAP7_75t_R\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AssertionError, match="DFFHQNx1_ASAP7_75t_R not in"):
        kit_cell_text("DFFHQNx1_ASAP7_75t_R")


# IP HOLDS NO IDEAL ELEMENT

def test_lane_deck_holds_no_ideal_element(tmp_path):
    deck = lane_deck(tmp_path)
    assert netlist.ip_violations(deck) == []
    assert "tx_lane" in deck.subcircuits


def test_planted_behavioural_latch_is_found(tmp_path):
    deck = lane_deck(tmp_path, replace={"cml_latch": CASES / "behavioural_latch.sp"})
    problems = netlist.ip_violations(deck)
    assert any("cml_latch" in p and "Bq" in p for p in problems), problems


def test_ideal_source_at_the_bench_is_found(tmp_path):
    deck = lane_deck(tmp_path)
    deck.top.append(("Eamp", ["Eamp", "a", "0", "b", "0", "10"]))
    assert netlist.ip_violations(deck) == ["bench: Eamp is an ideal or behavioural element"]


def test_undefined_subcircuit_fails(tmp_path):
    deck = lane_deck(tmp_path)
    del deck.subcircuits["cml_mux"]
    with pytest.raises(KeyError):
        netlist.ip_violations(deck)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("title\n.include does/not/exist.sp\n.end\n")
    with pytest.raises(FileNotFoundError):
        netlist.read(deck, ROOT)


# LISTED CELLS HOLD TRANSISTORS

# The spine is a route's RC ladder, so it alone holds no transistor
WIRE_CELLS = {"spine"}


def test_every_listed_cell_holds_transistors(tmp_path):
    listed = configuration()["library"]["cells"]
    _, cells = cells_netlist(tmp_path, cells=listed)
    parsed = netlist.read(cells, ROOT)
    for cell in listed:
        if cell in WIRE_CELLS:
            assert {name[0].upper() for name, _ in parsed.subcircuits[cell].elements} == {"R", "C"}, cell
        else:
            assert netlist.device_count(parsed, cell) > 0, cell


def test_planted_resistor_only_cell_is_found(tmp_path):
    _, cells = cells_netlist(tmp_path, replace={"slice": CASES / "resistor_slice.sp"})
    parsed = netlist.read(cells, ROOT)
    assert netlist.device_count(parsed, "slice") == 0
    assert netlist.device_count(parsed, "predriver") > 0


# CORNERS

def test_locked_corners_span_the_ranges():
    limits = tomllib.loads((ROOT / "signoff/lane.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    assert set(corners) == {"tt", "ss", "ff"}
    assert corners["ss"]["vdd"] == pytest.approx(0.665) and corners["ss"]["temp"] == 125
    assert corners["ff"]["vdd"] == pytest.approx(0.735) and corners["ff"]["temp"] == -40
    assert corners["ss"]["params"]["rscale"] == pytest.approx(1.15)
    assert corners["ff"]["params"]["rscale"] == pytest.approx(0.85)


# LANE BENCH RUNS ONE SEED

def test_lane_bench_takes_no_samples():
    assert "samples" not in lane_bench()


# JUNCTION AREAS

def test_every_device_of_the_ip_carries_junction_areas():
    files = sorted((ROOT / "circuits").rglob("*.sp"))
    assert len(files) > 20
    problems = [p for path in files for p in netlist.junction_violations(path.read_text(), path.name)]
    assert problems == []


def test_device_without_junction_areas_is_found():
    text = ("Npair out in tail vss nmos_lvt l=21n nfin=16 ; no areas\n"
            "Ntail tail bias vss vss nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=0.656u pdej=0.656u\n")
    assert netlist.junction_violations(text) == [f"netlist: Npair has no {key}" for key in netlist.JUNCTION_KEYS]


def test_junction_area_of_another_fin_count_is_found():
    # 16 fins' worth of area on an 8-fin device, a factor of 2
    text = "Ntail tail bias vss vss nmos_lvt l=21n nfin=8 asej=1.469e-14 adej=7.344e-15 psej=0.656u pdej=0.656u\n"
    assert netlist.junction_violations(text) == ["netlist: Ntail has asej=1.469e-14, not 8 fins' worth"]


def test_garbled_junction_value_fails():
    with pytest.raises(ValueError):
        netlist.junction_violations("Na d g s b nmos_lvt nfin=1 asej=x adej=1 psej=1 pdej=1\n")
