import runpy
import sys
from pathlib import Path

import pytest

from lanedriver import dport, flowsdc
from lanedriver.flowsdc import ConstraintError

ROOT = Path(__file__).parent.parent
SDC = ROOT / "flow" / "constraint.sdc"
MAX_LINE = "set_output_delay 80 -max -clock wclk [get_ports {d[*]}]"
MIN_LINE = "set_output_delay -60 -min -clock wclk [get_ports {d[*]}]"


def edited(tmp_path, old, new):
    text = SDC.read_text()
    assert old in text
    path = tmp_path / "constraint.sdc"
    path.write_text(text.replace(old, new))
    return path


# WINDOW
def test_window_from_the_d_port_bench():
    window = flowsdc.required_window()
    assert window.max_ps == pytest.approx(80.0)
    assert window.min_ps == pytest.approx(-60.0)
    assert window.max_ps == pytest.approx((dport.SETUP + flowsdc.PORT_SKEW) * 1e12)
    assert window.min_ps == pytest.approx(-(dport.HOLD + flowsdc.PORT_SKEW) * 1e12)


def test_project_sdc_matches():
    window = flowsdc.check_word_window(SDC)
    assert (window.max_ps, window.min_ps) == pytest.approx((80.0, -60.0))
    delays = flowsdc.read_word_delays(SDC)
    assert set(delays["max"]) == set(flowsdc.WORD_PORTS) == set(delays["min"])


def test_lines_in_either_order(tmp_path):
    path = edited(tmp_path, f"{MAX_LINE}\n{MIN_LINE}", f"{MIN_LINE}\n{MAX_LINE}")
    assert flowsdc.check_word_window(path) == flowsdc.check_word_window(SDC)


# LOOSENED OR WRONG
def test_positive_min_fails(tmp_path):
    path = edited(tmp_path, MIN_LINE, MIN_LINE.replace("-60 -min", "60 -min"))
    with pytest.raises(ConstraintError, match=r"-min output delay on d\[0\] is 60 ps, looser .* needs -60 ps"):
        flowsdc.check_word_window(path)


def test_missing_min_fails(tmp_path):
    path = edited(tmp_path, MIN_LINE, "")
    with pytest.raises(ConstraintError, match=r"no -min output delay on d\[0\]"):
        flowsdc.check_word_window(path)


def test_smaller_max_fails(tmp_path):
    path = edited(tmp_path, MAX_LINE, MAX_LINE.replace("80", "40"))
    with pytest.raises(ConstraintError, match=r"-max output delay on d\[0\] is 40 ps, looser .* needs 80 ps"):
        flowsdc.check_word_window(path)


def test_swapped_signs_fail(tmp_path):
    path = edited(tmp_path, f"{MAX_LINE}\n{MIN_LINE}",
                  f"{MAX_LINE.replace('80', '60')}\n{MIN_LINE.replace('-60', '-80')}")
    with pytest.raises(ConstraintError, match="-max output delay .* is 60 ps"):
        flowsdc.check_word_window(path)


def test_tighter_max_fails(tmp_path):
    path = edited(tmp_path, MAX_LINE, MAX_LINE.replace("80", "560"))
    with pytest.raises(ConstraintError, match="is 560 ps, tighter"):
        flowsdc.check_word_window(path)


def test_loosest_bit_named_in_both_orders(tmp_path):
    # One bit loosened beside the bus line, before it and after it
    single = "set_output_delay 30 -max -clock wclk [get_ports {d[7]}]"
    bus = MAX_LINE.replace("{d[*]}", "{d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[8] d[9] d[1?]}")
    tight = "set_output_delay 100 -max -clock wclk [get_ports {d[8]}]"
    for order in ((single, tight), (tight, single)):
        path = edited(tmp_path, MAX_LINE, "\n".join((bus.replace(" d[8]", ""),) + order))
        with pytest.raises(ConstraintError, match=r"on d\[7\] is 30 ps, looser"):
            flowsdc.check_word_window(path)


def test_second_delay_on_d_fails(tmp_path):
    path = edited(tmp_path, "set_load 2", "set_output_delay 0 -clock wclk [all_outputs]\nset_load 2")
    with pytest.raises(ConstraintError, match="second -max output delay on d"):
        flowsdc.read_word_delays(path)


def test_false_path_on_d_fails(tmp_path):
    path = edited(tmp_path, "set_load 2", "set_false_path -to [get_ports d*]\nset_load 2")
    with pytest.raises(ConstraintError, match=r"set_false_path on d\[0\]"):
        flowsdc.read_word_delays(path)


def test_other_clock_fails(tmp_path):
    path = edited(tmp_path, MIN_LINE, MIN_LINE.replace("wclk", "hclk"))
    with pytest.raises(ConstraintError, match="against hclk"):
        flowsdc.read_word_delays(path)


def test_clock_fall_reference_fails(tmp_path):
    path = edited(tmp_path, MAX_LINE, MAX_LINE.replace("-max", "-max -clock_fall"))
    with pytest.raises(ConstraintError, match="-clock_fall on d"):
        flowsdc.read_word_delays(path)


def test_word_period_sets_the_unit(tmp_path):
    path = edited(tmp_path, "-name wclk -period 640", "-name wclk -period 0.64")
    with pytest.raises(ConstraintError, match="not the word period of 640 ps"):
        flowsdc.read_word_delays(path)


# GARBLED
def test_garbled_delay_fails(tmp_path):
    path = edited(tmp_path, MAX_LINE, MAX_LINE.replace("80", "8O"))
    with pytest.raises(ConstraintError, match="'8O' is not a number"):
        flowsdc.read_word_delays(path)


def test_delay_not_finite_fails(tmp_path):
    path = edited(tmp_path, MIN_LINE, MIN_LINE.replace("-60", "nan"))
    with pytest.raises(ConstraintError, match="'nan' is not a number"):
        flowsdc.read_word_delays(path)


def test_unbalanced_bracket_fails(tmp_path):
    path = edited(tmp_path, MIN_LINE, MIN_LINE[:-1])
    with pytest.raises(ConstraintError, match="unbalanced"):
        flowsdc.read_word_delays(path)


def test_misspelt_command_leaves_d_open(tmp_path):
    path = edited(tmp_path, MAX_LINE, MAX_LINE.replace("set_output_delay", "set_ouptut_delay"))
    with pytest.raises(ConstraintError, match=r"no -max output delay on d\[0\]"):
        flowsdc.read_word_delays(path)


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(ConstraintError, match="missing"):
        flowsdc.check_word_window(tmp_path / "constraint.sdc")


def test_tcl_words():
    text = "# skip [ this\nset_output_delay \\\n  -60 -min x {a [b}\nput [a {b]} \"c d\"]; next\n"
    assert flowsdc.commands(text) == [
        (2, ["set_output_delay", "-60", "-min", "x", "{a [b}"]),
        (4, ["put", '[a {b]} "c d"]']),
        (4, ["next"]),
    ]


# BENCH
def test_bench_stops_on_a_loosened_sdc(tmp_path, monkeypatch, capsys):
    path = edited(tmp_path, MIN_LINE, MIN_LINE.replace("-60 -min", "60 -min"))
    bench = runpy.run_path(str(ROOT / "benches" / "flow.py"), run_name="flow_bench")
    bench["main"].__globals__["SDC"] = path
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--out", str(tmp_path / "run")])
    with pytest.raises(SystemExit) as stop:
        bench["main"]()
    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert "-min output delay on d[0] is 60 ps, looser" in error
    assert "run.sh" not in error
    assert not (tmp_path / "run" / "flow").exists()
