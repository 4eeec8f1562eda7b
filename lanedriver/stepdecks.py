from dataclasses import dataclass

import numpy as np

from lanedriver import benchclock, lanedeck, measure
from model.params import POST_ENABLES

UI = 40e-12
CLOCK_PERIOD = 2 * UI
DATA_STEP = 1.02e-9         # 4:2 outputs rise a quarter clock period after a rising ckp edge
RECORD = 0.36e-9            # past the data step, long enough for the post step one UI later
WINDOW = 0.3e-9
POINTS = 301
LEAD = 30e-12               # time origin before the main stream's crossing at the pads


def final_step_deck(header, netlist, ratio, waveform):
    """Clock path, final stage and driver into the bench pads, with one 0-to-1 step of the data.

    The pre-drivers then see the final stage's own edges and swing on the clock path's own ckf,
    which set the far-end eye at ss. The dividers are held in reset and stand as the ckf load.
    """
    enables = POST_ENABLES[float(ratio)]
    ports = ["vdd", "0", "vbcs", "vbref", "zero", "mainp", "mainn", "postp", "postn"]
    ports += [f"post{k}" for k in range(3, -1, -1)] + ["zero"] * 24 + ["txp", "txn"]
    lines = [f"final stage and driver step at ratio {ratio:g}", f".include {header}", f".include {netlist}", "",
             "* SUPPLY AND BIAS", "Vdd vdd 0 {vdd}", "Iref vdd iref 100u", "Riref vdd iref 1meg",
             "Xbias vdd 0 iref vbcs vbref bias", "",
             *benchclock.sources(lanedeck.CLOCK_FIRST_RISE, "ckpad", "cknad"), "",
             "* CLOCK PATH AT FULL SPEED, DIVIDERS IN RESET",
             "Vhold hold 0 {vdd}", "Vfull full 0 0",
             "Xclkin vdd 0 ckpad cknad vbcs cinp cinn clk_in",
             "Xprescaler vdd 0 cinp cinn hold chalfp chalfn div2",
             "Xratemux vdd 0 vbcs cinp cinn chalfp chalfn full ckp ckn rate_mux",
             "Xdiv42 vdd 0 ckp ckn hold ck42p ck42n div2", "",
             "* 4:2 OUTPUTS THROUGH 200 OHM, BOTH FROM 0 TO 1", ".param low={vdd-0.3*vdd/0.7}",
             f"Vevenp evenpsrc 0 pwl(0 {{low}} {DATA_STEP:.5e} {{low}} {DATA_STEP + 15e-12:.5e} {{vdd}})",
             f"Vevenn evennsrc 0 pwl(0 {{vdd}} {DATA_STEP:.5e} {{vdd}} {DATA_STEP + 15e-12:.5e} {{low}})",
             f"Voddp oddpsrc 0 pwl(0 {{low}} {DATA_STEP:.5e} {{low}} {DATA_STEP + 15e-12:.5e} {{vdd}})",
             f"Voddn oddnsrc 0 pwl(0 {{vdd}} {DATA_STEP:.5e} {{vdd}} {DATA_STEP + 15e-12:.5e} {{low}})",
             "Revenp evenpsrc evenp 200", "Revenn evennsrc evenn 200", "Roddp oddpsrc oddp 200", "Roddn oddnsrc oddn 200", "",
             "* CONTROLS", "Vzero zero 0 0"]
    lines += [f"Vpost{index} post{index} 0 {{vdd*{(enables >> index) & 1}}}" for index in range(4)]
    lines += ["", "* FINAL STAGE, DRIVER, 150 FF PADS AND 50 OHM TO VDD",
              "Xfinal vdd 0 evenp evenn oddp oddn ckp ckn mainp mainn postp postn final_stage",
              "Xdrv " + " ".join(ports) + " driver",
              "Cpadp txp 0 150f", "Cpadn txn 0 150f", "Rfarp txp vdd 50", "Rfarn txn vdd 50", "",
              ".options klu", ".save v(txp) v(txn)",
              f".tran 1p {DATA_STEP + RECORD + 2 * UI:.5e}", ".control", "run",
              f"wrdata {waveform} v(txp)-v(txn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class FinalSteps:
    time_ps: list
    main_mv: list
    post_mv: list


def crossing(time, signal, level, start):
    """First time after start where signal rises through level, linearly interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = (signal >= level) & (time >= start)
    if not above.any():
        raise ValueError(f"the signal never rises through {level:.4g} after {start:.4e} s")
    index = int(np.argmax(above))
    if index == 0 or time[index - 1] < start:
        raise ValueError("the signal is already above the level at the start")
    t0, t1, v0, v1 = time[index - 1], time[index], signal[index - 1], signal[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def final_steps(main_only, with_post, main_share):
    """Main and post steps at a ratio from two runs of the final-stage step deck.

    main_only: (time, v) with every slice on the main stream (ratio 1); with_post: the same data at
    the ratio, where the post stream steps one UI after the main stream. main_share is the ratio's
    main pair current over that of all 12 main pairs. The post step is what the ratio's run adds to
    the scaled main step.
    """
    if not 0.3 < main_share <= 1.0:
        raise ValueError(f"main share {main_share} out of range")
    time_b, v_b = (np.asarray(x, float) for x in main_only)
    time_a, v_a = (np.asarray(x, float) for x in with_post)
    before_b = float(np.interp(DATA_STEP, time_b, v_b))
    after_b = float(v_b[-1])
    if after_b - before_b < 0.1:
        raise ValueError(f"the main-only run moves the pads by {1e3 * (after_b - before_b):.1f} mV, not a step")
    origin = crossing(time_b, v_b, (before_b + after_b) / 2, DATA_STEP) - LEAD
    grid = np.linspace(0.0, WINDOW, POINTS)
    if origin + UI + WINDOW > min(time_a[-1], time_b[-1]):
        raise ValueError("the runs end before the post step window")

    main_all = np.interp(origin + grid, time_b, v_b) - before_b
    main = main_share * main_all
    before_a = float(np.interp(DATA_STEP, time_a, v_a))
    main_late = main_share * (np.interp(origin + UI + grid, time_b, v_b) - before_b)
    post = np.interp(origin + UI + grid, time_a, v_a) - before_a - main_late
    return FinalSteps(list(np.round(grid * 1e12, 3)), list(1e3 * main), list(1e3 * post))


def read_run(path):
    time, data = measure.read_wrdata(path, 2)
    return time, data[:, 0]
