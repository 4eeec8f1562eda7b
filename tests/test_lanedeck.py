import re
from pathlib import Path

import pytest

from lanedriver import blockdecks, duty, halfdeck, lanedeck, patterndeck, timing

PRINTOUT = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
iref_node = 4.1299549837e-01
n.xbias.namptail#di = 2.9774618172e-08
vbcs = 4.4464974436e-01
vbref = 5.2628601519e-01
vdd = 6.6500000000e-01
xbias.amptail = 1.2400000000e-01
xbias.common = 2.4600000000e-01
xbias.copyampsource = 1.7000000000e-01
xbias.copyamptail = 2.5400000000e-01
xbias.copydrain = 4.7700000000e-01
xbias.copymirror = 4.4900000000e-01
xbias.fold = 3.8931875217e-01
xbias.folddrain = 4.7700000000e-01
xbias.foldsource = 2.0000000000e-01
xbias.pcopysource = 6.2000000000e-01
xbias.pfoldsource = 6.2000000000e-01
xbias.refsource = 3.7200000000e-01
xbias.mirror = 2.7800000000e-01
xbias.refgate = 5.2628601862e-01
xbias.replica = 3.9600000000e-01
xbias.stage1 = 3.1800000000e-01
xbias.target = 4.0000000000e-01
"""


def test_bias_start_takes_ports_and_inner_nodes():
    start = lanedeck.bias_start(PRINTOUT)
    assert start["iref_node"] == pytest.approx(0.41299549837)
    assert start["xlane.vbref"] == pytest.approx(0.52628601519)
    assert start["xlane.xclock.xbias.fold"] == pytest.approx(0.38931875217)
    assert start["xlane.xclock.xbias.refgate"] == pytest.approx(0.52628601862)
    assert "xlane.vbcs" not in start and "xlane.xbias.fold" not in start


def test_bias_start_gives_both_vbcs_nets_the_bias_cell_value():
    start = lanedeck.bias_start(PRINTOUT)
    assert start["xlane.vbcsclock"] == pytest.approx(0.44464974436)
    assert start["xlane.xdata.vbcs"] == pytest.approx(0.44464974436)


def test_replica_loop_starts_at_the_bias_cell_lower_half():
    start = lanedeck.bias_start(PRINTOUT)
    replica = {net.removeprefix("xlane.xdata.xreplica."): value for net, value in start.items()
               if net.startswith("xlane.xdata.xreplica.")}
    assert replica == {"target": pytest.approx(0.4), "replica": pytest.approx(0.396), "common": pytest.approx(0.246),
                       "mirror": pytest.approx(0.278), "stage1": pytest.approx(0.318), "amptail": pytest.approx(0.124)}
    # Only the replica's own nodes are copied, never the upper half of the bias cell
    assert "xlane.xdata.xreplica.fold" not in start
    reference = {net for net in start if net.startswith("xlane.xdata.xslicereference.")}
    assert len(reference) == len(lanedeck.SLICE_REFERENCE_NODES)
    assert len(start) == 3 + 1 + 17 + 6 + 1 + len(reference)


def test_the_lane_slice_reference_starts_at_the_bias_cell_upper_half():
    start = lanedeck.bias_start(PRINTOUT)
    assert start["xlane.xdata.vbslice"] == pytest.approx(0.52628601519)
    assert start["xlane.xdata.xslicereference.fold"] == pytest.approx(0.38931875217)
    assert start["xlane.xdata.xslicereference.refgate"] == start["xlane.xclock.xbias.refgate"]
    # The lower half stays the bias cell's and the replica's
    assert not any(net.startswith("xlane.xdata.xslicereference.") and net.endswith(("target", "stage1"))
                   for net in start)
    # A part deck carries the lane's slice reference under its own instance name
    part = lanedeck.part_start(start)
    assert part["vbslice"] == pytest.approx(0.52628601519)
    assert part["xslicereference.refsource"] == pytest.approx(0.372)
    assert part["vbref"] == pytest.approx(0.52628601519)


def test_a_printout_without_the_upper_half_fails():
    lines = [line for line in PRINTOUT.splitlines() if not line.startswith("xbias.copydrain")]
    with pytest.raises(ValueError, match="copydrain"):
        lanedeck.bias_start("\n".join(lines))


def test_bias_start_lands_in_the_deck(tmp_path):
    setup = lanedeck.LaneSetup(bias_start=lanedeck.bias_start(PRINTOUT))
    text = lanedeck.deck(setup, "header.spice", "cells.spice")
    assert "v(xlane.xclock.xbias.refgate)=0.526286" in text and "v(xlane.vbref)=0.526286" in text
    assert "v(xlane.xdata.xreplica.stage1)=0.318" in text and "v(xlane.xdata.vbcs)=0.44465" in text


def test_bias_start_without_vbref_fails():
    with pytest.raises(ValueError, match="vbref"):
        lanedeck.bias_start(PRINTOUT.replace("vbref =", "vbrefx ="))


@pytest.mark.parametrize("node", lanedeck.REPLICA_NODES)
def test_bias_start_without_a_replica_node_fails(node):
    with pytest.raises(ValueError, match=f"xbias.{node} not in"):
        lanedeck.bias_start(re.sub(rf"(?m)^xbias\.{node} = .*\n", "", PRINTOUT))


def test_bias_start_refuses_a_garbled_value():
    with pytest.raises(ValueError, match="cannot read"):
        lanedeck.bias_start(PRINTOUT.replace("3.8931875217e-01", "3.89e-01x"))


def test_bias_values_keep_the_bias_deck_names():
    values = lanedeck.bias_values(PRINTOUT)
    assert set(values) == {"iref_node", "vbcs", "vbref", *(f"xbias.{node}" for node in lanedeck.SLICE_REFERENCE_NODES),
                           *(f"xbias.{node}" for node in lanedeck.REPLICA_NODES)}
    assert values["vbcs"] == pytest.approx(0.44464974436)


def test_part_decks_take_the_lane_start_on_their_own_nets():
    nets = lanedeck.part_start(lanedeck.bias_start(PRINTOUT))
    assert nets == lanedeck.bias_nets(lanedeck.bias_values(PRINTOUT))
    assert nets["vbcsclock"] == pytest.approx(0.44464974436) and nets["vbcs"] == pytest.approx(0.44464974436)
    assert nets["xbias.fold"] == pytest.approx(0.38931875217) and nets["xreplica.target"] == pytest.approx(0.4)


def test_part_start_refuses_a_net_outside_the_bias():
    with pytest.raises(ValueError, match="xlane.xdata.s4evenp"):
        lanedeck.part_start({"xlane.vbref": 0.5, "xlane.xdata.s4evenp": 0.6})
    with pytest.raises(ValueError, match="xlane.vbcs "):
        lanedeck.part_start({"xlane.vbcs": 0.43})


def test_levels_hold_both_halves_before_the_lane():
    levels = lanedeck.LEVELS
    assert levels[-3:] == ["circuits/levels/tx_clock.sp", "circuits/levels/tx_data.sp", "circuits/levels/tx_lane.sp"]


def test_lane_nets_inside_the_halves_carry_their_instance():
    assert lanedeck.CLOCK_NETS == ["xlane.ckfp", "xlane.xclock.cinp"]
    assert lanedeck.FINAL_INPUTS == ["xlane.ckf", "xlane.xdata.s4even", "xlane.xdata.s4odd"]
    text = lanedeck.deck(lanedeck.LaneSetup(), "header.spice", "cells.spice")
    assert "v(xlane.xdata.s4evenp)-v(xlane.xdata.s4evenn)" in text and "v(xlane.xclock.cinp)" in text



def test_tree_handoffs_are_written_in_column_order():
    lines = lanedeck.deck(lanedeck.LaneSetup(), "header.spice", "cells.spice").splitlines()
    written = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    assert len(written) == len(lanedeck.WAVEFORM_COLUMNS)
    column = dict(zip(lanedeck.WAVEFORM_COLUMNS, written))
    assert column["ck84"] == "v(xlane.ck84p)-v(xlane.ck84n)"
    assert column["ck42"] == "v(xlane.ck42p)-v(xlane.ck42n)"
    assert column["s16_5"] == "v(xlane.xdata.xtree.s16_5p)-v(xlane.xdata.xtree.s16_5n)"
    assert column["s8_3"] == "v(xlane.xdata.xtree.s8_3p)-v(xlane.xdata.xtree.s8_3n)"
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    assert all(f"v({net}{side})" in saved for net in lanedeck.HANDOFF_NETS for side in "pn")
    measured = {name for clock, names in timing.HANDOFFS.values() for name in (clock, *names)}
    assert measured == set(lanedeck.HANDOFF_COLUMNS)


def test_tree_handoffs_sample_on_the_falling_clocks():
    # The 8:4 and 4:2 cells take the inverted clock as ckp, which handoff_margins relies on
    levels = Path(__file__).resolve().parent.parent / "circuits" / "levels"
    cells = {words[0]: words for words in (line.split() for line in (levels / "ser_tree.sp").read_text().splitlines())
             if words and words[0].startswith("Xser")}
    for index in range(4):
        assert cells[f"Xser8_{index}"][7:12] == ["ck84n", "ck84p", f"s8_{index}p", f"s8_{index}n", "ser2_slow"]
        assert cells[f"Xser8_{index}"][3:7] == [f"s16_{index}p", f"s16_{index}n", f"s16_{index + 4}p", f"s16_{index + 4}n"]
    for index in range(2):
        assert cells[f"Xser4_{index}"][7:9] == ["ck42n", "ck42p"]
    assert {f"s8_{index}p" for index in range(4)} <= set(cells["Xser4_0"] + cells["Xser4_1"])
    data = next(line.split() for line in (levels / "tx_data.sp").read_text().splitlines() if line.startswith("Xtree "))
    assert data[-9:-5] == ["ck84p", "ck84n", "ck42p", "ck42n"]
    lane = next(line.split() for line in (levels / "tx_lane.sp").read_text().splitlines() if line.startswith("Xdata "))
    assert {"ck84p", "ck84n", "ck42p", "ck42n"} <= set(lane)


# PART DECKS ARE BIASED AS THE LANE IS

CLOCK_CELLS = ("clk_in", "rate_mux")


def bias_wiring(text):
    """Faults in the bias wiring of a part deck: the clock path on the bias cell's vbcs, the driver or
    pre-drivers on the vbcs of a replica loop on vbref."""
    faults = []
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    bias = [words for words in lines if words[-1] == "bias"]
    replica = [words for words in lines if words[-1] == "bias_replica"]
    if len(bias) != 1 or len(replica) != 1:
        return [f"{len(bias)} bias and {len(replica)} bias_replica instances"]
    clock_vbcs, vbref = bias[0][4:6]
    if replica[0][1:5] != ["vdd", "0", vbref, replica[0][4]] or replica[0][4] == clock_vbcs:
        faults.append(f"replica {' '.join(replica[0])} is not on the bias cell's vbref with its own vbcs")
    data_vbcs = replica[0][4]
    for words in lines:
        if words[-1] in CLOCK_CELLS and clock_vbcs not in words:
            faults.append(f"{words[0]} is not on the bias cell's vbcs")
        if words[-1] in ("driver", "predriver", "predriver_post", "predriver_last") and words[3] != data_vbcs:
            faults.append(f"{words[0]} is not on the replica's vbcs")
    if not any(words[-1] in ("driver", "predriver", "predriver_post", "predriver_last") for words in lines):
        faults.append("no driver or pre-driver")
    return faults


def part_decks():
    start = lanedeck.bias_start(PRINTOUT)
    nets = lanedeck.bias_nets(lanedeck.bias_values(PRINTOUT))
    states = [blockdecks.DriverState()]
    return {
        "pattern": patterndeck.pattern_deck("h", "c", start, 0.7, 2.0, patterndeck.Codes(), 1.8e-9, "p.txt"),
        "impedance": patterndeck.impedance_deck("h", "c", 2.0, patterndeck.Codes(), "z.txt", bias=nets),
        "half": halfdeck.half_deck(halfdeck.HalfSetup(), "h", "c", start, 0.7, 2e-9, "half.txt"),
        "driver": blockdecks.driver_deck("h", "c", states, bias=nets)[0],
        "step": blockdecks.step_deck("h", "c", bias=nets),
        "timing": timing.timing_deck(timing.SPEEDS["full"]),
        "duty": duty.deck(),
    }


@pytest.mark.parametrize("name", list(part_decks()))
def test_part_deck_feeds_the_pre_drivers_from_a_replica(name):
    assert bias_wiring(part_decks()[name]) == []


def test_a_driver_on_the_clock_vbcs_is_caught():
    text = part_decks()["driver"]
    line = next(l for l in text.splitlines() if l.startswith("Xdrv "))
    assert bias_wiring(text.replace(line, line.replace(" vbcs ", " vbcsclock ", 1)))


def test_a_clock_path_on_the_replica_is_caught():
    text = part_decks()["half"]
    assert bias_wiring(text.replace("Xclkin vdd 0 ckp_pad ckn_pad vbcsclock", "Xclkin vdd 0 ckp_pad ckn_pad vbcs"))


def test_a_replica_on_another_reference_is_caught():
    text = part_decks()["timing"]
    assert bias_wiring(text.replace("Xreplica vdd 0 vbref vbcs", "Xreplica vdd 0 vbcsclock vbcs"))
    assert bias_wiring(text.replace("Xreplica vdd 0 vbref vbcs bias_replica\n", ""))


@pytest.mark.parametrize("name", ["pattern", "half", "driver", "step", "impedance"])
def test_part_deck_starts_the_replica_loop(name):
    text = part_decks()[name]
    card = next(l for l in text.splitlines() if l.startswith((".ic ", ".nodeset ")))
    assert "v(xreplica.stage1)=0.318" in card and "v(vbcsclock)=0.44465" in card and "v(vbcs)=0.44465" in card


def test_deck_keeps_the_2_ps_step_and_prints_its_cost():
    lines = lanedeck.deck(lanedeck.LaneSetup(), "header.spice", "cells.spice").splitlines()
    assert ".options klu abstol=1e-7 vntol=1e-4" in lines
    tran = [line.split() for line in lines if line.startswith(".tran")]
    assert tran == [[".tran", "2.000e-12", f"{lanedeck.LaneSetup().stop:.4e}", "uic"]]
    assert lines[lines.index("run") + 1] == "rusage all"


def test_the_clock_input_starts_at_its_centre_tap():
    text = lanedeck.deck(lanedeck.LaneSetup(bias_start=lanedeck.bias_start(PRINTOUT)), "header.spice", "cells.spice")
    card = next(line for line in text.splitlines() if "xclkin" in line)
    assert card == (".ic v(ckp_pad)=0.2 v(ckn_pad)=0.2 v(xlane.xclock.xclkin.centre)={vdd*6/7} "
                    "v(xlane.xclock.xclkin.inp)={vdd*6/7} v(xlane.xclock.xclkin.inn)={vdd*6/7}")
