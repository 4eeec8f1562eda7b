import math
import threading

import pytest

from lanedriver import crossed

CLOCK_LOG = """
Circuit: clock path bench
period_b            =  1.600079e-10 targ=  7.236189e-09 trig=  7.076181e-09
period_ck42         =  1.600021e-10 targ=  7.244602e-09 trig=  7.084600e-09
period_ck84         =  3.199997e-10 targ=  7.418092e-09 trig=  7.098092e-09
period_ck168        =  6.400033e-10 targ=  8.069863e-09 trig=  7.429860e-09
period_wclk         =  6.400019e-10 targ=  7.784963e-09 trig=  7.144961e-09
ckf_low             =  3.978579e-01 at=  9.943750e-09
ckf_high            =  7.012755e-01 at=  9.906750e-09
ck42_low            =  1.608360e-01 at=  8.157250e-09
ck42_high           =  6.536797e-01 at=  9.829750e-09
wclk_in_reset       =  6.999993e-01
ck_swing_mvppd      =  6.08510e+02
wclk_duty_pct       =  5.13402e+01
delay_ckf_to_wclk   =  3.91669e-10
supply_dividers3_ma =  1.84793e+00
Stack = 0 bytes.
"""

TT = crossed.CASES[0]


def _case(name):
    return next(c for c in crossed.CASES if c.name == name)


def _clock(text=CLOCK_LOG, returncode=0, case=TT):
    return crossed.judge("clock_tb", case, crossed.read_log(text), returncode)


# LOG READING

def test_figures_take_the_first_word_and_the_last_print():
    log = crossed.read_log("a = 1\nb =  2.5e-3 targ= 9 trig= 1\na = 3.0000000000e+00\nramp step (mV) = 1 2\n")
    assert log.figures == {"a": 3.0, "b": 2.5e-3}
    assert not log.unparsed


def test_failed_measure_and_unparsed_value_are_kept():
    text = ("Error: measure  period_b  trig(TARG) : out of interval\n"
            " .meas tran period_b trig ... failed!\n"
            "derived             =   failed\n")
    log = crossed.read_log(text)
    assert log.failed_measures == ["period_b"]
    assert log.unparsed == ["derived             =   failed"]
    assert "derived" not in log.figures


def test_nan_is_unparsed():
    assert crossed.read_log("x = nan\n").unparsed == ["x = nan"]


def test_timestep_error_is_a_run_error():
    log = crossed.read_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert log.errors


# DERIVED FIGURES

def test_single_ended_swing_is_high_less_low_in_mv():
    figures = crossed.derive("clock_tb", {"ckf_high": 0.70, "ckf_low": 0.42, "ck_swing_mvppd": 600.0}, 0.7)
    assert figures["ckf_swing_mv"] == pytest.approx(280.0)
    assert figures["prescaler_swing_mv"] == pytest.approx(300.0)
    swapped = crossed.derive("clock_tb", {"ckf_high": 0.42, "ckf_low": 0.70}, 0.7)
    assert swapped["ckf_swing_mv"] == pytest.approx(-280.0)


def test_reset_level_is_a_fraction_of_the_case_supply():
    figures = crossed.derive("clock_tb", {"wclk_in_reset": 0.665}, _case("ss").vdd)
    assert figures["wclk_in_reset_pct"] == pytest.approx(100.0)
    assert crossed.derive("clock_tb", {"wclk_in_reset": 0.3325}, 0.665)["wclk_in_reset_pct"] == pytest.approx(50.0)


def test_derived_figure_without_inputs_is_left_out():
    assert "ckf_swing_mv" not in crossed.derive("clock_tb", {"ckf_high": 0.7}, 0.7)


# JUDGING

def test_clean_clock_log_passes():
    verdict = _clock()
    assert verdict.passed, verdict.failures
    assert verdict.values["ckf_swing_mv"] == pytest.approx(303.4, abs=0.1)
    assert verdict.values["period_ck42"] == pytest.approx(160.0, abs=0.01)


def test_short_swing_fails():
    verdict = _clock(CLOCK_LOG.replace("3.978579e-01", "4.600000e-01"))
    assert not verdict.passed
    assert any(f.startswith("ckf_swing_mv") for f in verdict.failures)


def test_missing_edge_fails():
    verdict = _clock(CLOCK_LOG.replace("period_ck84         =  3.199997e-10", "period_ck84 = 6.4e-10"))
    assert not verdict.passed
    assert any(f.startswith("period_ck84") for f in verdict.failures)


def test_divide_by_one_fails():
    verdict = _clock(CLOCK_LOG.replace("period_ck42         =  1.600021e-10", "period_ck42 = 8.0e-11"))
    assert any(f.startswith("period_ck42") for f in verdict.failures)


def test_missing_figure_fails():
    text = "\n".join(line for line in CLOCK_LOG.splitlines() if not line.startswith("period_wclk"))
    verdict = _clock(text)
    assert not verdict.passed
    assert "period_wclk missing" in verdict.failures


def test_failed_run_fails_with_every_figure_in_range():
    assert not _clock(returncode=1).passed
    assert not _clock(returncode="time-out").passed


def test_failed_measure_fails_the_run():
    verdict = _clock(CLOCK_LOG + "Error: measure  t_ck42  when(WHEN) : out of interval\n")
    assert "measure failed: t_ck42" in verdict.failures


