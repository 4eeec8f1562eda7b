import argparse
import json
import logging
import os
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

from model import params  # noqa: E402

TOP = "lane_bench_top"
PAIR_TOP = "pair_bench_top"
LOGIC_FOLDER = ROOT / "build" / "logic"
CASES = ROOT / "tests" / "cases" / "logic"
BUILDS = {TOP: "sim_build", PAIR_TOP: "pair_build"}
CODE_ENTRY = ("params", "seed", "state", "fail_code", "fail_ratio", "offset", "tap", "cmptrim", "decisions")
CONTROLLERS = {TOP: "lane_ctrl", PAIR_TOP: "pair_ctrl"}


class SimulationError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr)


def cpu_seconds():
    """CPU time of this process and of every Icarus run it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# SIMULATION

def sources(top=TOP):
    files = sorted((ROOT / "rtl").glob("*.sv"))
    controller = f"{CONTROLLERS[top]}.sv"
    if not any(f.name == controller for f in files):
        raise SimulationError(f"rtl/{controller} is missing")
    return files + [ROOT / "tb" / f"{top}.sv"]


def build(folder, top=TOP):
    runner = get_runner("icarus")
    runner.log.setLevel(logging.WARNING)
    log_file = folder / f"{BUILDS[top]}.log"
    try:
        runner.build(sources=sources(top), hdl_toplevel=top, build_dir=folder / BUILDS[top],
                     timescale=("1ps", "1ps"), always=True, log_file=log_file)
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"Icarus could not build {top} ({error}); see {log_file}") from None
    return runner


def test_outcomes(xml_path):
    """Test name -> passed, from the simulator's xUnit results."""
    if not xml_path.is_file():
        raise SimulationError(f"{xml_path}: no results, the simulation did not finish")
    try:
        root = ElementTree.parse(xml_path).getroot()
    except ElementTree.ParseError as error:
        raise SimulationError(f"{xml_path}: unreadable results ({error})") from None
    outcomes = {}
    for case in root.iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        outcomes[case.get("name")] = not failed
    return outcomes


