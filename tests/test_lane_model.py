import json
from dataclasses import replace
from pathlib import Path

import pytest

from model import params
from model.lane import Controls, Lane, main_group, sign_magnitude, signed_code

CASES = Path(__file__).parent / "cases" / "logic"
TYPICAL = CASES / "lane_typical.json"
RATIO_1, RATIO_15, RATIO_2, RATIO_3 = 0b0000, 0b0011, 0b0111, 0b1111


@pytest.fixture
def lane():
    return Lane(params.load(TYPICAL))


def parked(post=RATIO_1, offset=0, swap=0, cmptrim=0):
    return Controls(idle=1, post=post, calmask=0, offset=offset, tap=0, cmptrim=cmptrim, swap=swap)


def running(post=RATIO_1, calmask=0, offset=0, tap=0, swap=0, main_bit=1, post_bit=1):
    return Controls(idle=0, post=post, calmask=calmask, offset=offset, tap=tap, cmptrim=0, swap=swap,
                    main_bit=main_bit, post_bit=post_bit)


# CODES

def test_sign_magnitude_both_ways():
    assert signed_code(0b100101) == -5
    assert signed_code(0b000101) == 5
    assert signed_code(0b100000) == 0
    assert sign_magnitude(-31) == 0b111111
    assert all(signed_code(sign_magnitude(code)) == code for code in range(-31, 32))
    with pytest.raises(ValueError):
        signed_code(64)
    with pytest.raises(ValueError):
        sign_magnitude(32)


# PAD DIFFERENTIAL

def test_offset_code_moves_parked_pad_by_its_transfer(lane):
    assert lane.pad_mv(parked()) == pytest.approx(2.1)
    assert lane.pad_mv(parked(offset=31)) - lane.pad_mv(parked()) == pytest.approx(16.0)
    assert lane.pad_mv(parked(offset=-31)) - lane.pad_mv(parked()) == pytest.approx(-16.2)
    # each ratio has its own parked offset and transfer
    assert lane.pad_mv(parked(post=RATIO_3, offset=31)) == pytest.approx(-2.6 + 15.8)


def test_running_pad_is_steered_current_times_load(lane):
    # 12 main pairs of 0.667 mA into 25 ohm
    assert lane.pad_mv(running()) == pytest.approx(200.1)
    assert lane.pad_mv(running(main_bit=0, post_bit=0)) == pytest.approx(-200.1)
    # ratio 2: nine main pairs less three post pairs
    assert lane.pad_mv(running(post=RATIO_2)) == pytest.approx(25 * 6 * 0.667)
    assert lane.pad_mv(running(post=RATIO_2, main_bit=1, post_bit=0)) == pytest.approx(25 * 12 * 0.667)


def test_positive_tap_code_lowers_running_pad(lane):
    change = lane.pad_mv(running(post=RATIO_3, tap=31)) - lane.pad_mv(running(post=RATIO_3))
    assert change == pytest.approx(-14.0)
    assert lane.pad_mv(running(offset=31)) - lane.pad_mv(running()) == pytest.approx(1.5)


def test_calmask_and_post_pairs_turn_off_main_pairs(lane):
    # ratio 3 leaves slices 1..8 on the main stream; calmask keeps slices 1..4 of them
    subset = 0b111111110000
    assert main_group(3) == [1, 2, 3, 4, 5, 6, 7, 8]
    assert lane.pad_mv(running(post=RATIO_3, calmask=subset)) == pytest.approx(0.0)
    assert lane.pad_mv(running(calmask=0xFFF)) == pytest.approx(0.0)
    # calmask on a slice whose post pair is enabled changes nothing
    assert lane.pad_mv(running(post=RATIO_3, calmask=0xF00)) == lane.pad_mv(running(post=RATIO_3))


# COMMON MODE AND COMPARATOR

def test_common_mode_falls_with_enabled_current(lane):
    assert lane.common_mode_mv(parked()) == pytest.approx(700 - 25 * 12 * 0.667 / 2)
    first_subset_15 = running(post=RATIO_15, calmask=0b111111111100)
    assert lane.common_mode_mv(first_subset_15) == pytest.approx(700 - 25 * 4 * 0.667 / 2)


def test_swap_states(lane):
    c = parked(offset=20)
    assert lane.comparator_input_mv(c) == pytest.approx(lane.pad_mv(c))
    assert lane.comparator_input_mv(replace(c, swap=1)) == pytest.approx(-lane.pad_mv(c))
    assert lane.comparator_input_mv(replace(c, swap=2)) == 0.0
    assert lane.comparator_input_mv(replace(c, swap=2, offset=-31)) == 0.0
    with pytest.raises(ValueError):
        lane.comparator_input_mv(replace(c, swap=3))


