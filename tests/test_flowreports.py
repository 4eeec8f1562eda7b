import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lanedriver import flowreports
from lanedriver.flowreports import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def make_work(folder, slow="timing_slow.rpt", fast="timing_fast.rpt", route="route_done.log"):
    logs = folder / "logs" / "asap7" / "lane_ctrl" / "base"
    logs.mkdir(parents=True)
    shutil.copy(CASES / slow, folder / "timing_slow.rpt")
    shutil.copy(CASES / fast, folder / "timing_fast.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / "6_report.log", logs / "6_report.log")
    return folder


def swap_corner(source, target, corner):
    text = source.read_text().splitlines()
    text[0] = f"corner = {corner}"
    target.write_text("\n".join(text) + "\n")


# CORNER REPORTS
def test_corner_known_answer():
    slacks = flowreports.read_corner(CASES / "timing_slow.rpt", "slow")
    assert slacks == {
        "setup_slack_ps": 85.40,
        "hold_slack_ps": 31.25,
        "d_setup_slack_ps": 140.10,
        "d_hold_slack_ps": 95.00,
    }


def test_corner_name_must_match():
    with pytest.raises(ReportError, match="corner"):
        flowreports.read_corner(CASES / "timing_slow.rpt", "fast")


def test_garbled_number_fails():
    with pytest.raises(ReportError, match="not a number"):
        flowreports.read_corner(CASES / "timing_garbled.rpt", "slow")


def test_line_without_value_fails(tmp_path):
    report = tmp_path / "timing.rpt"
    report.write_text((CASES / "timing_slow.rpt").read_text() + "worst slack max 85.40\n")
    with pytest.raises(ReportError, match="cannot parse"):
        flowreports.read_corner(report, "slow")


def test_missing_entry_fails(tmp_path):
    report = tmp_path / "timing.rpt"
    lines = (CASES / "timing_slow.rpt").read_text().splitlines()
    report.write_text("\n".join(line for line in lines if "d_hold" not in line) + "\n")
    with pytest.raises(ReportError, match="no d_hold_slack_ps"):
        flowreports.read_corner(report, "slow")


def test_untimed_port_fails():
    with pytest.raises(ReportError, match="no path"):
        flowreports.read_corner(CASES / "timing_untimed.rpt", "fast")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        flowreports.read_corner(tmp_path / "timing_slow.rpt", "slow")


# ROUTER LOG
def test_route_takes_last_iteration():
    assert flowreports.read_route_violations(CASES / "route_done.log") == 0
    assert flowreports.read_route_violations(CASES / "route_left.log") == 3


def test_route_stopped_by_its_iteration_limit():
    # Router log of the planted fault's flow run, cut to the iteration lines
    assert flowreports.read_route_violations(CASES / "route_end_iteration.log") == 696


def test_unfinished_route_fails():
    with pytest.raises(ReportError, match="did not complete"):
        flowreports.read_route_violations(CASES / "route_unfinished.log")


def test_second_route_left_unfinished_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text((CASES / "route_done.log").read_text() + (CASES / "route_unfinished.log").read_text())
    with pytest.raises(ReportError, match="did not complete"):
        flowreports.read_route_violations(log)


def test_route_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError, match="no violation count"):
        flowreports.read_route_violations(log)


# AREA AND CELLS
def test_cells_known_answer():
    cells = flowreports.read_cells(CASES / "6_report.log")
    assert cells["Total"] == (10835, 1164.71)
    count, area = flowreports.logic_cells(cells)
    assert count == 3584
    assert area == pytest.approx(459.22)