def simulate(runner, folder, module, name, environment, testcase=None, top=TOP):
    """One Icarus run of a cocotb test module. Returns the outcomes and the records the tests wrote."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    records_path = run_folder / "records.json"
    xml_path = run_folder / "results.xml"
    for stale in (records_path, xml_path):
        stale.unlink(missing_ok=True)
    environment = {"LANE_RESULTS": str(records_path), "COCOTB_LOG_LEVEL": "WARNING", **environment}
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=folder / BUILDS[top], test_dir=run_folder,
                    extra_env=environment, testcase=testcase, results_xml=str(xml_path),
                    log_file=run_folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"Icarus run {name} failed ({error}); see {run_folder / 'sim.log'}") from None
    outcomes = test_outcomes(xml_path)
    records = json.loads(records_path.read_text()) if records_path.exists() else []
    return outcomes, records


def work_folder(out, command):
    """Simulation folder beside the output file, or under build/ when the output is in the source tree."""
    out = Path(out).resolve()
    inside_source = ROOT in out.parents and (ROOT / "build") not in out.parents
    return LOGIC_FOLDER / command if inside_source else out.parent / (out.stem + ".logic")


def check_parameter_files(paths):
    for path in paths:
        params.load(path)
    return [str(Path(p).resolve()) for p in paths]


# COMMANDS

def calibrate(arguments):
    files = check_parameter_files(arguments.params)
    out = Path(arguments.out).resolve()
    folder = work_folder(out, "calibrate")
    environment = {"LANE_PARAMS": os.pathsep.join(files)}
    if arguments.trace:
        environment["LANE_TRACE"] = "1"
    started = time.monotonic()
    outcomes, records = simulate(build(folder), folder, "tb.commands", "calibrate", environment, "calibrate")

    trace = records[0].pop("trace", None) if records else None
    out.write_text(json.dumps(records, indent=1) + "\n")
    if arguments.trace:
        Path(arguments.trace).write_text(json.dumps({"params": files[0], "steps": trace or []}, indent=1) + "\n")
    log(f"calibrate: {len(records)} of {len(files)} parameter files in {time.monotonic() - started:.1f} s ({folder})")
    if not outcomes.get("calibrate") or len(records) != len(files):
        raise SimulationError(f"calibration did not finish every parameter file; see {folder / 'calibrate'}")


def pair_codes(records, files):
    """The two lane entries of a pair calibration, lane 0 first, each with its own parameter file."""
    if not isinstance(records, list) or len(records) != len(files):
        found = len(records) if isinstance(records, list) else "none"
        raise SimulationError(f"expected {len(files)} lane entries, found {found}")
    entries = sorted(records, key=lambda record: record.get("lane", -1))
    for lane, (entry, path) in enumerate(zip(entries, files)):
        if entry.get("lane") != lane or entry.get("params") != path:
            raise SimulationError(f"no entry for lane {lane} on {path}")
        if entry.get("state") not in ("RUN", "FAIL") or not all(key in entry for key in CODE_ENTRY):
            raise SimulationError(f"lane {lane}: incomplete entry {sorted(entry)}")
    return entries


def calibrate_pair(arguments):
    files = check_parameter_files(arguments.params)
    out = Path(arguments.out).resolve()
    folder = work_folder(out, "calibrate_pair")
    environment = {"LANE_PARAMS": os.pathsep.join(files)}
    if arguments.trace:
        environment["LANE_TRACE"] = "1"
    started = time.monotonic()
    outcomes, records = simulate(build(folder, PAIR_TOP), folder, "tb.commands", "calibrate_pair", environment,
                                 "calibrate_pair", PAIR_TOP)
    if not outcomes.get("calibrate_pair"):
        raise SimulationError(f"the pair calibration did not finish; see {folder / 'calibrate_pair'}")
    entries = pair_codes(records, files)

    traces = [entry.pop("trace", None) for entry in entries]
    out.write_text(json.dumps(entries, indent=1) + "\n")
    if arguments.trace:
        lanes = [{"lane": n, "params": path, "steps": trace or []}
                 for n, (path, trace) in enumerate(zip(files, traces))]
        Path(arguments.trace).write_text(json.dumps({"lanes": lanes}, indent=1) + "\n")
    states = ", ".join(f"lane {entry['lane']} {entry['state']}" for entry in entries)
    log(f"calibrate-pair: {states} in {time.monotonic() - started:.1f} s ({folder})")


def mode_record(records, test_passed):
    """The mode record with its pass flag, which holds only if the test and every mode case passed."""
    if len(records) != 1 or not isinstance(records[0].get("cases"), list) or not records[0]["cases"]:
        raise SimulationError("the mode cases did not run to the end")
    record = dict(records[0])
    failed = [case.get("case", "unnamed") for case in record["cases"] if case.get("passed") is not True]
    record["failed_cases"] = failed
    record["passed"] = bool(test_passed) and not failed
    return record


def modes(arguments):
    files = check_parameter_files([arguments.params])
    out = Path(arguments.out).resolve()
    folder = work_folder(out, "modes")
    outcomes, records = simulate(build(folder), folder, "tb.commands", "modes", {"LANE_PARAMS": files[0]}, "modes")
    try:
        record = mode_record(records, outcomes.get("modes"))
    except SimulationError as error:
        raise SimulationError(f"{error}; see {folder / 'modes'}") from None
    out.write_text(json.dumps(record, indent=1) + "\n")
    if not record["passed"]:
        failed = ", ".join(record["failed_cases"]) or "the modes test"
        raise SimulationError(f"mode cases failed ({failed}); see {out} and {folder / 'modes'}")


@dataclass
class LogicBench:
    """One controller's cases and reset test in the logic bench."""
    top: str
    cases_module: str
    names: list
    reset: str                # name that selects the reset test
    reset_module: str
    reset_test: str
    reset_prefix: str
    output_bits: int          # every output bit of the controller


def logic_benches():
    from tb import cases, pair_cases

    return [LogicBench(TOP, "tb.cases", cases.CASE_NAMES, "reset", "tb.reset", "reset_with_word_clock_stopped",
                       "reset_wclk", 87),
            LogicBench(PAIR_TOP, "tb.pair_cases", pair_cases.PAIR_CASE_NAMES, "pair_reset", "tb.pair_cases",
                       "pair_reset_with_word_clock_stopped", "pair_reset_wclk", 141)]


