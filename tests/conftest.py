import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


@pytest.fixture
def ngspice():
    """Run an ngspice deck in a folder of its own; a missing ngspice fails."""
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"

    def run(deck, folder):
        result = subprocess.run([executable, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stdout + result.stderr
        return result.stdout
    return run
