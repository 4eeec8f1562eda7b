import pytest

from lanedriver import lanedeck

PRINTOUT = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
iref_node = 4.1299549837e-01
n.xbias.namptail#di = 2.9774618172e-08
vbcs = 4.4464974436e-01
vbref = 5.2628601519e-01
vdd = 6.6500000000e-01
xbias.fold = 3.8931875217e-01
xbias.refgate = 5.2628601862e-01
"""


def test_bias_start_takes_ports_and_inner_nodes():
    start = lanedeck.bias_start(PRINTOUT)
    assert start == {"iref_node": pytest.approx(0.41299549837), "xlane.vbcs": pytest.approx(0.44464974436),
                     "xlane.vbref": pytest.approx(0.52628601519), "xlane.xbias.fold": pytest.approx(0.38931875217),
                     "xlane.xbias.refgate": pytest.approx(0.52628601862)}


def test_bias_start_lands_in_the_deck(tmp_path):
    setup = lanedeck.LaneSetup(bias_start=lanedeck.bias_start(PRINTOUT))
    text = lanedeck.deck(setup, "header.spice", "cells.spice")
    assert "v(xlane.xbias.refgate)=0.526286" in text and "v(xlane.vbref)=0.526286" in text


def test_bias_start_without_vbref_fails():
    with pytest.raises(ValueError, match="vbref"):
        lanedeck.bias_start(PRINTOUT.replace("vbref =", "vbrefx ="))


def test_bias_start_refuses_a_garbled_value():
    with pytest.raises(ValueError, match="cannot read"):
        lanedeck.bias_start(PRINTOUT.replace("3.8931875217e-01", "3.89e-01x"))


def test_bias_values_keep_the_bias_deck_names():
    values = lanedeck.bias_values(PRINTOUT)
    assert set(values) == {"iref_node", "vbcs", "vbref", "xbias.fold", "xbias.refgate"}
    assert values["vbcs"] == pytest.approx(0.44464974436)


def test_deck_keeps_the_2_ps_step_and_prints_its_cost():
    lines = lanedeck.deck(lanedeck.LaneSetup(), "header.spice", "cells.spice").splitlines()
    assert ".options klu abstol=1e-7 vntol=1e-4" in lines
    tran = [line.split() for line in lines if line.startswith(".tran")]
    assert tran == [[".tran", "2.000e-12", f"{lanedeck.LaneSetup().stop:.4e}", "uic"]]
    assert lines[lines.index("run") + 1] == "rusage all"
