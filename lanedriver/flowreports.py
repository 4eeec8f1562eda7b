import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CORNER_KEYS = ("setup_slack_ps", "hold_slack_ps", "d_setup_slack_ps", "d_hold_slack_ps")

# OpenSTA prints 1e30 ps for a check with no path, which must never read as a large slack.
UNTIMED_PS = 1.0e6

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.")
CELL_ROW = re.compile(r"^\s{2}(\S.*?)\s{2,}(\d+)\s+([0-9.]+)\s*$")
PHYSICAL_ONLY = ("Fill cell", "Tap cell")


class ReportError(Exception):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def read_corner(path, corner):
    """Worst slacks in ps from one corner's report of the form `name = value`."""
    values = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ReportError(f"{path}:{number}: cannot parse {line.strip()!r}")
        name, value = match.groups()
        if name in values:
            raise ReportError(f"{path}:{number}: {name} given twice")
        values[name] = value

    if values.get("corner") != corner:
        raise ReportError(f"{path}: corner is {values.get('corner')!r}, expected {corner!r}")

    slacks = {}
    for key in CORNER_KEYS:
        if key not in values:
            raise ReportError(f"{path}: no {key}")
        try:
            slack = float(values[key])
        except ValueError:
            raise ReportError(f"{path}: {key} = {values[key]!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_PS:
            raise ReportError(f"{path}: {key} = {values[key]} means no path was timed")
        slacks[key] = slack

    extra = set(values) - set(CORNER_KEYS) - {"corner"}
    if extra:
        raise ReportError(f"{path}: unknown entries {', '.join(sorted(extra))}")
    return slacks


def read_route_violations(path):
    """Violation count of the last detailed-route iteration, from the router's log."""
    count = None
    done = False
    for line in _text(path).splitlines():
        match = VIOLATIONS.match(line)
        if match:
            count = int(match.group(1))
            done = False
        elif ROUTE_DONE.match(line):
            done = True
    if count is None:
        raise ReportError(f"{path}: no violation count from the detailed router")
    if not done:
        raise ReportError(f"{path}: detailed routing did not complete")
    return count


def read_cells(path):
    """Count and area (um^2) of each kind of cell in the final report_cell_usage table."""
    lines = _text(path).splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise ReportError(f"{path}: no cell type report") from None

    cells = {}
    for line in lines[start + 1:]:
        if not line.startswith("  ") or not line.strip():
            break
        match = CELL_ROW.match(line)
        if not match:
            raise ReportError(f"{path}: cannot parse cell row {line.strip()!r}")
        cells[match.group(1).strip()] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in cells:
        raise ReportError(f"{path}: cell type report has no total")
    if sum(count for name, (count, _) in cells.items() if name != "Total") != cells["Total"][0]:
        raise ReportError(f"{path}: cell type rows do not add up to the total")
    return cells


def logic_cells(cells):
    """Count and area of every cell but the physical-only ones (fill and taps)."""
    count, area = cells["Total"]
    for name in PHYSICAL_ONLY:
        if name in cells:
            count -= cells[name][0]
            area -= cells[name][1]
    return count, area


def figures(work):
    """Printed figures of one flow run in its work folder, slacks in ns."""
    work = Path(work)
    corners = {corner: read_corner(work / f"timing_{corner}.rpt", corner) for corner in CORNERS}
    logs = work / "logs" / "asap7" / "lane_ctrl" / "base"

    result = {}
    result["setup_slack_ns"] = min(c["setup_slack_ps"] for c in corners.values()) / 1000
    result["hold_slack_ns"] = min(c["hold_slack_ps"] for c in corners.values()) / 1000
    result["route_violations"] = read_route_violations(logs / "5_2_route.log")
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ps"] / 1000
    for corner in CORNERS:
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ps"] / 1000
    result["d_setup_slack_ns"] = min(c["d_setup_slack_ps"] for c in corners.values()) / 1000
    result["d_hold_slack_ns"] = min(c["d_hold_slack_ps"] for c in corners.values()) / 1000
    count, area = logic_cells(read_cells(logs / "6_report.log"))
    result["logic_area_um2"] = area
    result["logic_cells"] = count
    return result
