from pathlib import Path

from lanedriver import clocksweep, clockloads, ratesweep

ROOT = Path(__file__).resolve().parent.parent


def load_devices(text):
    names = ("Nfinal", "Nser", "Nmux42")
    return [line for line in clockloads.devices(text.splitlines()) if line.startswith(names)]


def test_block_benches_carry_the_cell_loads():
    expected = clockloads.devices(clockloads.CELL_LOADS)
    assert load_devices((ROOT / "benches/blocks/clock_tb.sp").read_text()) == expected
    rate_mux = load_devices((ROOT / "benches/blocks/rate_mux_tb.sp").read_text())
    assert rate_mux == [line for line in expected if "ck84" not in line and "ck168" not in line]


def test_final_stage_load_is_unequal_as_in_the_cells():
    fins = {line.split()[0]: int(line.split("nfin=")[1]) for line in clockloads.devices(clockloads.CELL_LOADS)}
    assert (fins["Nfinalp"], fins["Nfinaln"]) == (340, 310)
    assert (fins["Nser168p"], fins["Nser168n"]) == (40, 40)
    assert (fins["Nser168muxp"], fins["Nser168muxn"]) == (8, 8)


def test_devices_drops_comments_and_blank_lines():
    assert clockloads.devices(["* label", "", "  N1 0 a 0 0 nmos_rvt nfin=2  "]) == ["N1 0 a 0 0 nmos_rvt nfin=2"]


def test_sweep_decks_carry_the_cell_loads():
    expected = clockloads.devices(clockloads.CELL_LOADS)
    for text in (ratesweep.sweep_deck(0), clocksweep.sweep_deck(10e-12)):
        assert load_devices(text) == expected


def test_rate_deck_and_word_port_carry_the_cell_loads():
    from lanedriver import blockdecks, dport

    expected = clockloads.devices(clockloads.CELL_LOADS)
    assert load_devices(blockdecks.rate_deck("header.spice", "cells.spice")) == expected
    word_port = dport.deck("header.spice", "cells.spice", None, [], [0] * dport.BITS, 1e-9, "w.txt")
    assert load_devices(word_port) == [line for line in expected if line.startswith("Nser168")]
