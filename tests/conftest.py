# =============================================================================
# conftest.py  shared fixtures for the measurement tests
# =============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def simulate(tmp_path):
    """Run one case deck in ngspice and return the raw file it wrote."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(case):
        deck = tmp_path / f"{case}.sp"
        shutil.copy(CASES / f"{case}.sp", deck)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        raw = tmp_path / "case.raw"
        assert raw.is_file()
        return raw

    return run
