import json
import math
from dataclasses import replace

import pytest

from model import budget, params


def lane_params(dcd_ps=1.0):
    transfer = params.Transfer(codes=[-31, 31], mv=[-16.0, 16.0])
    keys = ["1", "1.5", "2", "3"]
    configurations = ["parked", "1.5", "2", "3"]
    driver = params.Driver(vdd=0.7, r_pad_ohm=25.0, main_ma=[2 / 3] * 12, post_ma=[2 / 3] * 4,
                           parked_mv={key: 0.0 for key in keys}, offset_parked={key: transfer for key in keys},
                           offset_running=transfer, tap=transfer,
                           common_mode_mv={key: 600.0 for key in configurations})
    comparator = params.Comparator(offset_mv={key: 0.0 for key in configurations},
                                   common_mode_mv={key: 600.0 for key in configurations}, trim=transfer)
    return params.LaneParams(corner="ss", seed=0, wirescale=1.0, source="schematic", driver=driver,
                             comparator=comparator, timing=params.Timing(dcd_ps, 2.0, 20.0))


# KNOWN ANSWERS

def test_q_of_known_eye():
    result = budget.estimate(height_mv=20.0, width_ui=0.5, ui_ps=40.0, dcd_ps=2.0)
    assert result.q_voltage == pytest.approx(10.0)
    assert result.q_timing == pytest.approx((20.0 - 2.0) / 2 / 0.3)
    assert result.ber == pytest.approx(0.5 * math.erfc(10 / math.sqrt(2)), rel=1e-6)
    assert result.ber == pytest.approx(7.62e-24, rel=0.01)


def test_timing_tail_rules_a_narrow_eye():
    # 0.2 UI at 40 ps less 2 ps of duty-cycle error leaves 3 ps each side, Q 10 in timing
    result = budget.estimate(height_mv=60.0, width_ui=0.2, ui_ps=40.0, dcd_ps=2.0)
    assert result.q_timing == pytest.approx(10.0)
    assert result.ber == pytest.approx(0.5 * math.erfc(10 / math.sqrt(2)), rel=1e-6)


def test_tails_add():
    result = budget.estimate(height_mv=20.0, width_ui=0.2, ui_ps=40.0, dcd_ps=2.0)
    assert result.ber == pytest.approx(math.erfc(10 / math.sqrt(2)), rel=1e-6)


def test_target_q_and_margins():
    assert budget.q_for_ber(1e-12) == pytest.approx(7.034, abs=1e-3)
    result = budget.estimate(height_mv=50.0, width_ui=0.7, ui_ps=40.0, dcd_ps=0.8)
    assert result.height_margin_mv == pytest.approx(50.0 - 2 * 7.034, abs=0.01)
    assert result.width_margin_ps == pytest.approx(28.0 - 0.8 - 2 * 7.034 * 0.3, abs=0.01)


def test_rate_below_underflow_is_still_ordered():
    wide = budget.estimate(height_mv=80.0, width_ui=0.8, ui_ps=40.0, dcd_ps=0.5)
    wider = budget.estimate(height_mv=90.0, width_ui=0.8, ui_ps=40.0, dcd_ps=0.5)
    assert wider.log10_ber < wide.log10_ber < -100
    assert budget.log10_tail(10.0) == pytest.approx(math.log10(0.5 * math.erfc(10 / math.sqrt(2))), abs=0.01)


@pytest.mark.parametrize("height, width", [(-3.0, 0.0), (10.0, 0.01)])
def test_closed_eye_is_one_half(height, width):
    assert budget.estimate(height, width, 40.0, 1.0).ber == 0.5


# TABLE

def test_rows_carry_the_figures():
    rows = budget.link_budget(lane_params(dcd_ps=0.8), (51.0, 0.69))
    table = {row[0]: row for row in rows}
    assert all(len(row) == 4 for row in rows)
    assert table["eye height"][1:] == ("51.0", "mV", "model")
    assert table["unit interval"][1] == "40"
    assert table["duty-cycle error as deterministic jitter"][1:] == ("0.80", "ps pp", "schematic")
    assert table["voltage Q"][1] == "25.5"
    assert table["bit error rate"][3] == "estimate"


def test_half_speed_rows_use_80_ps():
    rows = dict((row[0], row[1]) for row in budget.link_budget(lane_params(), (120.0, 0.9), half=True))
    assert rows["unit interval"] == "80"
    assert rows["timing Q"] == f"{(72.0 - 1.0) / 2 / 0.3:.1f}"


# GARBLED INPUT

def test_missing_timing_raises():
    with pytest.raises(ValueError):
        budget.link_budget(replace(lane_params(), timing=None), (51.0, 0.69))


