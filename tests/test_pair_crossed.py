from pathlib import Path

import numpy as np
import pytest

from lanedriver import lanedeck, link, measure, pairdeck

CASE = Path(__file__).parent / "cases" / "pair_far_ends_tt.txt"
# Bits are compared from word 4 after the first wclk edge, as in the pair bench
BIT_START = pairdeck.PairSetup().first_wclk_edge + 4 * lanedeck.WORD_PERIOD


def far_ends(path=CASE):
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 1000:
        raise ValueError(f"{path}: expected time_ps, rx0_mv and rx1_mv in at least 1000 rows")
    return 1e-12 * data[:, 0], 1e-3 * data[:, 1], 1e-3 * data[:, 2]


def check(time, far_end, sent):
    return link.link_check(time, far_end, sent, lanedeck.UI, t_start=BIT_START)


@pytest.fixture(scope="module")
def recorded():
    return far_ends(), pairdeck.PairSetup(words=25)


def test_each_lane_passes_on_its_own_far_end(recorded):
    (time, rx0, rx1), setup = recorded
    for far_end, lane in ((rx0, 0), (rx1, 1)):
        result = check(time, far_end, setup.bits(lane))
        assert result.errors == 0 and not result.inverted and result.bits_checked >= 254


@pytest.mark.parametrize("far_end_lane, sent_lane", [(0, 1), (1, 0)])
def test_crossed_far_ends_fail(recorded, far_end_lane, sent_lane):
    (time, *far_ends_), setup = recorded
    result = check(time, far_ends_[far_end_lane], setup.bits(sent_lane))
    assert result.inverted and result.errors == result.bits_checked


def test_crossed_far_ends_would_pass_with_lane_1_sending_plain_prbs7(recorded):
    # Lane 1's PRBS7 without the complement is lane 0's 64 bits later, which is why it is sent inverted
    (time, rx0, rx1), setup = recorded
    plain = measure.prbs7(setup.words * lanedeck.WORD_BITS, pairdeck.LANE1_STATE)
    result = check(time, rx0, plain)
    assert result.errors == 0 and not result.inverted


@pytest.mark.parametrize("text", ["0 1 2\n4 5 6\n", "0 1\n" * 2000, "0 1 x\n" * 2000])
def test_a_short_or_garbled_case_fails(tmp_path, text):
    (tmp_path / "case.txt").write_text(text)
    with pytest.raises(ValueError):
        far_ends(tmp_path / "case.txt")


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(OSError):
        far_ends(tmp_path / "missing.txt")
