import re
from pathlib import Path

from lanedriver import crossed

DECK = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "driver_tb.sp"
TAGS = ("1", "15", "2", "3")


def control():
    text = DECK.read_text()
    return text[text.index(".control"):]


def block_before(text, marker):
    """Lines from the last reset before marker up to marker."""
    end = text.index(marker)
    return text[text.rindex("reset", 0, end):end]


def test_negative_codes_come_from_a_sign_bit_sweep():
    text = control()
    for tag in TAGS:
        block = block_before(text, f"set offneg{tag} =")
        assert "dc voff5 0 $supply $signstep" in block, tag
        assert "\nop\n" not in block, tag
        assert f"set offneg{tag} = $&tmp" in text


def test_sweep_starts_at_code_plus_31():
    text = control()
    for tag in TAGS:
        start = text.index(f"set offpos{tag} =")
        sweep = text.index("dc voff5", start)
        between = text[start:sweep]
        assert "alterparam offc=31" in between, tag
        assert "alterparam offc=-31" not in between, tag


def test_sweep_ends_at_vdd_or_reports_an_error():
    text = control()
    assert text.count("echo Error: sign bit sweep stopped short of vdd") == len(TAGS)
    assert "set supply = $&tmp" in text[:text.index("dc voff5")]
    assert re.search(r"let tmp = v\(vdd\)/7\s+set signstep = \$&tmp", text)


def test_sweep_error_fails_the_run():
    log = crossed.read_log("offset_reach_neg_ratio3_mv = -4.1e+01\nError: sign bit sweep stopped short of vdd\n")
    assert log.errors == ["Error: sign bit sweep stopped short of vdd"]


def test_sweep_error_fails_the_verdict():
    log = crossed.read_log("Error: sign bit sweep stopped short of vdd\n")
    verdict = crossed.judge("driver_tb", crossed.CASES[0], log, 0)
    assert not verdict.passed
    assert any("sign bit sweep" in failure for failure in verdict.failures)
