import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture
def run_post():
    """Run a post module on a case folder as signoff does; returns the process."""

    def run(module, folder, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run(
            [sys.executable, "-m", f"vgameas.{module}", *arguments],
            cwd=ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=60,
        )

    return run