@dataclass
class LogicResult:
    outcomes: dict
    records: list
    missing: list
    unknown: int              # output bits X or Z after reset


def run_logic_bench(bench, chosen, folder, environment):
    """The chosen cases and reset tests of one controller."""
    result = LogicResult({}, [], [], 0)
    selected = [name for name in chosen if name in bench.names]
    runner = build(folder, bench.top)
    if selected:
        outcomes, records = simulate(runner, folder, bench.cases_module, bench.cases_module.split(".")[-1],
                                     environment, ",".join(selected), bench.top)
        result.outcomes.update({name: outcomes[name] for name in selected if name in outcomes})
        result.records += records
        result.missing += [name for name in selected if name not in outcomes]

    for level in (1, 0) if bench.reset in chosen else ():
        outcomes, records = simulate(runner, folder, bench.reset_module, f"{bench.reset_prefix}_{level}",
                                     {**environment, "WCLK_STOPPED_LEVEL": str(level)}, bench.reset_test, bench.top)
        name = f"{bench.reset_prefix}_stopped_{'high' if level else 'low'}"
        result.outcomes[name] = bool(outcomes) and all(outcomes.values()) and len(records) == 1
        result.records += records
        if records:
            result.unknown += records[0]["unknown_outputs"]
        else:
            # a reset test that did not report counts every output bit as unknown
            result.unknown += bench.output_bits
            result.missing.append(name)
    return result


def logic(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else LOGIC_FOLDER
    environment = {"LANE_CASES": str(CASES)}
    benches = logic_benches()
    names = [name for bench in benches for name in bench.names + [bench.reset]]
    chosen = arguments.case or names
    unknown_names = [name for name in chosen if name not in names]
    if unknown_names:
        raise SimulationError(f"no case named {', '.join(unknown_names)}")

    # The two controllers' simulations share nothing, so they run side by side.
    active = [bench for bench in benches if set(chosen) & set(bench.names + [bench.reset])]
    with ThreadPoolExecutor(max_workers=len(active)) as pool:
        results = list(pool.map(lambda bench: run_logic_bench(bench, chosen, folder, environment), active))

    outcomes, records, unknown = {}, [], 0
    for result in results:
        outcomes.update(result.outcomes)
        outcomes.update({name: False for name in result.missing})
        records += result.records
        unknown += result.unknown
    cal_fail = sum(1 for r in records if r.get("cal_fail_reported") and outcomes.get(r["case"]))
    failures = sum(1 for passed in outcomes.values() if not passed)

    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    print(f"cal_fail_reported = {cal_fail}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_seconds_bench = {cpu_seconds():.1f}", flush=True)
    for name, passed in outcomes.items():
        note = next((r.get("note", "") for r in records if r.get("case") == name), "")
        log(f"{'pass' if passed else 'FAIL'}  {name}{'  ' + note if note else ''}")
    log(f"logs in {folder}")


def main(argv=None):
    logging.basicConfig(level=logging.WARNING, stream=sys.stderr)
    parser = argparse.ArgumentParser(prog="python -m tb.run")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("calibrate", help="calibrate the model of each parameter file")
    command.add_argument("--out", required=True)
    command.add_argument("--trace")
    command.add_argument("params", nargs="+")
    command = commands.add_parser("calibrate-pair", help="calibrate both lanes of pair_ctrl at once, "
                                  "lane 0 on the first parameter file and lane 1 on the second")
    command.add_argument("--out", required=True)
    command.add_argument("--trace")
    command.add_argument("params", nargs=2, metavar=("LANE0", "LANE1"))
    command = commands.add_parser("modes", help="idle exit and rate change on one parameter file")
    command.add_argument("--out", required=True)
    command.add_argument("params")
    command = commands.add_parser("logic", help="every logic case and the reset tests of lane_ctrl and pair_ctrl")
    command.add_argument("--case", action="append",
                         help="run this case only (repeatable; 'reset' or 'pair_reset' for a reset test)")
    arguments = parser.parse_args(argv)

    try:
        {"calibrate": calibrate, "calibrate-pair": calibrate_pair, "modes": modes,
         "logic": logic}[arguments.command](arguments)
    except (SimulationError, ValueError) as error:
        log(f"tb.run {arguments.command}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
