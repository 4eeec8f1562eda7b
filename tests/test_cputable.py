import pytest

from lanedriver import cputable


def write_run(folder, bench, point, text):
    log = folder / "spec" / bench / point / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


@pytest.fixture
def run_folder(tmp_path):
    write_run(tmp_path, "lane", "tt", "lane: simulating\nbit_errors = 0\ncpu_seconds_bench = 812.4\n")
    write_run(tmp_path, "lane", "ss_wirescale_2.0", "cpu_seconds_bench = 900\n")
    write_run(tmp_path, "blocks", "ff", "cpu_seconds_bench = 30.0\n")
    write_run(tmp_path / "faults" / "back_termination", "calibration", "tt", "cpu_seconds_bench = 65.5\n")
    return tmp_path


def test_known_runs_and_totals(run_folder):
    runs = cputable.read_runs(run_folder)
    by_key = {(run.fault, run.bench, run.point): run.cpu for run in runs}
    assert by_key == {("", "lane", "tt"): 812.4, ("", "lane", "ss_wirescale_2.0"): 900.0, ("", "blocks", "ff"): 30.0,
                      ("back_termination", "calibration", "tt"): 65.5}
    lines = cputable.table(runs, tests=87.0)
    assert "| lane | 1712 |" in lines
    assert "| fault reruns of calibration | 66 |" in lines
    assert "| tests | 87 |" in lines
    assert lines[-1] == "| total | 1895 |"
    # Largest bench first
    benches = [line for line in lines if line.startswith("| lane |") or line.startswith("| blocks |")]
    assert benches == ["| lane | 1712 |", "| blocks | 30 |"]


def test_the_last_cpu_line_counts(tmp_path):
    write_run(tmp_path, "pair", "tt", "cpu_seconds_bench = 10\ncpu_seconds_bench = 20\n")
    assert cputable.read_runs(tmp_path)[0].cpu == 20.0


def test_a_run_without_its_cpu_line_is_named_and_left_out(tmp_path):
    write_run(tmp_path, "lane", "tt", "cpu_seconds_bench = 100\n")
    write_run(tmp_path, "pair", "tt", "pair: the deck failed\n")
    lines = cputable.table(cputable.read_runs(tmp_path))
    assert "| sign-off | pair | tt | not printed |" in lines
    assert lines[-2] == "| total | 100 |"
    assert lines[-1].startswith("\n1 runs ended without")


@pytest.mark.parametrize("text", ["cpu_seconds_bench = fast\n", "cpu_seconds_bench = -3\n", "cpu_seconds_bench = nan\n"])
def test_a_garbled_cpu_line_fails(tmp_path, text):
    write_run(tmp_path, "lane", "tt", text)
    with pytest.raises(ValueError):
        cputable.read_runs(tmp_path)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cputable.read_runs(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        cputable.read_runs(tmp_path)


def test_tests_cpu_line(tmp_path):
    log = tmp_path / "test.log"
    log.write_text("....\ntests CPU time: 87 s\n858 passed in 212.12s\n")
    assert cputable.tests_cpu(log) == 87.0
    log.write_text("858 passed\n")
    with pytest.raises(ValueError):
        cputable.tests_cpu(log)


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    assert cputable.main([str(tmp_path / "nothing")]) == 1
    assert "cputable:" in capsys.readouterr().err
