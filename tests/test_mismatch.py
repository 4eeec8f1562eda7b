import re

import numpy as np
import pytest

from lanedriver import mismatch

CELLS = """* cells
.subckt pair vdd vss inp inn outp outn tail
Nleft outn inp tail vss nmos_slvt l=21n nfin=16 ; input device
Nright outp inn tail vss nmos_slvt l=21n
+ nfin=16
Rload vdd outp {100*rscale}
.ends pair
.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN
NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends DFFHQNx1_ASAP7_75t_R
.subckt PM_DFFHQNx1_ASAP7_75t_R%CLK vss 1 2
R0 1 2 10
.ends PM_DFFHQNx1_ASAP7_75t_R%CLK
"""
LEVEL = """.subckt top vdd vss a b c d e
Xone vdd vss a b c d e pair
Xtwo vdd vss a b d c e pair
Xflop vss vdd a b c DFFHQNx1_ASAP7_75t_R
.ends top
"""


def shifts(text, cell):
    body = re.search(rf"(?ms)^\.subckt {re.escape(cell)} .*?^\.ends", text).group(0)
    return [float(v) for v in re.findall(r"delvtrand=(\S+)", body)]


# REPEATABILITY

def test_same_seed_gives_the_same_netlist():
    assert mismatch.seeded(CELLS + LEVEL, 7, top="top") == mismatch.seeded(CELLS + LEVEL, 7, top="top")


def test_different_seeds_differ():
    assert mismatch.seeded(CELLS + LEVEL, 7, top="top") != mismatch.seeded(CELLS + LEVEL, 8, top="top")


def test_seed_zero_carries_no_mismatch():
    assert "delvtrand" not in mismatch.seeded(CELLS + LEVEL, 0, top="top")


# PER-INSTANCE DRAWS

def test_each_instance_gets_its_own_draws():
    text = mismatch.seeded(CELLS + LEVEL, 3, top="top")
    one, two = shifts(text, "pair__xone"), shifts(text, "pair__xtwo")
    assert len(one) == len(two) == 2 and one != two
    assert re.search(r"(?m)^Xone .* pair__xone$", text) and re.search(r"(?m)^Xtwo .* pair__xtwo$", text)


def test_cell_name_keeps_its_first_instance_draws():
    text = mismatch.seeded(CELLS + LEVEL, 3, top="top")
    assert shifts(text, "pair") == shifts(text, "pair__xone")


def test_draws_follow_the_generator_in_file_order():
    text = mismatch.seeded(CELLS + LEVEL, 11, top="top")
    expected = np.random.default_rng(11).normal(0, 0.025 / 4, 4)
    assert shifts(text, "pair__xone") + shifts(text, "pair__xtwo") == pytest.approx(expected, abs=1e-8)


def test_spread_matches_the_sigma():
    fins = [1, 2, 4, 8, 16, 32, 96]
    lines = [f"N{k} d g s b nmos_lvt l=21n nfin={fins[k % len(fins)]}" for k in range(4000)]
    text = mismatch.seeded(".subckt big d g s b\n" + "\n".join(lines) + "\n.ends big\n", 5)
    values = np.array(shifts(text, "big"))
    scaled = values * np.sqrt([fins[k % len(fins)] for k in range(4000)])
    assert np.std(scaled) == pytest.approx(0.025, rel=0.04)
    assert abs(np.mean(scaled)) < 0.002


# KIT CELLS AND BAD INPUT

def test_kit_cells_are_untouched():
    text = mismatch.seeded(CELLS + LEVEL, 3, top="top")
    kit = re.search(r"(?ms)^\.subckt DFFHQNx1_ASAP7_75t_R .*?^\.ends", text).group(0)
    assert "delvtrand" not in kit and "NM0 VSS N_M0_g" in kit
    assert re.search(r"(?m)^Xflop .* DFFHQNx1_ASAP7_75t_R$", text)
    assert "PM_DFFHQNx1_ASAP7_75t_R%CLK" in text


def test_device_without_nfin_fails():
    bad = CELLS.replace("+ nfin=16", "+ w=100n")
    with pytest.raises(ValueError, match="nfin"):
        mismatch.seeded(bad, 1)


