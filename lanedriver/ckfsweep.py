import argparse
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lanedriver import measure, pairclock, timing

ROOT = Path(__file__).resolve().parent.parent
NGRUN = ROOT / "benches" / "ngrun"
DECK = ROOT / "benches" / "ckf_swing.sp"
DATA_FILE = "ckf_swing_data.sp"

# As in the deck
SWINGS_MV = tuple(range(300, 149, -10))
CKF_PERIOD = 80e-12
UI = CKF_PERIOD / 2
CKF_FIRST_RISE = 207.5e-12
CK42_DELAY = 17e-12
STOP = 4.4e-9
LINES = ["s8_0", "s8_1", "s8_2", "s8_3"]  # in the order their bits leave the final stage
COLUMNS = ["main", "post", "ckfp", "ckfn", "ck42", *LINES]

DATA_START = 534.5e-12  # midway between falling ck42 crossings, less half the source's 20 ps edge
BITS_PER_LINE = 24

CASES = [
    ("ss", "ss", ()),
    ("ss_rc_low", "ss", ("rscale=0.85", "cscale=0.85")),
]


def sent_bits():
    return measure.prbs7(4 * BITS_PER_LINE, state=0x5A)


def waveform_name(swing_mv):
    return f"swing{swing_mv}"


def data_sources():
    """The deck's 8:4 outputs, each line a slice of the sent PRBS7 at 6.25 Gb/s."""
    sent = sent_bits()
    lines = []
    for index, name in enumerate(LINES):
        lines += timing._data_source(name, sent[index::4], timing.SPEEDS["full"], DATA_START)
    return "\n".join(lines) + "\n"


# BIT ERRORS

LATENCY_UI = 8  # serial bit n leaves main in the UI that starts n + 8 UI after the first ckf rise
FIRST_CHECKED = 4  # bit 0 of each line is the level held before the data starts
CHECKED = 90
PHASES_PER_UI = 20
SWING_TOLERANCE_MV = 3.0
LANE_CKF_MV = {"ss": 278.0, "ss_rc_low": 266.0}  # the lane's final-stage clock, a side


@dataclass(frozen=True)
class Errors:
    count: int  # sampled at mid-UI
    open_ps: float  # error-free span of sampling phases around mid-UI


@dataclass(frozen=True)
class SwingPass:
    swing_mv: int
    ckf_mv: float  # measured, smaller side
    main: Errors
    post: Errors
    bits: int

    @property
    def clean(self):
        return self.main.count == 0 and self.post.count == 0