@pytest.mark.parametrize("eye", [None, (51.0,), ("tall", 0.7), (float("nan"), 0.7), (51.0, -0.1)])
def test_garbled_eye_raises(eye):
    with pytest.raises(ValueError):
        budget.link_budget(lane_params(), eye)


def test_negative_duty_cycle_error_raises():
    with pytest.raises(ValueError):
        budget.link_budget(lane_params(dcd_ps=-1.0), (51.0, 0.69))


# PAIR TERMS

def pair(crosstalk_mv=3.0, skew_ps=-1.5):
    return budget.PairTerms(crosstalk_mv=crosstalk_mv, skew_ps=skew_ps, corner="tt",
                            source="schematic pads through the model's channel", run="build/pair")


def test_crosstalk_closes_the_height_by_all_of_it():
    alone = budget.estimate(height_mv=20.0, width_ui=0.5, ui_ps=40.0, dcd_ps=2.0)
    crossed = budget.estimate(height_mv=20.0, width_ui=0.5, ui_ps=40.0, dcd_ps=2.0, crosstalk_mv=4.0)
    assert crossed.q_voltage == pytest.approx(8.0)
    assert alone.height_margin_mv - crossed.height_margin_mv == pytest.approx(4.0)
    assert crossed.q_timing == alone.q_timing and crossed.ber > alone.ber


def test_crosstalk_as_large_as_the_eye_closes_it():
    assert budget.estimate(10.0, 0.5, 40.0, 1.0, crosstalk_mv=10.0).ber == 0.5


@pytest.mark.parametrize("crosstalk", [-0.5, float("nan")])
def test_garbled_crosstalk_raises(crosstalk):
    with pytest.raises(ValueError):
        budget.estimate(20.0, 0.5, 40.0, 1.0, crosstalk_mv=crosstalk)


def test_pair_rows_carry_crosstalk_and_skew():
    rows = budget.link_budget(lane_params(dcd_ps=0.8), (51.0, 0.69), pair=pair())
    table = {(row[0], row[2]): row for row in rows}
    assert table[("far-end crosstalk from the other lane, peak to peak", "mV")][1] == "3.00"
    assert table[("eye height less crosstalk", "mV")][1] == "48.0"
    assert table[("lane-to-lane skew at the far end", "ps")][1:] == ("-1.50", "ps", "schematic")
    assert table[("lane-to-lane skew at the far end", "UI")][1] == "-0.037"
    assert table[("voltage Q", "")][1] == "24.0"
    assert table[("height less crosstalk and noise at 1e-12", "mV")][1] == f"{51.0 - 3.0 - 2 * 7.034:.1f}"
    alone = dict((row[0], row[1]) for row in budget.link_budget(lane_params(dcd_ps=0.8), (51.0, 0.69)))
    assert alone["voltage Q"] == "25.5" and "eye height less crosstalk" not in alone


def test_pair_terms_do_not_serve_half_speed():
    with pytest.raises(ValueError, match="full-speed"):
        budget.link_budget(lane_params(), (120.0, 0.9), half=True, pair=pair())


def pair_file(folder, **changes):
    data = {"corner": "tt", "skew_ps": 1.25, "crosstalk_mv": 0.8, "crosstalk_source": "schematic pads, model channel",
            "skew_source": "schematic far ends", "run": str(folder)}
    data.update(changes)
    (folder / "pair.json").write_text(json.dumps({k: v for k, v in data.items() if v is not None}))
    return folder / "pair.json"


def test_pair_terms_read_from_the_run_folder(tmp_path):
    pair_file(tmp_path)
    for path in (tmp_path, tmp_path / "pair.json"):
        terms = budget.pair_terms(path)
        assert (terms.crosstalk_mv, terms.skew_ps, terms.corner) == (0.8, 1.25, "tt")
        assert terms.source == "schematic pads, model channel"


@pytest.mark.parametrize("changes", [{"crosstalk_mv": None}, {"skew_ps": None}, {"crosstalk_mv": -0.1},
                                     {"crosstalk_source": None},
                                     {"skew_ps": "late"}, {"crosstalk_mv": float("nan")}])
def test_garbled_pair_terms_raise(tmp_path, changes):
    with pytest.raises(ValueError):
        budget.pair_terms(pair_file(tmp_path, **changes))


def test_missing_or_unreadable_pair_file_raises(tmp_path):
    with pytest.raises(ValueError):
        budget.pair_terms(tmp_path)
    (tmp_path / "pair.json").write_text("{not json")
    with pytest.raises(ValueError):
        budget.pair_terms(tmp_path)