def test_flip_point_follows_common_mode_and_trim(lane):
    assert lane.flip_point_mv(parked()) == pytest.approx(3.1, abs=0.01)
    assert lane.flip_point_mv(parked(cmptrim=31)) == pytest.approx(3.1 + 39.0, abs=0.01)
    assert lane.flip_point_mv(parked(cmptrim=-16)) == pytest.approx(3.1 - 20.2, abs=0.01)
    # halfway between the parked and the ratio 3 common mode
    assert lane.comparator_offset_mv((599.9 + 633.3) / 2) == pytest.approx((3.1 + 3.3) / 2)
    assert lane.comparator_offset_mv(500.0) == pytest.approx(3.1)
    assert lane.comparator_offset_mv(900.0) == pytest.approx(3.6)


def test_decision_against_flip_point(lane):
    # shorted inputs sit below the +3.1 mV flip point until the trim pulls it under zero
    assert lane.decision(parked(swap=2), noise=False) == 0
    assert lane.decision(parked(swap=2, cmptrim=-3), noise=False) == 1
    assert lane.decision(parked(swap=2, cmptrim=-2), noise=False) == 0
    # pad 2.1 + 16.0 against 3.1 in both swap states
    assert lane.decision(parked(offset=31), noise=False) == 1
    assert lane.decision(parked(offset=31, swap=1), noise=False) == 0


def test_noise_is_seeded_and_sized(lane):
    at_flip = [lane.decision(parked(swap=2, cmptrim=-2)) for _ in range(2000)]
    # flip point 0.575 mV above the shorted inputs with 1 mV rms of noise: 28 % ones
    assert 0.24 < sum(at_flip) / 2000 < 0.32
    again = Lane(params.load(TYPICAL))
    assert [again.decision(parked(swap=2, cmptrim=-2)) for _ in range(2000)] == at_flip
    far_above = [lane.decision(parked(offset=31)) for _ in range(200)]
    assert sum(far_above) == 200


def test_ratio_error(lane):
    assert lane.ratio_error(3, 0) == pytest.approx(0.0)
    # tap code 31 adds 14 mV / 25 ohm to b at ratio 2: a = 6.003, b = 2.001 + 0.56
    expected = (6.003 + 2.561) / (6.003 - 2.561) / 2 - 1
    assert lane.ratio_error(2, 31) == pytest.approx(expected, rel=1e-6)
    assert lane.ratio_error(2, -31) < 0


# FAR END

def test_words_during_wake_and_settle_arrive_inverted(lane):
    word = 0x1234
    assert lane.far_end_word(0, word, idle=1) == word ^ 0xFFFF
    assert lane.far_end_word(0, word, idle=0) == word
    lane.idle_changed(10_000, 0)
    assert lane.far_end_word(12_999, word, idle=0) == word ^ 0xFFFF
    assert lane.far_end_word(13_000, word, idle=0) == word
    lane.half_changed(20_000)
    assert lane.far_end_word(23_500, word, idle=0) == word ^ 0xFFFF
    assert lane.far_end_word(24_000, word, idle=0) == word


# GARBLED OR MISSING INPUT

def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(ValueError):
        params.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(TYPICAL.read_text()[:-40])
    with pytest.raises(ValueError):
        params.load(garbled)

    data = json.loads(TYPICAL.read_text())
    del data["comparator"]["offset_mv"]["parked"]
    lacking = tmp_path / "lacking.json"
    lacking.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Lane(params.load(lacking))

    data = json.loads(TYPICAL.read_text())
    data["timing"] = None
    untimed = tmp_path / "untimed.json"
    untimed.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Lane(params.load(untimed)).far_end_word(0, 0, idle=0)


def test_unknown_configurations_fail(lane):
    with pytest.raises(ValueError):
        lane.pad_mv(parked(post=0b0001))
    with pytest.raises(ValueError):
        lane.pad_mv(replace(parked(), calmask=1))
    with pytest.raises(ValueError):
        lane.pad_mv(parked(offset=32))


# CASE FILES

def test_case_files_hold_their_stated_fault():
    reach = 16.0
    out_of_reach = params.load(CASES / "lane_offset_out_of_reach.json")
    assert abs(out_of_reach.driver.parked_mv["3"]) > reach + 4
    trim = params.load(CASES / "lane_trim_out_of_reach.json")
    assert trim.comparator.offset_mv["parked"] > trim.comparator.trim.at(31) + 4
    tap = params.load(CASES / "lane_tap_out_of_reach.json")
    needed = tap.driver.r_pad_ohm * (sum(tap.driver.main_ma[:2]) - sum(tap.driver.post_ma[:2]))
    assert needed > -tap.driver.tap.at(31) + 3
    for path in CASES.glob("*.json"):
        assert any("not a measurement" in note for note in params.load(path).notes)
