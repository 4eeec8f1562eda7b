import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_controllers_synthesise_without_latches():
    result = subprocess.run(["make", "-s", "rtl-check"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    log = (ROOT / "build/rtl/synth.log").read_text()
    assert "latch inferred" not in log.lower()
    # lane_ctrl, then pair_ctrl, each with its own check
    tops = re.findall(r"^=== (\w+) ===$", log, re.MULTILINE)
    assert tops[0] == "lane_ctrl" and tops[-1] == "pair_ctrl", tops
    problems = re.findall(r"Found and reported (\d+) problems", log)
    assert len(problems) >= 2 and set(problems) == {"0"}
