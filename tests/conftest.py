# ------------------------------------------------------------------------------
# conftest.py    Shared fixtures for the measurement tests
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a fresh folder, with its .param lines replaced, and return that folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(name, **params):
        text = (CASES / name).read_text()
        for key, value in params.items():
            text = text.replace(f".param {key}=", f".param {key}={value} unused_{key}=")
        deck = tmp_path / name
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path

    return run
