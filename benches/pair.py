#!/usr/bin/env python3

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.environment import use_project_python  # noqa: E402

use_project_python(__file__)

from lanedriver import blockdecks, blocks, lanedeck, link, mismatch, netlist, pairdeck, pairlink  # noqa: E402
from lanedriver import patterndeck, plots, timing  # noqa: E402
from lanedriver.patterndeck import Codes  # noqa: E402

# Mismatch seed of each lane. Lane 0 carries the lane bench's seed. Both are blocks bench seeds, so
# each lane's devices are those of the single lane at its seed.
SEEDS = (1, 2)
# Bits are compared from word 4 after the first wclk edge, the eye from word 6, as in the lane bench.
# Lane 0's 21 words up to its calibration steps leave it 270 bits compared, 16 over the 254 that the
# lane rows ask, and lane 1 350 bits to the end of the run.
BIT_START_WORDS = 4
EYE_START_WORDS = 6
WORDS = 25
# The wake run keeps the 20 words it had before lane 0's calibration steps
WAKE_WORDS = 20
# In the wake run lane 0 leaves idle at the start of word 8, so lane 1's eye holds two words before it
WAKE_WORD = 8
# CALIBRATION STEPS
# Lane 0's compared window ends after word 20, where it steps calmask and post as its tap search does
# while lane 1 goes on sending. It keeps only the first subset of the ratio's search with its post
# tails off, then enables every slice again 1.5 words later. Re-enabling nine main and three post
# tails is the largest kick the search gives. Lane 1 is compared for 3.5 words after that, against
# a kick that took 1.8 ns to come back within 1 % on a shared reference.
STEP_WORD = 21
STEP_GAP_WORDS = 1.5
STEPPED_WORDS = 25
# The skew needs a whole PRBS7 period after the eye's start
LEAST_WORDS = 15


def log(message):
    print(message, file=sys.stderr, flush=True)


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"pair bench: {', '.join(missing)} not set; run it through signoff")
    try:
        cscale = float(os.environ.get("SIGNOFF_CSCALE", ""))
    except ValueError:
        raise SystemExit("pair bench: SIGNOFF_CSCALE is not set to a number, so the pad coupling is unknown") from None
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"], "cscale": cscale}


def wake_requested(argument):
    """--wake, or signoff sim's --at wake=1 (SIGNOFF_WAKE)."""
    text = os.environ.get("SIGNOFF_WAKE", "0").strip()
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"pair bench: SIGNOFF_WAKE={text!r} is not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise SystemExit(f"pair bench: SIGNOFF_WAKE={text!r} is not 0 or 1")
    return bool(argument or value)


# CPU seconds of each step, in order
STEPS = {}


class Step:
    def __init__(self, name):
        self.name = name

    def __enter__(self):
        self.start = blocks.cpu_seconds()

    def __exit__(self, *exception):
        STEPS[self.name] = blocks.cpu_seconds() - self.start
        if exception[0] is None:
            log(f"pair: {self.name} took {STEPS[self.name]:.1f} CPU s")


def run_ngspice(folder, deck_name):
    return blockdecks.run_bench_deck(folder, deck_name)


# SEEDS AND CODES

def calibrate(env, setup):
    """Measures each lane's seed on its single-lane netlist, calibrates both lanes with pair_ctrl on the
    model, and sets the codes."""
    folder = env["dir"]
    block_env = blocks.environment()
    runs, paths = [], []
    for seed in SEEDS:
        with Step(f"blocks of seed {seed}"):
            seed_folder = folder / f"seed{seed}"
            cells = blocks.seeded_netlist(block_env, seed, seed_folder)
            # Seed 1 measures the corner's comparator trim transfer, which seed 2 takes, as in the blocks bench
            run = blocks.measure_seed(block_env, seed, seed_folder, netlist=cells,
                                      trim_from=runs[0] if runs else None)
            paths.append(folder / f"params_seed{seed}.json")
            run.params.save(paths[-1])
            runs.append(run)

    # Both lanes at once through pair_ctrl, lane 0 on seed 1's parameters and lane 1 on seed 2's
    with Step("calibration"):
        codes_path = folder / "codes.json"
        blocks.tb_run(["calibrate-pair", "--out", codes_path, "--trace", folder / "trace.json", *paths],
                      folder / "calibrate.log")
        entries = blocks.read_codes(codes_path, len(SEEDS))
        if [entry.get("lane") for entry in entries] != list(pairdeck.LANES):
            raise SystemExit(f"pair bench: {codes_path} does not hold lane 0 and then lane 1")
    key = f"{setup.ratio:g}"
    codes = []
    for lane, (seed, entry) in enumerate(zip(SEEDS, entries)):
        if entry["state"] != "RUN":
            raise SystemExit(f"pair bench: lane {lane} (seed {seed}) ended its calibration in FAIL "
                             f"(code {entry['fail_code']}, ratio index {entry['fail_ratio']})")
        codes.append(Codes(offset=blocks.code_of(entry, "offset", key),
                           tap=blocks.code_of(entry, "tap", key) if setup.ratio != 1.0 else 0,
                           cmptrim=blocks.code_of(entry, "cmptrim", "parked")))
        log(f"pair: lane {lane}, seed {seed}, offset {codes[-1].offset}, tap {codes[-1].tap}, "
            f"cmptrim {codes[-1].cmptrim}")
    setup.codes = tuple(codes)
    return runs