def test_device_with_expression_nfin_fails():
    bad = CELLS.replace("nfin=16 ; input device", "nfin={2*8}")
    with pytest.raises(ValueError, match="nfin"):
        mismatch.seeded(bad, 1)


def test_device_outside_a_subcircuit_fails():
    with pytest.raises(ValueError, match="outside"):
        mismatch.seeded(CELLS + "Nstray a b c d nmos_lvt l=21n nfin=2\n", 1)


def test_include_fails():
    with pytest.raises(ValueError, match="includes"):
        mismatch.seeded(CELLS + ".include other.sp\n", 1)


def test_undefined_instance_fails():
    with pytest.raises(ValueError, match="not defined"):
        mismatch.seeded(CELLS + LEVEL.replace(" pair\nXtwo", " nothing\nXtwo"), 1, top="top")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.write([tmp_path / "none.spice"], 1, tmp_path / "out.spice")


# PAIR WITH A SECOND SEED
PAIR_CELLS = """
.subckt pairlet vdd vss a b
N1 a b vss vss nmos_lvt l=21n nfin=4
N2 b a vss vss nmos_lvt l=21n nfin=8
.ends pairlet
.subckt clockpart vdd vss a
X1 vdd vss a a pairlet
N3 a a vss vss nmos_lvt l=21n nfin=2
.ends clockpart
.subckt datapart vdd vss a
X1 vdd vss a a pairlet
X2 vdd vss a a pairlet
.ends datapart
.subckt onelane vdd vss a
Xclock vdd vss a clockpart
Xdata vdd vss a datapart
.ends onelane
.subckt twolanes vdd vss a
Xclock vdd vss a clockpart
Xdata0 vdd vss a datapart
N9 a a vss vss nmos_lvt l=21n nfin=2
Xdata1 vdd vss a datapart
.ends twolanes
"""


def draws_of(text, prefix):
    found, cell = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            cell = line.split()[1]
        match = re.search(r"delvtrand=(\S+)", line)
        # Cells that top does not reach are written too, under their own root's name
        if cell is None or "__onelane" in cell or "__twolanes" in cell:
            continue
        if match and (cell.endswith(prefix) or f"{prefix}__" in cell):
            found[(cell.replace(prefix, ""), line.split()[0])] = float(match.group(1))
    return found


def test_second_lane_carries_its_own_seed_draws():
    pair = mismatch.seeded(PAIR_CELLS, 1, top="twolanes", reseed={"Xdata1": (2, ["clockpart"])})
    lane1 = mismatch.seeded(PAIR_CELLS, 1, top="onelane")
    lane2 = mismatch.seeded(PAIR_CELLS, 2, top="onelane")
    assert len(draws_of(pair, "__xdata1")) == 4
    assert draws_of(pair, "__xdata0") == draws_of(lane1, "__xdata")
    assert draws_of(pair, "__xdata1") == draws_of(lane2, "__xdata")
    assert draws_of(pair, "__xclock") == draws_of(lane1, "__xclock")
    assert draws_of(pair, "__xdata1") != draws_of(pair, "__xdata0")


def test_second_lane_skips_exactly_the_clock_draws():
    # Skipping nothing shifts lane 1 by the clock part's three draws
    pair = mismatch.seeded(PAIR_CELLS, 1, top="twolanes", reseed={"Xdata1": (2, [])})
    lane2 = mismatch.seeded(PAIR_CELLS, 2, top="onelane")
    assert draws_of(pair, "__xdata1") != draws_of(lane2, "__xdata")
    assert mismatch.draw_count(mismatch.parse(PAIR_CELLS)[1], "clockpart") == 3


def test_reseed_of_a_missing_instance_fails():
    with pytest.raises(ValueError, match="no instance"):
        mismatch.seeded(PAIR_CELLS, 1, top="twolanes", reseed={"Xdata2": (2, ["clockpart"])})


def test_reseed_without_mismatch_or_with_seed_zero_fails():
    with pytest.raises(ValueError):
        mismatch.seeded(PAIR_CELLS, 0, top="twolanes", reseed={"Xdata1": (2, ["clockpart"])})
    with pytest.raises(ValueError):
        mismatch.seeded(PAIR_CELLS, 1, top="twolanes", reseed={"Xdata1": (0, ["clockpart"])})
