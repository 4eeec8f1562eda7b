from pathlib import Path

import pytest

from lanedriver.measure import prbs7
from model import params
from model.lane import Controls, Lane
from tb import run, scoreboard

TYPICAL = Path(__file__).parent / "cases" / "logic" / "lane_typical.json"


# PRBS7 AT THE FAR END

def test_clean_prbs7_has_no_errors():
    assert scoreboard.prbs7_errors(prbs7(160)) == 0


def test_each_wrong_bit_counts_once_even_at_the_start():
    for position in (0, 3, 80):
        bits = list(prbs7(160))
        bits[position] ^= 1
        assert scoreboard.prbs7_errors(bits) == 1


def test_stuck_or_reversed_stream_fails():
    assert scoreboard.prbs7_errors([0] * 64) == 64
    assert scoreboard.prbs7_errors([1] * 64) > 20
    words = [int("".join(map(str, prbs7(160)[16 * w:16 * w + 16])), 2) for w in range(10)]
    # each word's first bit in the MSB: sent bit 15 first by word_bits
    assert scoreboard.prbs7_errors(scoreboard.word_bits(words)) > 20
    with pytest.raises(ValueError):
        scoreboard.prbs7_errors([1, 0, 1])


def test_words_send_bit_0_first():
    assert scoreboard.word_bits([0x0001, 0x8000]) == [1] + [0] * 15 + [0] * 15 + [1]


# DECISIONS AND SEARCHES

def strobe(code, swap=2):
    return Controls(idle=1, post=0, calmask=0, offset=0, tap=0, cmptrim=code, swap=swap)


def test_eight_strobes_make_a_decision_and_a_tie_is_zero():
    strobes = [(strobe(5), 1)] * 5 + [(strobe(5), 0)] * 3 + [(strobe(5), 1)] * 4 + [(strobe(5), 0)] * 4
    decisions = scoreboard.group_decisions(strobes)
    assert [(d.ones, d.strobes, d.value) for d in decisions] == [(5, 8, 1), (4, 8, 0)]
    decisions = scoreboard.group_decisions([(strobe(5), 1)] * 3 + [(strobe(6), 1)] * 8)
    assert [d.strobes for d in decisions] == [3, 8]


def decided(codes, values, swap=2):
    strobes = []
    for code, value in zip(codes, values):
        strobes += [(strobe(code, swap), value)] * 8
    return scoreboard.group_searches(scoreboard.group_decisions(strobes))


def test_flip_is_the_bisections_high_code():
    codes = [-31, 31, 0, -16, -8, -4, -2, -3]
    search, = decided(codes, [1, 0, 0, 1, 1, 1, 0, 0])
    assert search.kind == "trim" and search.flip == -3
    # the same search with the decisions the other way round
    search, = decided(codes, [0, 1, 1, 0, 0, 0, 1, 1])
    assert search.flip == -3
    search, = decided([-31, 31], [1, 1])
    assert not search.found and search.flip is None


def test_mean_rounds_toward_minus_infinity():
    assert scoreboard.mean_code(-7, 2) == -4
    assert scoreboard.mean_code(7, 2) == 3
    assert scoreboard.mean_code(-5, 4) == -2


def test_codes_rebuilt_from_searches():
    strobes = []
    for swap, flip in ((0, -2), (1, -5)):
        for code in (-31, 31, flip - 1, flip):
            decision = int(code >= flip) if swap == 0 else int(code < flip)
            control = Controls(idle=1, post=0, calmask=0, offset=code, tap=0, cmptrim=0, swap=swap)
            strobes += [(control, decision)] * 8
    codes = scoreboard.codes_from_searches(scoreboard.group_searches(scoreboard.group_decisions(strobes)))
    assert codes["offset"] == {"1": -4}


# REFERENCE CALIBRATION

def test_reference_codes_of_the_typical_lane():
    codes = scoreboard.reference_codes(Lane(params.load(TYPICAL)))
    # flip point 3.1 mV: trim -2 leaves +0.575 mV, then 2.1 mV of pad offset flips at -2 and -5
    assert codes["cmptrim"]["parked"] == -2
    assert codes["offset"]["1"] == -4
    assert set(codes["tap"]) == {"1.5", "2", "3"}


def test_subsets_of_each_ratio():
    assert scoreboard.subsets(1.5) == [[1, 2], [3, 4], [5, 6], [7, 8], [11, 12]]
    assert scoreboard.subsets(2) == [[1, 2, 3], [4, 5, 6], [7, 8, 12]]
    assert scoreboard.subsets(3) == [[1, 2, 3, 4], [5, 6, 7, 8]]
    assert scoreboard.subset_calmask([1, 2]) == 0xFFC


# RESULTS OF A RUN

def test_results_without_file_or_with_a_failure(tmp_path):
    with pytest.raises(run.SimulationError):
        run.test_outcomes(tmp_path / "results.xml")
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                   '</testsuite></testsuites>')
    assert run.test_outcomes(xml) == {"a": True, "b": False}
    xml.write_text("<testsuites><testsuite>")
    with pytest.raises(run.SimulationError):
        run.test_outcomes(xml)
