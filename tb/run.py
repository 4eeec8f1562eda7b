import argparse
import json
import logging
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

from model import params  # noqa: E402

TOP = "lane_bench_top"
LOGIC_FOLDER = ROOT / "build" / "logic"
CASES = ROOT / "tests" / "cases" / "logic"
OUTPUT_BITS = 87            # every output bit of lane_ctrl


class SimulationError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr)


# SIMULATION

def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(f.name == "lane_ctrl.sv" for f in files):
        raise SimulationError("rtl/lane_ctrl.sv is missing")
    return files + [ROOT / "tb" / f"{TOP}.sv"]


def build(folder):
    runner = get_runner("icarus")
    runner.log.setLevel(logging.WARNING)
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"Icarus could not build {TOP} ({error}); see {folder / 'build.log'}") from None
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


def simulate(runner, folder, module, name, environment, testcase=None):
    """One Icarus run of a cocotb test module. Returns the outcomes and the records the tests wrote."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    records_path = run_folder / "records.json"
    xml_path = run_folder / "results.xml"
    for stale in (records_path, xml_path):
        stale.unlink(missing_ok=True)
    environment = {"LANE_RESULTS": str(records_path), "COCOTB_LOG_LEVEL": "WARNING", **environment}
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=run_folder,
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


def logic(arguments):
    from tb import cases

    folder = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else LOGIC_FOLDER
    runner = build(folder)
    environment = {"LANE_CASES": str(CASES)}
    chosen = arguments.case or cases.CASE_NAMES + ["reset"]
    unknown_names = [name for name in chosen if name not in cases.CASE_NAMES + ["reset"]]
    if unknown_names:
        raise SimulationError(f"no case named {', '.join(unknown_names)}")
    selected = [name for name in chosen if name in cases.CASE_NAMES]
    outcomes, records = {}, []
    if selected:
        outcomes, records = simulate(runner, folder, "tb.cases", "cases", environment, ",".join(selected))
    missing = [name for name in selected if name not in outcomes]

    unknown = 0
    for level in (1, 0) if "reset" in chosen else ():
        reset_outcomes, reset_records = simulate(runner, folder, "tb.reset", f"reset_wclk_{level}",
                                                 {**environment, "WCLK_STOPPED_LEVEL": str(level)})
        name = f"reset_wclk_stopped_{'high' if level else 'low'}"
        outcomes[name] = all(reset_outcomes.values()) and len(reset_records) == 1
        records += reset_records
        if reset_records:
            unknown += reset_records[0]["unknown_outputs"]
        else:
            # a reset test that did not report counts every output bit as unknown
            unknown += OUTPUT_BITS
            missing.append(name)

    for name in missing:
        outcomes[name] = False
    cal_fail = sum(1 for r in records if r.get("cal_fail_reported") and outcomes.get(r["case"]))
    failures = sum(1 for passed in outcomes.values() if not passed)

    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    print(f"cal_fail_reported = {cal_fail}")
    print(f"reset_unknown_outputs = {unknown}", flush=True)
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
    command = commands.add_parser("modes", help="idle exit and rate change on one parameter file")
    command.add_argument("--out", required=True)
    command.add_argument("params")
    command = commands.add_parser("logic", help="every logic case and the reset test")
    command.add_argument("--case", action="append", help="run this case only (repeatable; 'reset' for the reset test)")
    arguments = parser.parse_args(argv)

    try:
        {"calibrate": calibrate, "modes": modes, "logic": logic}[arguments.command](arguments)
    except (SimulationError, ValueError) as error:
        log(f"tb.run {arguments.command}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
