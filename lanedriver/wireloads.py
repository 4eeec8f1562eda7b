import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff/lane.limits.toml", ROOT / "signoff/lane.toml")
CORNERS = ("tt", "ss", "ff")
RTL_BENCHES = ("logic.", "flow.")


@dataclass
class Row:
    name: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = CORNERS
    figure: str = ""

    def margin(self, value):
        """Distance to the limit, positive while the row is met; None for a row with no limit."""
        if self.minimum is not None and self.maximum is not None:
            return min(value - self.minimum, self.maximum - value)
        if self.minimum is not None:
            return value - self.minimum
        if self.maximum is not None:
            return self.maximum - value
        return None


def read_rows(paths=CONFIGS):
    rows = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[spec["name"]] = Row(spec["name"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                                     spec.get("stretch", False), tuple(spec.get("corners", CORNERS)),
                                     spec.get("figure", ""))
    return rows


def parse_where(where):
    """Corner and wire scale of a values.csv 'where' field, such as 'ss wirescale=2.0'."""
    match = re.fullmatch(r"(\w+)(?: wirescale=([0-9.]+))?", where.strip())
    if not match:
        raise ValueError(f"cannot read the place {where!r}")
    return match.group(1), float(match.group(2) or 1.0)


def read_values(path):
    """{(row, corner, wirescale): value} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table (columns {reader.fieldnames})")
        for number, record in enumerate(reader, start=2):
            try:
                corner, scale = parse_where(record["where"])
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            values[(record["row"], corner, scale)] = value
            # A project row held at doubled loads stands for its base row there
            if record["row"].endswith("_wire2") and scale == 2.0:
                values.setdefault((record["row"].removesuffix("_wire2"), corner, scale), value)
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def table(values, rows):
    """Lines of the wire-load table: each row and corner at both loads, the move and the margin left."""
    lines = [f"{'row':26} {'corner':6} {'wire x1':>10} {'wire x2':>10} {'move':>9} {'margin x2':>10} unit"]
    missing = []
    names = sorted({name for name, _, _ in values}, key=lambda name: list(rows).index(name) if name in rows else 999)
    for name in names:
        if name.endswith("_wire2"):
            continue
        row = rows.get(name)
        if row is None:
            raise ValueError(f"row {name} is in the values but in no configuration")
        # The logic and its flow carry no transistor wire loads
        if row.figure.startswith(RTL_BENCHES):
            continue
        for corner in row.corners:
            single = values.get((name, corner, 1.0))
            double = values.get((name, corner, 2.0))
            if single is None and double is None:
                continue
            if single is None or double is None:
                missing.append(f"{name} at {corner}")
                continue
            margin = row.margin(double)
            margin_text = "no limit" if margin is None else f"{margin:+.4g}"
            tag = " (stretch)" if row.stretch else ""
            lines.append(f"{name:26} {corner:6} {single:10.4g} {double:10.4g} {double - single:+9.3g} "
                         f"{margin_text:>10} {row.unit}{tag}")
    if missing:
        raise ValueError("no figure at one of the loads for " + ", ".join(missing))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path, help="spec/values.csv of a run swept over wirescale=1,2")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", required=True, help="words naming the run, for the file's head")
    parser.add_argument("--also", type=Path, action="append", default=[],
                        help="values.csv of a further run, for the figures the runs before it lack")
    parser.add_argument("--also-run", action="append", default=[], help="words naming each further run")
    args = parser.parse_args(argv)
    if len(args.also) != len(args.also_run):
        raise ValueError("each --also needs its --also-run")
    values = read_values(args.values)
    filled = []
    for path, run in zip(args.also, args.also_run):
        taken = []
        for key, value in read_values(path).items():
            if key not in values:
                values[key] = value
                taken.append(f"{key[0]} at {key[1]} x{key[2]:g}")
        if taken:
            filled.append(f"from {run}: {', '.join(taken)}")
    lines = table(values, read_rows())
    head = [f"# Generated by `make wire-loads` (lanedriver/wireloads.py) from {args.run}.",
            "# Every row of the specification and the project at wire loads x1 and x2 (schematic; model rows from",
            "# the model on the schematic's parameters). Margin is to the row's limit at x2, positive when met."]
    head += [f"# Taken {text}." for text in filled]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(head + lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError) as error:
        print(f"wire-loads: {error}", file=sys.stderr)
        sys.exit(1)
