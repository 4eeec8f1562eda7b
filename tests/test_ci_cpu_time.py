import re
import subprocess
from pathlib import Path

CI = Path(__file__).parent.parent / ".ci" / "run"
BURN = 'python3 -c "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}: pass"'


def cpu_section():
    """The CPU time part of the CI script, from its heading to its trap."""
    text = CI.read_text()
    match = re.search(r"(?ms)^# CPU TIME\n.*?^trap cpu_time EXIT\n", text)
    assert match, "no CPU TIME section in .ci/run"
    return match.group(0)


def run_ci_part(tmp_path, body):
    script = tmp_path / "ci.sh"
    script.write_text("set -euo pipefail\n" + cpu_section() + body)
    return subprocess.run(["bash", str(script)], cwd=tmp_path, capture_output=True, text=True, timeout=60)


def test_cpu_time_counts_waited_children_and_keeps_the_exit_status(tmp_path):
    body = BURN.format(seconds=2.5) + " &\nchild=$!\n" + BURN.format(seconds=1.5) + " | cat\nwait $child\nexit 3\n"
    result = run_ci_part(tmp_path, body)
    assert result.returncode == 3
    match = re.fullmatch(r"CI CPU time: (\d+) s \(user (\d+) s, system (\d+) s\), wall (\d+) s",
                         result.stdout.strip().splitlines()[-1])
    assert match, result.stdout
    total, user, system, wall = map(int, match.groups())
    assert 4 <= total <= 6
    assert abs(user + system - total) <= 1
    assert wall >= 2


def test_cpu_time_without_children_is_near_zero(tmp_path):
    result = run_ci_part(tmp_path, "exit 0\n")
    assert result.returncode == 0
    assert re.fullmatch(r"CI CPU time: 0 s \(user 0 s, system 0 s\), wall \d+ s", result.stdout.strip())


def test_unreadable_times_file_is_reported_and_keeps_the_exit_status(tmp_path):
    (tmp_path / "build" / "ci-times.txt").mkdir(parents=True)
    result = run_ci_part(tmp_path, "exit 4\n")
    assert result.returncode == 4
    assert "CI CPU time:" not in result.stdout
    assert "CI CPU time: not read" in result.stderr
