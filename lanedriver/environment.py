import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
NEEDED = ("numpy", "matplotlib", "cocotb")


def use_project_python(script):
    """Restart a bench script under the project's environment when this Python lacks its packages.

    The bench and every process it starts get one BLAS thread unless told otherwise.
    """
    # Idle OpenBLAS threads spin between calls, which made the model steps of a lane run cost two to
    # five times their single-thread CPU time on a loaded machine. It must be set before numpy is imported.
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    missing = [name for name in NEEDED if importlib.util.find_spec(name) is None]
    if not missing:
        return
    if not PROJECT_PYTHON.exists() or Path(sys.executable) == PROJECT_PYTHON:
        raise SystemExit(f"{script}: {', '.join(missing)} missing; run `make setup` first")
    os.execv(PROJECT_PYTHON, [str(PROJECT_PYTHON), str(script), *sys.argv[1:]])