def test_cell_report_missing_fails(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text((CASES / "6_report.log").read_text().replace("Cell type report:", "Cell report:"))
    with pytest.raises(ReportError, match="no cell type report"):
        flowreports.read_cells(log)


def test_garbled_cell_row_fails(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text((CASES / "6_report.log").read_text().replace("418      18.74", "4l8      18.74"))
    with pytest.raises(ReportError, match="cell row"):
        flowreports.read_cells(log)


def test_cell_rows_must_add_up(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text((CASES / "6_report.log").read_text().replace("473     179.30", "237     179.30"))
    with pytest.raises(ReportError, match="add up"):
        flowreports.read_cells(log)


# PRINTED FIGURES
def test_figures_known_answer(tmp_path):
    figures = flowreports.figures(make_work(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(0.08540)
    assert figures["hold_slack_ns"] == pytest.approx(0.01250)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.08540)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.26275)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.03125)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.01250)
    assert figures["d_setup_slack_ns"] == pytest.approx(0.14010)
    assert figures["d_hold_slack_ns"] == pytest.approx(0.02240)
    assert figures["route_violations"] == 0
    assert figures["logic_area_um2"] == pytest.approx(459.22)
    assert figures["logic_cells"] == 3584


def test_figures_worst_in_both_orders(tmp_path):
    # Slow and fast reports swapped: each worst must follow its corner.
    swap_corner(CASES / "timing_fast.rpt", tmp_path / "slow.rpt", "slow")
    swap_corner(CASES / "timing_slow.rpt", tmp_path / "fast.rpt", "fast")
    work = tmp_path / "work"
    make_work(work, slow=tmp_path / "slow.rpt", fast=tmp_path / "fast.rpt")
    figures = flowreports.figures(work)
    assert figures["setup_slack_ns"] == pytest.approx(0.08540)
    assert figures["hold_slack_ns"] == pytest.approx(0.01250)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.08540)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.01250)
    assert figures["d_setup_slack_ns"] == pytest.approx(0.14010)
    assert figures["d_hold_slack_ns"] == pytest.approx(0.02240)


def test_negative_slack_kept_with_sign(tmp_path):
    fast = tmp_path / "fast.rpt"
    fast.write_text((CASES / "timing_fast.rpt").read_text().replace("hold_slack_ps = 12.50", "hold_slack_ps = -7.30"))
    figures = flowreports.figures(make_work(tmp_path / "work", fast=fast))
    assert figures["hold_slack_ns"] == pytest.approx(-0.00730)


def test_figures_fail_without_route_log(tmp_path):
    work = make_work(tmp_path)
    (work / "logs" / "asap7" / "lane_ctrl" / "base" / "5_2_route.log").unlink()
    with pytest.raises(ReportError, match="missing"):
        flowreports.figures(work)


# BENCH
BENCH = Path(__file__).parent.parent / "benches" / "flow.py"


def run_bench(tmp_path, *args, **environment):
    settings = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    settings.update(environment)
    return subprocess.run([sys.executable, str(BENCH), *args], env=settings, capture_output=True, text=True, timeout=60)


def test_bench_fails_when_the_flow_fails(tmp_path):
    empty = tmp_path / "no_flow"
    empty.mkdir()
    result = run_bench(tmp_path, "--out", str(tmp_path / "run"), FLOW_HOME=str(empty))
    assert result.returncode == 1
    assert "flow/run.sh exited with 1" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_without_a_folder(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 1
    assert "no run folder" in result.stderr


# LAYOUT PICTURE
def test_layout_png_of_a_small_gds(tmp_path):
    import klayout.db as db
    from lanedriver import layoutplot

    layout = db.Layout()
    top = layout.create_cell("lane_ctrl")
    top.shapes(layout.layer(20, 0)).insert(db.Box(0, 0, 10000, 500))
    gds = tmp_path / "block.gds"
    layout.write(str(gds))
    layoutplot.main([str(gds), str(tmp_path / "layout.png")])
    assert (tmp_path / "layout.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_layout_png_without_gds_fails(tmp_path):
    from lanedriver import layoutplot

    with pytest.raises(SystemExit, match="missing"):
        layoutplot.main([str(tmp_path / "6_final.gds"), str(tmp_path / "layout.png")])
