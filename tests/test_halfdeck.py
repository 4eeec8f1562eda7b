from lanedriver import halfdeck, lanedeck


def test_half_and_clock_decks_run_on_a_4_ps_step():
    half = halfdeck.half_deck(halfdeck.HalfSetup(), "header.spice", "cells.spice", lanedeck.BIAS_START, 0.7, 2e-9,
                              "half.txt").splitlines()
    clock = halfdeck.clock_deck("header.spice", "cells.spice", lanedeck.BIAS_START, 0.7, "clock.txt").splitlines()
    half_tran = [line.split() for line in half if line.startswith(".tran")]
    clock_tran = [line.split() for line in clock if line.startswith(".tran")]
    assert len(half_tran) == 1 and half_tran[0][1] == "2.000e-12" and half_tran[0][3:] == ["0", "4.000e-12", "uic"]
    assert clock_tran == [[".tran", "2.000e-12", f"{halfdeck.CLOCK_RUN:.4e}", "0", "4.000e-12", "uic"]]
    assert ".options klu abstol=1e-7 reltol=1e-2 vntol=1e-4" in half
    assert ".options klu abstol=1e-7 reltol=1e-2 vntol=1e-4" in clock
