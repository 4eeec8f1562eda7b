#!/usr/bin/env python3

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanedriver.environment import use_project_python  # noqa: E402

use_project_python(__file__)

from tb import run  # noqa: E402

if __name__ == "__main__":
    sys.exit(run.main(["logic"]))
