import pytest

from lanedriver import pairrecord

CASES = {case.name: case for case in pairrecord.CASES}


def run(root, name, figures, tail=""):
    folder = root / name / "spec" / "pair" / "ss"
    folder.mkdir(parents=True)
    lines = ["pair: ratio 2, 20 words"] + [f"{key} = {value:g}" for key, value in figures.items()]
    (folder / "command.log").write_text("\n".join(lines + ([tail] if tail else [])) + "\n")
    return root / name


def full(**changes):
    figures = {name: 1.0 for name, _, _ in pairrecord.RUN_COLUMNS}
    figures.update(lane0_bits_checked=269, lane1_bits_checked=269, lane0_eye_height_mv=51.23, skew_ps=-1.234)
    figures.update(changes)
    return figures


def test_crossings_and_variants_are_set_through_signoff():
    assert CASES["ss_low_passives"].command() == ["signoff", "sim", "signoff/lane.toml", "pair", "--corner", "ss",
                                                  "--at", "rscale=0.85", "--at", "cscale=0.85"]
    assert CASES["ff_hot_low"].command()[-4:] == ["--at", "temp=125", "--at", "vdd=0.665"]
    assert CASES["ss_wire2"].command()[-2:] == ["--at", "wirescale=2"]
    assert CASES["ss_wake"].command()[-2:] == ["--at", "wake=1"]
    assert {case.corner for case in pairrecord.CASES} == {"ss", "ff"}


def test_a_complete_run_is_tabulated(tmp_path):
    figures, reason = pairrecord.outcome(CASES["ss"], run(tmp_path, "ss", full()))
    assert reason is None
    lines = pairrecord.table([CASES["ss"]], {"ss": (figures, None)}, pairrecord.RUN_COLUMNS)
    assert "51.2" in lines[1] and "-1.23" in lines[1] and " 269 " in lines[1]


def test_a_run_missing_a_figure_fails_with_its_reason(tmp_path):
    figures = full()
    del figures["skew_ps"]
    result = pairrecord.outcome(CASES["ss"], run(tmp_path, "ss", figures, tail="pair: no skew or crosstalk"))
    assert result[0] is None and "no skew or crosstalk" in result[1] and "skew_ps" in result[1]


def test_the_wake_run_needs_its_own_figures(tmp_path):
    wake = {name: 2.0 for name, _, _ in pairrecord.WAKE_COLUMNS}
    assert pairrecord.outcome(CASES["ss_wake"], run(tmp_path, "wake", wake))[1] is None
    assert pairrecord.outcome(CASES["ss"], run(tmp_path, "plain", wake))[0] is None


def test_no_run_folder_or_two_fail(tmp_path):
    assert "0 pair run folders" in pairrecord.outcome(CASES["ss"], tmp_path)[1]
    root = run(tmp_path, "ss", full())
    (root / "spec" / "pair" / "ss_x").mkdir()
    (root / "spec" / "pair" / "ss_x" / "command.log").write_text("")
    assert "2 pair run folders" in pairrecord.outcome(CASES["ss"], root)[1]


def test_report_counts_failures(tmp_path):
    outcomes = {"ss": pairrecord.outcome(CASES["ss"], run(tmp_path, "ss", full())),
                "ff": (None, "ngspice failed"),
                "ss_wake": ({name: 0.0 for name, _, _ in pairrecord.WAKE_COLUMNS}, None)}
    lines = pairrecord.report(outcomes, "a test", [CASES["ss"], CASES["ff"], CASES["ss_wake"]])
    assert any(line.startswith("ff") and "failed: ngspice failed" in line for line in lines)
    assert lines[-1] == "2 of 3 runs gave every figure; failed: ff."
    assert "WAKE" in lines


def test_unknown_case_is_refused():
    with pytest.raises(SystemExit):
        pairrecord.main(["--case", "tt_cold"])


def test_collect_writes_the_file_from_runs_already_made(tmp_path):
    runs = tmp_path / "runs"
    run(runs, "ss", full(lane0_eye_height_mv=47.5))
    out = tmp_path / "pair.txt"
    assert pairrecord.main(["--folder", str(runs), "--case", "ss", "--collect", "runs of commit abc1234",
                            "--out", str(out)]) == 0
    text = out.read_text()
    assert "from runs of commit abc1234." in text and "47.5" in text


def test_collect_of_a_missing_run_fails(tmp_path):
    runs = tmp_path / "runs"
    run(runs, "ss", full())
    out = tmp_path / "pair.txt"
    assert pairrecord.main(["--folder", str(runs), "--case", "ss", "--case", "ff", "--collect", "x",
                            "--out", str(out)]) == 1
    assert "0 pair run folders" in out.read_text() and "failed: ff." in out.read_text()
    with pytest.raises(SystemExit):
        pairrecord.main(["--folder", str(tmp_path / "none"), "--collect", "x", "--out", str(out)])
