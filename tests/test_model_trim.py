# ------------------------------------------------------------------------------
# test_model_trim.py    The trim test program's codes against trim_drift's
# ------------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from measure.trim_drift import trim_codes
from model.run import read_figures

from conftest import ROOT


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path_factory.mktemp("trim") / "model_trim.vvp"
    sources = [ROOT / "model" / "railmeter_model.sv", ROOT / "model" / "model_trim.sv", ROOT / "rtl" / "sinc3_decimator.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


def codes(binary, low, high):
    done = subprocess.run(["vvp", "-n", str(binary), "+phase=codes", f"+low={low!r}", f"+high={high!r}"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = read_figures(done.stdout)
    return int(figures["gain_code"]), int(figures["offset_code"])


@pytest.mark.parametrize("low, high", [
    (0.25, 0.80), (0.2541, 0.8093), (0.2432, 0.7921), (0.2617, 0.7803), (0.2388, 0.8219), (0.30, 0.95), (0.1, 0.2),
])
def test_codes_match_the_python_arithmetic(program, low, high):
    assert codes(program, low, high) == trim_codes(low, high)


def test_falling_density_stops_the_program(program):
    done = subprocess.run(["vvp", "-n", str(program), "+phase=codes", "+low=0.8", "+high=0.25"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
