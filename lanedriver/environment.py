import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
NEEDED = ("numpy", "matplotlib", "cocotb")


def use_project_python(script):
    """Restart a bench script under the project's environment when this Python lacks its packages."""
    missing = [name for name in NEEDED if importlib.util.find_spec(name) is None]
    if not missing:
        return
    if not PROJECT_PYTHON.exists() or Path(sys.executable) == PROJECT_PYTHON:
        raise SystemExit(f"{script}: {', '.join(missing)} missing; run `make setup` first")
    os.execv(PROJECT_PYTHON, [str(PROJECT_PYTHON), str(script), *sys.argv[1:]])
