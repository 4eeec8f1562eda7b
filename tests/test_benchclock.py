import re
from pathlib import Path

import pytest

from lanedriver import (benchclock, blockdecks, clocksweep, halfdeck, lanedeck, patterndeck, ratesweep,
                        timing)

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = sorted(p for p in (ROOT / "benches" / "blocks").glob("*_tb.sp")
                     if ".include circuits/clk_in.sp" in p.read_text())


def built_decks():
    setup = lanedeck.LaneSetup()
    return {
        "lane": lanedeck.deck(setup, "header.spice", "cells.spice"),
        "half_clock": halfdeck.clock_deck("header.spice", "cells.spice", lanedeck.BIAS_START, 0.7, "clock.txt"),
        "half": halfdeck.half_deck(halfdeck.HalfSetup(), "header.spice", "cells.spice", lanedeck.BIAS_START,
                                   0.7, 1.6e-9, "half.txt"),
        "rate": blockdecks.rate_deck("header.spice", "cells.spice"),
        "pattern_clock": patterndeck.clock_deck("header.spice", "cells.spice", lanedeck.BIAS_START, 0.7, "clock.txt"),
        "pattern": patterndeck.pattern_deck("header.spice", "cells.spice", lanedeck.BIAS_START, 0.7, 2.0,
                                            patterndeck.Codes(), 1.8e-9, "pattern.txt"),
        **{f"timing_{name}": timing.timing_deck(speed) for name, speed in timing.SPEEDS.items()},
        "clocksweep": clocksweep.sweep_deck(clocksweep.release_times()[0]),
        "ratesweep": ratesweep.sweep_deck(0),
    }


def faults(tmp_path, name, text):
    for support in ("header.spice", "cells.spice", "corner.spice"):
        (tmp_path / support).write_text("* support\n.param vdd=0.7\n")
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    return benchclock.clock_faults(deck, ROOT)


def test_block_benches_drive_clk_in_with_the_bench_clock(tmp_path):
    assert {p.name for p in BLOCK_DECKS} >= {"clock_tb.sp", "rate_mux_tb.sp"}
    for path in BLOCK_DECKS:
        assert faults(tmp_path, path.stem, path.read_text()) == []


@pytest.mark.parametrize("name", list(built_decks()))
def test_built_decks_drive_clk_in_with_the_bench_clock(tmp_path, name):
    assert faults(tmp_path, name, built_decks()[name]) == []


def test_every_module_that_drives_clk_in_is_covered():
    covered = {"lanedeck", "halfdeck", "blockdecks", "timing", "clocksweep", "ratesweep", "patterndeck",
               "pairdeck", "pairclock"}
    driving = {p.stem for p in (ROOT / "lanedriver").glob("*.py") if "benchclock.sources(" in p.read_text()}
    assert driving == covered


CLOCK = (ROOT / "benches" / "blocks" / "clock_tb.sp").read_text()
SINE_P = "Vclkp clkp_src 0 sin(0.2 0.2 1.25e+10 5.07500e-10 0 0)"
SINE_N = "Vclkn clkn_src 0 sin(0.2 -0.2 1.25e+10 5.07500e-10 0 0)"


@pytest.mark.parametrize("old, new", [
    (SINE_P, "Vclkp clkp_src 0 pulse(0 0.6 0 15p 15p 25p 80p)"),
    (SINE_P, "Vclkp clkp_src 0 sin(0.4 0.4 1.25e+10 5.07500e-10 0 0)"),
    (SINE_N, "Vclkn clkn_src 0 sin(0.2 0.2 1.25e+10 5.07500e-10 0 0)"),
    ("Rclkn clkn_src padn 50", "Rclkn clkn_src padn 25"),
    ("Rclkp clkp_src padp 50", "Rclkp clkp_src padp 50\nCpadp padp 0 100f"),
    ("Xclkin vddclkin 0 padp padn", "Xclkin vddclkin 0 padn padp"),
    (SINE_P, ""),
    ("Xclkin vddclkin 0 padp padn vbcs ckp ckn clk_in", ""),
])
def test_a_planted_clock_is_caught(tmp_path, old, new):
    assert old in CLOCK
    assert faults(tmp_path, "clock_tb", CLOCK.replace(old, new))


def test_a_missing_include_fails(tmp_path):
    text = re.sub(r"\.include circuits/rate_mux\.sp", ".include circuits/no_such_cell.sp", CLOCK)
    with pytest.raises(FileNotFoundError):
        faults(tmp_path, "clock_tb", text)