def test_unparsed_figure_fails_the_run():
    verdict = _clock(CLOCK_LOG + "delay_ckf_to_ck42   =   failed\n")
    assert not verdict.passed


def test_empty_log_fails():
    assert not _clock("").passed


def test_deck_without_criteria_fails():
    verdict = crossed.judge("final_timing_tb", TT, crossed.read_log("hold_margin_ps = 12\n"), 0)
    assert not verdict.passed
    assert "no criteria" in verdict.failures


@pytest.mark.parametrize("minimum, maximum, value, expected", [
    (250, None, 249.9, False), (250, None, 250.0, True),
    (None, 0, 1, False), (None, 0, 0, True),
    (152, 168, 151, False), (152, 168, 169, False), (152, 168, 160, True),
    (250, None, math.nan, False), (250, None, None, False),
])
def test_limits(minimum, maximum, value, expected):
    assert crossed.Criterion("x", "y", minimum, maximum).judge(value) is expected


def test_comparator_decisions_have_opposite_signs():
    table = {c.figure: c for c in crossed.criteria_of("sense_cmp_tb")}
    assert table["dec_p05mv"].judge(1.0) and not table["dec_p05mv"].judge(0.0)
    assert table["dec_n05mv"].judge(0.0) and not table["dec_n05mv"].judge(1.0)
    assert table["dec_cross_p1mv"].judge(0.0) and not table["dec_cross_p1mv"].judge(1.0)


# TABLE AND CASES

def test_crossings_are_the_specification_corners():
    conditions = {c.name: (c.models, dict(c.conditions)) for c in crossed.CASES}
    assert conditions["ss_cold"] == ("ss", {"temp": -40, "vdd": 0.665, "rscale": 1.15, "cscale": 1.15})
    assert conditions["ff_hot_low"] == ("ff", {"temp": 125, "vdd": 0.665, "rscale": 0.85, "cscale": 0.85})
    assert conditions["ss_low_passives"] == ("ss", {"temp": 125, "vdd": 0.665, "rscale": 0.85, "cscale": 0.85})
    assert conditions["ff_high_passives"] == ("ff", {"temp": -40, "vdd": 0.735, "rscale": 1.15, "cscale": 1.15})
    assert [c.name for c in crossed.CASES[:3]] == ["tt", "ss", "ff"]
    assert _case("ff_hot_low").vdd == 0.665 and _case("ff").vdd == 0.735
    assert _case("ss_cold").arguments() == ["temp=-40", "vdd=0.665", "rscale=1.15", "cscale=1.15"]


def test_every_criterion_names_a_deck_and_a_reason():
    names = {deck.stem for deck in crossed.decks()} | set(crossed.COMMAND_BENCHES)
    for criterion in crossed.CRITERIA:
        assert criterion.deck in names, criterion
        assert criterion.reason, criterion


def test_every_block_deck_has_criteria():
    missing = [deck.stem for deck in crossed.decks() if not crossed.criteria_of(deck.stem)]
    assert not missing, f"add criteria to lanedriver/crossed.py for {missing}"


def test_includes_are_read_from_the_deck(tmp_path):
    deck = tmp_path / "x_tb.sp"
    deck.write_text("x bench\n.include corner.spice\n.include circuits/bias.sp\n.INCLUDE circuits/div2.sp\n")
    assert crossed.included_files(deck) == ["circuits/bias.sp", "circuits/div2.sp"]


def test_missing_deck_folder_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossed.decks(tmp_path)


# RUN FOLDERS AND REPORT

def _judge_folder(tmp_path, log=None, code=None):
    rundir = tmp_path / "clock_tb.tt"
    rundir.mkdir()
    if log is not None:
        (rundir / "run.log").write_text(log)
    if code is not None:
        (rundir / "exit_code").write_text(code)
    return crossed.run_one(crossed.DECKS / "clock_tb.sp", TT, tmp_path, {}, threading.Lock(), rerun=False)


def test_judged_folder_passes(tmp_path):
    assert _judge_folder(tmp_path, CLOCK_LOG, "0\n").passed


def test_folder_without_log_fails(tmp_path):
    assert not _judge_folder(tmp_path, None, "0\n").passed


def test_folder_without_exit_code_fails(tmp_path):
    verdict = _judge_folder(tmp_path, CLOCK_LOG, None)
    assert "ngrun exit code not run" in verdict.failures


def test_report_lists_every_failure():
    good = _clock()
    bad = _clock(returncode=1, case=_case("ff_hot_low"))
    reference = _clock(CLOCK_LOG.replace("3.978579e-01", "3.500000e-01"), case=_case("ff"))
    text = crossed.report([good, reference, bad], {"circuits/bias.sp": {"abc": ["clock_tb.tt 14:00"]}},
                          "2026-12-20 14:00 UTC", "f545ae6", [])
    first = text.splitlines()[0]
    assert "make crossed" in first and "2026-12-20" in first and "working tree" in first
    summary = text.split("SUMMARY")[1]
    assert "2 of 3 runs pass" in summary
    assert "FAIL clock_tb ff_hot_low: ngrun exit code 1" in summary
    assert "ckf_swing_mv=303.4 (ff 351.3)" in text.split("RESULTS")[1]
