import importlib.util
import shutil
from pathlib import Path

import pytest

from lanedriver.flowreports import ReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "flow"


def load():
    spec = importlib.util.spec_from_file_location("pair_results", ROOT / "flow" / "pair_results.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def make_work(folder, slow="timing_slow.rpt", fast="timing_fast.rpt", route="route_done.log"):
    logs = folder / "logs" / "asap7" / "pair_ctrl" / "base"
    logs.mkdir(parents=True)
    shutil.copy(CASES / slow, folder / "timing_slow.rpt")
    shutil.copy(CASES / fast, folder / "timing_fast.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / "6_report.log", logs / "6_report.log")
    return folder


def test_report_takes_the_worst_corner_either_way(tmp_path):
    module = load()
    values = module.figures(make_work(tmp_path / "a"))
    text = module.report(values, "test run")
    # setup is worst at slow (85.40 ps), hold at fast (12.50 ps)
    assert "setup_slack_ns = 0.0854" in text and "hold_slack_ns = 0.0125" in text
    assert "| Worst hold slack | 0.0312 | 0.0125 |" in text
    assert "Run: test run" in text and "route_violations = 0" in text

    corners = values["corners"]
    swapped = dict(values, corners={"slow": corners["fast"], "fast": corners["slow"]})
    text = module.report(swapped, "test run")
    assert "setup_slack_ns = 0.0854" in text and "hold_slack_ns = 0.0125" in text


def test_missing_or_lane_reports_fail(tmp_path):
    module = load()
    work = make_work(tmp_path / "a")
    (work / "timing_fast.rpt").unlink()
    with pytest.raises(ReportError, match="missing"):
        module.figures(work)
    # a lane_ctrl run folder is not a pair run
    lane = tmp_path / "b"
    make_work(lane)
    shutil.move(lane / "logs" / "asap7" / "pair_ctrl", lane / "logs" / "asap7" / "lane_ctrl")
    with pytest.raises(ReportError, match="missing"):
        module.figures(lane)


def test_garbled_timing_fails(tmp_path):
    module = load()
    with pytest.raises(ReportError, match="not a number"):
        module.figures(make_work(tmp_path / "a", slow="timing_garbled.rpt"))
