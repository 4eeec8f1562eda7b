import os
import subprocess
from pathlib import Path

RUN = Path(__file__).resolve().parent.parent / "flow" / "run.sh"

# A stand-in for the stock flow's makefile: it reads the design's config as the stock one does and
# writes the thread settings that the flow's own steps would see
STUB = """include $(DESIGN_CONFIG)

finish:
\t@echo "$$NUM_CORES $$OMP_WAIT_POLICY" > $(WORK_HOME)/threads.txt
\t@exit 1
"""


def threads_seen(tmp_path, **environment):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(STUB)
    settings = {k: v for k, v in os.environ.items() if k not in ("NUM_CORES", "OMP_WAIT_POLICY")}
    settings.update(environment, FLOW_HOME=str(flow_home))
    result = subprocess.run([str(RUN), str(tmp_path / "work")], env=settings, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1 and "flow failed" in result.stderr
    return (tmp_path / "work" / "threads.txt").read_text().split()


def test_thread_count_is_fixed_whatever_the_environment(tmp_path):
    assert threads_seen(tmp_path, NUM_CORES="16", OMP_WAIT_POLICY="ACTIVE") == ["4", "PASSIVE"]


def test_thread_count_without_the_environment(tmp_path):
    assert threads_seen(tmp_path) == ["4", "PASSIVE"]