def pair_netlist(env, folder):
    """Cells and the pair's level files, lane 1's data path on its own seed."""
    sources = [env["netlist"], *(ROOT / level for level in pairdeck.LEVELS)]
    return mismatch.write(sources, SEEDS[0], folder / "cells_pair.spice", top=pairdeck.TOP,
                          reseed={"Xdata1": (SEEDS[1], ["tx_clock"])}).resolve()


# FIGURES

def calibration_steps(setup):
    """Lane 0's (time, calmask, post code) steps after its compared window."""
    first = setup.first_wclk_edge + STEP_WORD * lanedeck.WORD_PERIOD
    subset = blockdecks.TAP_SUBSETS[setup.ratio][0]
    return ((first, blockdecks.subset_mask(subset), "0000"),
            (first + STEP_GAP_WORDS * lanedeck.WORD_PERIOD, 0, lanedeck.POST_CODES[setup.ratio]))


def until(time, signals, t_stop):
    """The waveforms up to t_stop."""
    if t_stop is None:
        return time, signals
    inside = time <= t_stop
    return time[inside], {name: values[inside] for name, values in signals.items()}


def lane_figures(time, signals, setup, lane, eye_start):
    sent = setup.bits(lane)
    rx = signals[f"rx{lane}"]
    bits = link.link_check(time, rx, sent, lanedeck.UI,
                           t_start=setup.first_wclk_edge + BIT_START_WORDS * lanedeck.WORD_PERIOD)
    # The channel's slowest skin branch still carries the level held before the first word until word 6
    eye = link.link_check(time, rx, sent, lanedeck.UI, t_start=eye_start)
    if bits.inverted or eye.inverted:
        log(f"pair: lane {lane}'s far end is inverted against the bits sent")
    return bits, eye


def handoff_figures(time, signals, setup, lane):
    """Setup and hold of a lane's 16:8 to 8:4 and 8:4 to 4:2 hand-offs, once its tree carries words."""
    prefix = f"lane{lane}_"
    own = {name.removeprefix(prefix): values for name, values in signals.items() if name.startswith(prefix)}
    margins = timing.handoff_margins(time, own, setup.first_wclk_edge + 2 * lanedeck.WORD_PERIOD)
    figures = {}
    for stage, name in (("s16", "handoff84"), ("s8", "handoff42")):
        figures[f"{prefix}{name}_setup_ps"] = margins[stage].setup_ps
        figures[f"{prefix}{name}_hold_ps"] = margins[stage].hold_ps
    return figures


def driver_rc(env, folder, cells, ratio, codes, bias):
    """A lane's driver output R and C a side (ohm, fF), running at its codes, from the .ac at its pads."""
    texts = [patterndeck.impedance_deck(env["header"], cells, ratio, codes, "impedance.txt"),
             patterndeck.impedance_deck(env["header"], cells, ratio, codes, "impedance.txt", bias=bias, klu=False)]
    blockdecks.run(folder, "impedance", texts[0], fallbacks=texts[1:])
    frequency, impedance = patterndeck.read_impedance(folder / "impedance.txt")
    return patterndeck.output_rc(frequency, patterndeck.driver_admittance(frequency, impedance))


def skew_of(time, signals, setup, eyes, eye_start):
    """Far-end skew of lane 1 against lane 0 over whole PRBS7 periods from the eye's start."""
    crossings = [pairlink.crossings(time, signals[f"rx{lane}"], setup.bits(lane), eye_start, lanedeck.UI,
                                    eyes[lane].latency, eyes[lane].eye_phase) for lane in pairdeck.LANES]
    return crossings, pairlink.skew(*crossings)


def crosstalk_of(time, signals, nets, drivers, cscale, eye_start):
    """Each lane's far-end crosstalk from the other's pad through the pad coupling, lane by lane."""
    results = {}
    for victim_pad, aggressor_pad in (nets.coupling.pads, nets.coupling.pads[::-1]):
        (victim, side), (aggressor, aggressor_side) = victim_pad, aggressor_pad
        source = signals[f"{'pn'[aggressor_side]}{aggressor}"]
        results[victim] = pairlink.crosstalk(time, source, nets.coupling.farads * cscale, *drivers[victim], side,
                                             eye_start)
        log(f"pair: lane {victim} from lane {aggressor}'s {'pn'[aggressor_side]} pad: "
            f"{1e3 * results[victim].pad_peak:.3f} mV at the pad, {1e3 * results[victim].far_peak_to_peak:.3f} mV "
            "peak to peak at the far end")
    return results


