import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^cpu_seconds_bench\s*=\s*(\S+)\s*$", re.MULTILINE)
TESTS = re.compile(r"^tests CPU time: (\S+) s$", re.MULTILINE)


@dataclass(frozen=True)
class Run:
    fault: str            # "" for the sign-off's own runs
    bench: str
    point: str            # corner and conditions, as signoff names the run folder
    cpu: float            # None where the run ended without its CPU line


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: CPU figure {text!r} is not a number") from None
    if not value >= 0:
        raise ValueError(f"{where}: CPU figure {value} is negative or not a number")
    return value


def bench_cpu(log):
    """The last cpu_seconds_bench a bench printed in its command.log, or None if it printed none."""
    found = FIGURE.findall(Path(log).read_text(errors="replace"))
    return _number(found[-1], log) if found else None


def _runs_under(spec, fault):
    return [Run(fault, log.parent.parent.name, log.parent.name, bench_cpu(log))
            for log in sorted(spec.glob("*/*/command.log"))]


def read_runs(folder):
    """Every bench run of a signoff run folder, the faults' reruns included."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} is missing, so {folder} holds no sign-off run")
    runs = _runs_under(spec, "")
    if not runs:
        raise ValueError(f"{spec} holds no bench run")
    faults = folder / "faults"
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        for inner in sorted(fault.rglob("spec")):
            runs += _runs_under(inner, fault.name)
    return runs


def tests_cpu(log):
    found = TESTS.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log} holds no 'tests CPU time' line")
    return _number(found[-1], log)


def table(runs, tests=None):
    """Lines of a table of CPU seconds by bench and run, then the faults' reruns, then the totals."""
    lines = ["| Run | Bench | Conditions | CPU s |", "|---|---|---|---|"]
    missing = 0
    for run in sorted(runs, key=lambda run: (run.fault != "", run.fault, run.bench, run.point)):
        cpu = "not printed" if run.cpu is None else f"{run.cpu:.0f}"
        missing += run.cpu is None
        lines.append(f"| {'fault ' + run.fault if run.fault else 'sign-off'} | {run.bench} | {run.point} | {cpu} |")
    benches = {}
    for run in runs:
        if run.cpu is not None:
            key = ("fault reruns of " if run.fault else "") + run.bench
            benches[key] = benches.get(key, 0.0) + run.cpu
    lines += ["", "| Bench | Runs' CPU s |", "|---|---|"]
    lines += [f"| {name} | {seconds:.0f} |" for name, seconds in sorted(benches.items(), key=lambda item: -item[1])]
    if tests is not None:
        lines.append(f"| tests | {tests:.0f} |")
    total = sum(benches.values()) + (tests or 0.0)
    lines.append(f"| total | {total:.0f} |")
    if missing:
        lines.append(f"\n{missing} runs ended without their CPU line and are left out of the totals.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of every bench run of a signoff run folder")
    parser.add_argument("folder", type=Path, help="build/signoff/lane of a whole run")
    parser.add_argument("--tests", type=Path, help="log of the tests, with their 'tests CPU time' line")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.folder)
        tests = tests_cpu(args.tests) if args.tests else None
    except (OSError, ValueError) as error:
        print(f"cputable: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(runs, tests)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
