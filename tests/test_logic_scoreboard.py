import re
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


# PRBS15 AND PRBS31

TAPS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}
MIRRORED = {7: (7, 1), 15: (15, 1), 31: (31, 3)}     # reciprocal polynomials, a swapped-tap slip


def shift_register(taps, count):
    """Fibonacci register from all ones, oldest bit at the right, the new bit shifted in at the left."""
    a, b = taps
    state = (1 << a) - 1
    bits = []
    for _ in range(count):
        new = ((state >> (a - 1)) ^ (state >> (b - 1))) & 1
        state = ((state << 1) | new) & ((1 << a) - 1)
        bits.append(new)
    return bits


def test_shift_register_is_the_textbook_sequence():
    assert shift_register(TAPS[7], 127) == list(prbs7(127))
    # x^15 + x^14 + 1 from all ones: fourteen zeros, then 1000000000000011
    assert shift_register(TAPS[15], 30) == [0] * 14 + [1] + [0] * 13 + [1, 1]
    # x^31 + x^28 + 1 from all ones: 28 zeros, three ones, 25 zeros, then six ones
    assert shift_register(TAPS[31], 62) == [0] * 28 + [1] * 3 + [0] * 25 + [1] * 6
    # PRBS15 repeats after 2^15 - 1 bits and not before, with 2^14 ones in a period
    bits = shift_register(TAPS[15], 2 * 32767)
    assert bits[:32767] == bits[32767:] and sum(bits[:32767]) == 16384
    assert all(bits[:4681] != bits[period:period + 4681] for period in (7, 31, 151, 217, 1057, 4681))


@pytest.mark.parametrize("length", [7, 15, 31])
def test_each_pattern_checks_clean_and_counts_one_flip_once(length):
    bits = shift_register(TAPS[length], 500)[37:]
    assert scoreboard.prbs_errors(bits, length) == 0
    for position in (0, length, 200, len(bits) - length - 1):
        flipped = list(bits)
        flipped[position] ^= 1
        assert scoreboard.prbs_errors(flipped, length) == 1
    # a flip among the last bits, on which the check locks, is caught but not counted once
    bits[-1] ^= 1
    assert scoreboard.prbs_errors(bits, length) > 1


@pytest.mark.parametrize("length", [7, 15, 31])
def test_wrong_polynomial_or_pattern_fails(length):
    mirrored = shift_register(MIRRORED[length], 480)
    assert scoreboard.prbs_errors(mirrored, length) > 100
    for other in TAPS:
        if other != length:
            assert scoreboard.prbs_errors(shift_register(TAPS[other], 480), length) > 100


@pytest.mark.parametrize("length", [7, 15, 31])
def test_garbled_short_or_stuck_stream_fails(length):
    with pytest.raises(ValueError):
        scoreboard.prbs_errors(shift_register(TAPS[length], 2 * length - 1), length)
    with pytest.raises(ValueError):
        scoreboard.prbs_errors([0, 1, 2] * 40, length)
    assert scoreboard.prbs_errors([0] * 96, length) == 96
    with pytest.raises(ValueError):
        scoreboard.prbs_errors(shift_register(TAPS[length], 96), 9)
    bits = shift_register(TAPS[length], 480)
    words = [int("".join(map(str, bits[16 * w:16 * w + 16])), 2) for w in range(30)]
    assert scoreboard.prbs_errors(scoreboard.word_bits(words), length) > 100


def test_relock_after_a_reload():
    old = shift_register(TAPS[31], 80)
    new = shift_register(TAPS[31], 800)
    words = [int("".join(map(str, reversed(chunk))), 2) for chunk in
             (old[16 * w:16 * w + 16] for w in range(3))]
    words += [int("".join(map(str, reversed(new[16 * w:16 * w + 16]))), 2) for w in range(40)]
    assert scoreboard.relock_word(words, 31) == 3
    assert scoreboard.relock_word(words[3:], 31) == 0
    assert scoreboard.relock_word(words[:3] + [0, 0] + words[3:], 31) == 5
    assert scoreboard.relock_word([0] * 40, 31) is None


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

def mode_results(*passed):
    return [{"idle_exit_bit_errors": 0, "cases": [{"case": f"mode{i}", "passed": p} for i, p in enumerate(passed)]}]


def test_mode_record_keeps_each_case_outcome():
    record = run.mode_record(mode_results(True, True), True)
    assert record["passed"] and record["failed_cases"] == []
    record = run.mode_record(mode_results(True, False), True)
    assert not record["passed"] and record["failed_cases"] == ["mode1"]
    assert not run.mode_record(mode_results(True, True), False)["passed"]
    assert not run.mode_record([{"cases": [{"case": "idle_exit"}]}], True)["passed"]
    for garbled in ([], [{"cases": []}], [{"cases": None}], mode_results(True) * 2):
        with pytest.raises(run.SimulationError):
            run.mode_record(garbled, True)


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


def pair_entry(lane, path, state="RUN"):
    return {"params": path, "seed": lane + 1, "state": state, "fail_code": 0, "fail_ratio": 0, "offset": {"1": lane},
            "tap": {"2": -lane}, "cmptrim": {"parked": 1}, "decisions": 256, "lane": lane}


def test_pair_codes_keep_each_lane_on_its_own_file():
    files = ["/a.json", "/b.json"]
    entries = [pair_entry(0, "/a.json"), pair_entry(1, "/b.json", "FAIL")]
    assert run.pair_codes(entries, files) == entries
    # written lane 1 first, read back lane 0 first
    assert run.pair_codes(entries[::-1], files) == entries
    assert run.pair_codes([pair_entry(0, "/a.json"), pair_entry(1, "/a.json")], ["/a.json", "/a.json"])[1]["lane"] == 1


@pytest.mark.parametrize("garbled", [
    [], None, [pair_entry(0, "/a.json")],
    [pair_entry(0, "/b.json"), pair_entry(1, "/a.json")],                     # files swapped
    [pair_entry(0, "/a.json"), pair_entry(0, "/b.json")],                     # lane 1 missing
    [pair_entry(0, "/a.json"), dict(pair_entry(1, "/b.json"), state="TAP")],
    [pair_entry(0, "/a.json"), {k: v for k, v in pair_entry(1, "/b.json").items() if k != "cmptrim"}],
])
def test_garbled_pair_codes_fail(garbled):
    with pytest.raises(run.SimulationError):
        run.pair_codes(garbled, ["/a.json", "/b.json"])


def test_every_logic_case_name_selects_only_itself():
    """cocotb selects a test by a pattern that matches the end of its name."""
    benches = run.logic_benches()
    names = [name for bench in benches for name in bench.names + [bench.reset]]
    assert len(names) == len(set(names))
    for bench in benches:
        tests = bench.names + ([bench.reset_test] if bench.reset_module == bench.cases_module else [])
        for name in tests:
            assert [other for other in tests if other.endswith(name)] == [name]
    assert len(benches[1].names) >= 8 and all(name.startswith("pair_") for name in benches[1].names)


def output_bits(path):
    widths = re.findall(r"^\s*output\s+logic\s*(?:\[(\d+):0\])?\s*\w+", path.read_text(), re.MULTILINE)
    return sum(int(width) + 1 if width else 1 for width in widths)


def test_reset_fallback_counts_every_output_bit_of_each_controller():
    rtl = Path(__file__).resolve().parent.parent / "rtl"
    for bench in run.logic_benches():
        assert bench.output_bits == output_bits(rtl / f"{run.CONTROLLERS[bench.top]}.sv")
    assert output_bits(rtl / "pair_ctrl.sv") == 141
