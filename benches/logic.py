#!/usr/bin/env python3

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
sys.path.insert(0, str(ROOT))

try:
    from tb import run
except ModuleNotFoundError:
    # cocotb lives in the project's environment; a bare python3 hands over to it
    if VENV_PYTHON.exists() and Path(sys.executable) != VENV_PYTHON:
        os.execv(VENV_PYTHON, [str(VENV_PYTHON), __file__, *sys.argv[1:]])
    raise

if __name__ == "__main__":
    sys.exit(run.main(["logic"]))
