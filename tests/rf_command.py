"""python3 -m critra.rf as signoff runs it, for the rf tests."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_command(*arguments, folder=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "critra.rf", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