def bit_errors(time, values, bits, first_start, ui=UI, phases=PHASES_PER_UI):
    """Errors of a differential waveform against bits, where bits[k]'s UI starts at first_start + k*ui.

    Errors are counted at mid-UI. A best phase over the whole UI would also pass an output a bit
    early or late whose edge sits near the UI start, so the other phases only give the eye's span.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if phases < 4 or phases % 2:
        raise ValueError(f"phases must be even and at least 4, got {phases}")
    counts = []
    for phase in range(phases):
        samples = measure.sample(time, values, first_start + phase * ui / phases, ui, bits.size)
        counts.append(int(np.count_nonzero((samples > 0) != (bits == 1))))

    # Error-free run of phases around mid-UI
    middle = phases // 2
    if counts[middle]:
        return Errors(count=counts[middle], open_ps=0.0)
    low = high = middle
    while low > 0 and counts[low - 1] == 0:
        low -= 1
    while high < phases - 1 and counts[high + 1] == 0:
        high += 1
    return Errors(count=0, open_ps=(high - low + 1) * ui / phases * 1e12)


def read_pass(path, swing_mv, sent=None):
    """Bit errors of main and post in one pass of the sweep, after checking its clocks and inputs."""
    sent = sent_bits() if sent is None else np.asarray(sent)
    time, values = measure.read_wrdata(path, len(COLUMNS) + 1, single_scale=True)
    wave = dict(zip(COLUMNS, values.T))

    # Clock and stimulus
    ckf_mv = 1e3 * pairclock.side_swing(time, wave["ckfp"], wave["ckfn"], 1e-9, CKF_PERIOD)
    if abs(ckf_mv - swing_mv) > SWING_TOLERANCE_MV:
        raise ValueError(f"ckf swings {ckf_mv:.1f} mV a side, not the {swing_mv} mV of the pass")
    feed = timing.final_stage_margins(time, {name: wave[name] for name in LINES}, -wave["ck42"],
                                      DATA_START - 0.1e-9)
    least = min(feed.setup_ps, feed.hold_ps)
    if least < timing.FEED_LIMIT * CKF_PERIOD * 1e12:
        raise ValueError(f"4:2 inputs change {least:.1f} ps from a falling ck42 crossing")

    # Main, then post one bit late
    checked = sent[FIRST_CHECKED:FIRST_CHECKED + CHECKED]
    if checked.size != CHECKED:
        raise ValueError(f"{sent.size} bits sent, {FIRST_CHECKED + CHECKED} needed")
    start = CKF_FIRST_RISE + (FIRST_CHECKED + LATENCY_UI) * UI
    return SwingPass(swing_mv=swing_mv, ckf_mv=ckf_mv, main=bit_errors(time, wave["main"], checked, start),
                     post=bit_errors(time, wave["post"], checked, start + UI), bits=CHECKED)


def bracket(passes):
    """Lowest error-free swing and highest swing with errors, None where there is none."""
    clean = [item.swing_mv for item in passes if item.clean]
    failing = [item.swing_mv for item in passes if not item.clean]
    return (min(clean) if clean else None), (max(failing) if failing else None)


# RUNS

def run_case(corner, overrides, folder):
    """One ngspice run of the whole sweep; swing to SwingPass, or to the reason it has none."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for swing in SWINGS_MV:
        (folder / waveform_name(swing)).unlink(missing_ok=True)
    (folder / DATA_FILE).write_text(data_sources())
    done = subprocess.run([str(NGRUN), corner, str(DECK), str(folder), *overrides], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode:
        reason = f"ngspice failed: {(done.stderr.strip() or 'no message')[-200:]}"
        return {swing: reason for swing in SWINGS_MV}
    outcome = {}
    for swing in SWINGS_MV:
        try:
            outcome[swing] = read_pass(folder / waveform_name(swing), swing)
        except ValueError as error:
            outcome[swing] = str(error).splitlines()[0]
    return outcome


def run_all(folder, jobs=2):
    """Both cases side by side; (results, CPU seconds of every ngspice run)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(case, corner, overrides, pool.submit(run_case, corner, overrides, Path(folder) / case))
                   for case, corner, overrides in CASES]
        results = [(case, corner, overrides, future.result()) for case, corner, overrides, future in futures]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return results, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# RECORD

def report(results, cpu_seconds, command):
    lines = [f"Generated by `{command}` (lanedriver/ckfsweep.py), run on {timing.revision()}.", "",
             "The two 4:2 cells, the final stage and its pre-drivers with the replica bias, schematic with "
             "estimated wire loads.",
             "ckf is an ideal sine from vdd down to vdd less the swing a side, ck42 an ideal pulse "
             f"{CK42_DELAY * 1e12:.0f} ps behind it, and the 8:4 outputs carry PRBS7 at 25 Gb/s.",
             f"Each pass checks {CHECKED} bits of main and of post (one bit late) at mid-UI, the UI starting "
             f"at a ckf crossing.",
             f"The open column is the span of sampling phases around mid-UI and within the UI with no error, "
             f"on a grid of {UI / PHASES_PER_UI * 1e12:.0f} ps.",
             "Errors at low swings are the finding of the sweep. The record fails when a pass cannot be read "
             "or a swing at or above the lane's ckf has an error.", ""]
    failures = 0
    for case, corner, overrides, outcome in results:
        lane = LANE_CKF_MV[case]
        setting = f"the {corner} corner with {' '.join(overrides)}" if overrides else f"the {corner} corner"
        lines += [f"{case}: {setting}, against the lane's ckf of {lane:.0f} mV a side",
                  f"{'swing mV':>8} {'ckf mV':>7} {'main err':>8} {'post err':>8} {'main open ps':>12} "
                  f"{'post open ps':>12}  result"]
        passes = []
        for swing, result in outcome.items():
            if isinstance(result, str):
                failures += 1
                lines.append(f"{swing:8d} {'':>7} {'':>8} {'':>8} {'':>12} {'':>12}  FAIL ({result[:90]})")
                continue
            passes.append(result)
            lines.append(f"{swing:8d} {result.ckf_mv:7.1f} {result.main.count:8d} {result.post.count:8d} "
                         f"{result.main.open_ps:12.0f} {result.post.open_ps:12.0f}  "
                         f"{'clean' if result.clean else 'errors'}")
        lowest, highest = bracket(passes)
        if lowest is None:
            lines.append("No swing is free of errors.")
        else:
            lines.append(f"Lowest swing with no error {lowest} mV, {lane - lowest:.0f} mV under the lane's ckf.")
        if highest is None:
            lines.append(f"No swing down to {min(outcome)} mV has an error.")
        else:
            lines.append(f"Highest swing with an error {highest} mV, {lane - highest:.0f} mV under the lane's ckf.")
            if highest >= lane:
                failures += 1
        lines.append("")
    lines.append(f"CPU time of the ngspice runs: {cpu_seconds:.0f} s.")
    if failures:
        lines.append(f"Summary: FAIL, {failures} passes unread or lane swings with errors.")
    else:
        lines.append("Summary: PASS, every pass read and no error at or above the lane's ckf swing.")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Final-stage bit errors against the ckf swing at ss")
    parser.add_argument("--folder", default="build/ckf-swing")
    parser.add_argument("--out", default="doc/results/ckf_swing_sweep.txt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--command", default="make ckf-swing")
    args = parser.parse_args(argv)

    results, cpu_seconds = run_all(args.folder, args.jobs)
    text, failures = report(results, cpu_seconds, args.command)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
