import os
import subprocess
from pathlib import Path

RUN = Path(__file__).resolve().parent.parent / "flow" / "run.sh"

# A stand-in for the stock flow's makefile: it reads the design's config as the stock one does and
# writes the thread settings that the flow's own steps would see, with the design and its word ports
STUB = """include $(DESIGN_CONFIG)

finish:
\t@echo "$$NUM_CORES $$OMP_WAIT_POLICY" > $(WORK_HOME)/threads.txt
\t@echo "$(DESIGN_NAME) $(WORD_PORTS)" > $(WORK_HOME)/design.txt
\t@exit 1
"""


def run_stub(tmp_path, *config, **environment):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir(exist_ok=True)
    (flow_home / "Makefile").write_text(STUB)
    settings = {k: v for k, v in os.environ.items() if k not in ("NUM_CORES", "OMP_WAIT_POLICY")}
    settings.update(environment, FLOW_HOME=str(flow_home))
    return subprocess.run([str(RUN), str(tmp_path / "work"), *config], env=settings, capture_output=True,
                          text=True, timeout=60)


def threads_seen(tmp_path, **environment):
    result = run_stub(tmp_path, **environment)
    assert result.returncode == 1 and "flow failed" in result.stderr
    return (tmp_path / "work" / "threads.txt").read_text().split()


def test_thread_count_is_fixed_whatever_the_environment(tmp_path):
    assert threads_seen(tmp_path, NUM_CORES="16", OMP_WAIT_POLICY="ACTIVE") == ["4", "PASSIVE"]


def test_thread_count_without_the_environment(tmp_path):
    assert threads_seen(tmp_path) == ["4", "PASSIVE"]


# DESIGN CONFIG

def test_lane_config_is_the_default(tmp_path):
    assert run_stub(tmp_path).returncode == 1
    assert (tmp_path / "work" / "design.txt").read_text().split() == ["lane_ctrl", "d[*]"]


def test_pair_config_names_its_own_design_and_word_ports(tmp_path):
    result = run_stub(tmp_path, str(RUN.parent / "pair_config.mk"))
    assert result.returncode == 1 and "flow failed" in result.stderr
    assert (tmp_path / "work" / "design.txt").read_text().split() == ["pair_ctrl", "d0[*]", "d1[*]"]
    assert (tmp_path / "work" / "threads.txt").read_text().split() == ["4", "PASSIVE"]


def test_missing_config_fails(tmp_path):
    result = run_stub(tmp_path, str(tmp_path / "none.mk"))
    assert result.returncode == 2 and "no design config" in result.stderr
    assert not (tmp_path / "work").exists()


def test_earlier_run_is_refused(tmp_path):
    (tmp_path / "work" / "results").mkdir(parents=True)
    result = run_stub(tmp_path)
    assert result.returncode == 1 and "holds an earlier run" in result.stderr
    assert not (tmp_path / "work" / "threads.txt").exists()