def calibration_figures(time, signals, setup, step):
    """Lane 1's bits and slice current while lane 0 steps its enables."""
    bits = link.link_check(time, signals["rx1"], setup.bits(1), lanedeck.UI, t_start=step)
    before = pairlink.mean_over(time, signals["lane1_slice"], step - lanedeck.WORD_PERIOD, step)
    # A word's mean takes out the pattern's ripple on the tails, 2.4 % over a ckf period at tt, and
    # keeps a reference's dip, which lasts about three words
    lowest = pairlink.lowest_mean(time, signals["lane1_slice"], step, time[-1], lanedeck.WORD_PERIOD)
    log(f"pair: lane 1 from {1e3 * before:.3f} mA to {1e3 * lowest:.3f} mA while lane 0 steps its enables, "
        f"{bits.errors} errors in {bits.bits_checked} bits")
    return {"calibration_lane1_bit_errors": bits.errors, "calibration_lane1_bits_checked": bits.bits_checked,
            "calibration_lane1_slice_ma": 1e3 * before, "calibration_lane1_slice_lowest_ma": 1e3 * lowest,
            "calibration_lane1_slice_dip_percent": 100 * (before - lowest) / before}


def pair(env, setup, wake):
    folder = env["dir"]
    runs = calibrate(env, setup)

    with Step("bias operating point"):
        nets = pairdeck.pair_nets()
        (folder / "bias.sp").write_text(lanedeck.bias_deck(env["header"], runs[0].netlist))
        values = lanedeck.bias_values(run_ngspice(folder, "bias.sp").read_text(errors="replace"))
        setup.bias_start = pairdeck.bias_start(values, nets)

    # Each victim pad's admittance for the crosstalk, the driver at its lane's codes
    drivers = {}
    with Step("driver impedance"):
        for lane, run in zip(pairdeck.LANES, runs if not wake else ()):
            drivers[lane] = driver_rc(env, run.folder, run.netlist, setup.ratio, setup.codes[lane],
                                      lanedeck.bias_nets(values))
            log(f"pair: lane {lane}'s driver {drivers[lane][0]:.2f} ohm and {drivers[lane][1]:.1f} fF a side")

    with Step("pair netlist"):
        cells = pair_netlist(env, folder)
        (folder / "pair.sp").write_text(pairdeck.deck(setup, env["header"], cells, nets))
        problems = netlist.ip_violations(netlist.read(folder / "pair.sp", ROOT), top=pairdeck.TOP)
        if problems:
            raise SystemExit("pair bench: the deck holds elements the pair may not hold:\n  " + "\n  ".join(problems))

    log("pair: simulating " + str(folder / "pair.sp") + (" with lane 0 waking" if wake else ""))
    with Step("pair deck"):
        run_ngspice(folder, "pair.sp")
    whole_time, whole = pairdeck.read_waveforms(folder / "pair.txt")
    eye_start = setup.first_wclk_edge + EYE_START_WORDS * lanedeck.WORD_PERIOD
    settled = setup.first_wclk_edge + lanedeck.WORD_PERIOD
    figures = {}

    # Every figure but lane 1's bits and eye ends where lane 0 starts stepping
    step = setup.steps[0][0] if setup.steps else None
    time, signals = until(whole_time, whole, step)
    if step is not None:
        figures.update(calibration_figures(whole_time, whole, setup, step))

    if wake:
        bits, eye = lane_figures(time, signals, setup, 1, eye_start)
        figures.update({
            "wake_lane1_bit_errors": bits.errors,
            "wake_lane1_bits_checked": bits.bits_checked,
            "wake_lane1_eye_height_mv": 1e3 * eye.eye_height,
            "wake_lane1_eye_width_ui": eye.eye_width,
            "wake_lane1_ckf_swing_mv": 1e3 * link.swing(time, signals["ckf1"], setup.wake,
                                                        lanedeck.CLOCK_PERIOD),
            "wake_clock_vbcs_dip_mv": 1e3 * pairlink.dip(time, signals["clock_vbcs"], setup.wake, lanedeck.WORD_PERIOD),
            "wake_lane0_vbcs_dip_mv": 1e3 * pairlink.dip(time, signals["lane0_vbcs"], setup.wake, lanedeck.WORD_PERIOD),
        })
        return figures, None

    eyes = []
    for lane in pairdeck.LANES:
        if lane == 1:
            bits, eye = lane_figures(whole_time, whole, setup, lane, eye_start)
        else:
            bits, eye = lane_figures(time, signals, setup, lane, eye_start)
        eyes.append(eye)
        figures.update(handoff_figures(time, signals, setup, lane))
        figures.update({f"lane{lane}_bit_errors": bits.errors, f"lane{lane}_bits_checked": bits.bits_checked,
                        f"lane{lane}_eye_height_mv": 1e3 * eye.eye_height, f"lane{lane}_eye_width_ui": eye.eye_width,
                        f"lane{lane}_ckf_swing_mv": 1e3 * link.swing(time, signals[f"ckf{lane}"], settled,
                                                                          lanedeck.CLOCK_PERIOD)})
        plots.eye_png(folder / f"eye_lane{lane}.png", time, signals[f"rx{lane}"], lanedeck.UI, eye,
                      title=f"Pair, lane {lane} far end, ratio {setup.ratio:g}, {env['corner']}, "
                            f"seed {SEEDS[lane]} (schematic)")

    energy = pairlink.energy_per_bit_per_lane(time, signals["i_vdd"] + signals["i_rx"], env["vdd"],
                                              setup.first_wclk_edge + 2 * lanedeck.WORD_PERIOD,
                                              lanes=len(pairdeck.LANES))
    figures["energy_pj_per_bit_per_lane"] = 1e12 * energy

    crosstalk = crosstalk_of(time, signals, nets, drivers, env["cscale"], eye_start)
    figures["crosstalk_mv"] = 1e3 * max(result.far_peak_to_peak for result in crosstalk.values())
    for lane in pairdeck.LANES:
        figures[f"lane{lane}_crosstalk_mv"] = 1e3 * crosstalk[lane].far_peak_to_peak
        figures[f"lane{lane}_pad_crosstalk_mv"] = 1e3 * crosstalk[lane].pad_peak

    # A far end that does not cross zero at a transition leaves the skew unmeasured, so its rows fail
    try:
        crossings, skew = skew_of(time, signals, setup, eyes, eye_start)
    except ValueError as error:
        log(f"pair: no skew, because {error}")
        return figures, None
    figures.update(skew_ps=1e12 * skew, skew_ui=skew / lanedeck.UI)
    terms = {
        "corner": env["corner"], "wirescale": float(os.environ.get("SIGNOFF_WIRESCALE", "1")), "seeds": list(SEEDS),
        "skew_ps": figures["skew_ps"], "skew_ui": figures["skew_ui"], "crosstalk_mv": figures["crosstalk_mv"],
        "lane_crosstalk_mv": [figures[f"lane{lane}_crosstalk_mv"] for lane in pairdeck.LANES],
        "crossings": [int(result.indices.size) for result in crossings],
        "drivers": {f"lane{lane}": {"r_ohm": drivers[lane][0], "c_ff": drivers[lane][1]} for lane in pairdeck.LANES},
        "crosstalk_source": "schematic pad waveform and driver impedance, model channel",
        "skew_source": "schematic far ends",
        "run": str(folder),
    }
    return figures, terms


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["pair"])
    parser.add_argument("--words", type=int, help="shorter run while designing (sign-off uses the default)")
    parser.add_argument("--wake", action="store_true", help="lane 0 leaves idle while lane 1 sends")
    args = parser.parse_args()
    env = environment()
    wake = wake_requested(args.wake)
    words = args.words or int(float(os.environ.get("SIGNOFF_WORDS", WAKE_WORDS if wake else WORDS)))
    if words < LEAST_WORDS:
        raise SystemExit(f"pair bench: {words} words leave less than a PRBS7 period after word {EYE_START_WORDS}")
    setup = pairdeck.PairSetup(words=words)
    if wake:
        setup.wake = setup.first_wclk_edge + WAKE_WORD * lanedeck.WORD_PERIOD
    elif words >= STEPPED_WORDS:
        setup.steps = calibration_steps(setup)
    log(f"pair: ratio {setup.ratio:g}, {setup.words} words, seeds {SEEDS[0]} and {SEEDS[1]}, lane 1's PRBS7 from "
        f"state {setup.states[1]:#04x}")

    figures, terms = pair(env, setup, wake)
    if terms:
        (env["dir"] / "pair.json").write_text(json.dumps(terms, indent=1) + "\n")
    figures["cpu_seconds"] = STEPS["pair deck"]
    figures["cpu_seconds_blocks"] = sum(value for name, value in STEPS.items() if name.startswith("blocks"))
    figures["cpu_seconds_bench"] = blocks.cpu_seconds()
    bit_periods = setup.stop / lanedeck.UI
    log(f"pair: {figures['cpu_seconds']:.1f} CPU s for {bit_periods:.0f} bit periods of both lanes, "
        f"{figures['cpu_seconds'] / bit_periods:.3f} CPU s a bit period")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
