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
