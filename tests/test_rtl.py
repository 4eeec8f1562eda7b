import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_controller_synthesises_without_latches():
    result = subprocess.run(["make", "-s", "rtl-check"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    log = (ROOT / "build/rtl/synth.log").read_text()
    assert "Found and reported 0 problems" in log
    assert "latch inferred" not in log.lower()
