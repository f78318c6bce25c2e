# ------------------------------------------------------------------------------
# test_model_trim.py    The trim test program's codes against the trim law
# ------------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from measure import MeasurementError, trim_design
from model import run

from conftest import ROOT

CASES = [(0.25, 0.80), (0.2541, 0.8093), (0.2432, 0.7921), (0.2617, 0.7803), (0.2388, 0.8219), (0.30, 0.95),
         (0.1, 0.2), (0.2493, 0.7984)]


@pytest.fixture(scope="module", params=[trim_design.BITS])
def program(request, tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp(f"trim{request.param}")
    binary = folder / "model_trim.vvp"
    sources = [ROOT / "model" / "railmeter_model.sv", ROOT / "model" / "model_trim.sv", ROOT / "rtl" / "sinc3_decimator.sv"]
    done = subprocess.run(["iverilog", "-g2012", f"-Pmodel_trim.BITS={request.param}", "-o", str(binary)]
                          + [str(path) for path in sources], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary, run.write_design(folder / "design.params", request.param), request.param


def codes(program, low, high, design=None):
    binary, path, _ = program
    done = subprocess.run(["vvp", "-n", str(binary), "+phase=codes", f"+design={design or path}", f"+low={low!r}",
                           f"+high={high!r}"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = run.read_figures(done.stdout)
    return int(figures["gain_code"]), int(figures["offset_code"])


@pytest.mark.parametrize("low, high", CASES)
def test_codes_match_the_python_law(program, low, high):
    bits = program[2]
    expected = run.design_codes(run.trim_design(bits), low, high)
    if bits == trim_design.BITS:
        assert expected == trim_design.trim_codes(low, high)
    assert codes(program, low, high) == expected


# The designed network's own densities need no trim. A slope that is steeper
# about vcm needs more Rin, and a density that reads high needs less Roff.
@pytest.mark.parametrize("bits", [trim_design.BITS])
@pytest.mark.parametrize("slope, offset", [(1.004, 0.003), (0.996, -0.003)])
def test_codes_move_the_right_way(bits, slope, offset):
    design = run.trim_design(bits)
    middle = 2 ** (bits - 1)
    assert run.design_codes(design, 0.25, 0.80) == (middle, middle)
    low, high = (0.25 + offset + (0.7 - 0.3) * (slope - 1), 0.80 + offset + (1.25 - 0.3) * (slope - 1))
    gain_code, offset_code = run.design_codes(design, low, high)
    assert (gain_code > middle) == (slope > 1) and gain_code != middle
    assert (offset_code < middle) == (offset > 0) and offset_code != middle


def test_no_chains_for_other_widths():
    for bits in (5, 6, 8):
        with pytest.raises(MeasurementError):
            run.trim_design(bits)


def test_falling_density_stops_the_program(program):
    binary, path, _ = program
    done = subprocess.run(["vvp", "-n", str(binary), "+phase=codes", f"+design={path}", "+low=0.8", "+high=0.25"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0


@pytest.mark.parametrize("damage", ["drop", "width", "garble"])
def test_bad_design_file_stops_the_program(program, tmp_path, damage):
    binary, path, bits = program
    lines = path.read_text().splitlines()
    if damage == "drop":
        lines = [line for line in lines if not line.startswith("offset_bit2")]
    elif damage == "width":
        lines = [f"bits {bits + 1}" if line.startswith("bits") else line for line in lines]
    else:
        lines = [line.replace(".", "x", 1) if line.startswith("rdac1") else line for line in lines]
    broken = tmp_path / "broken.params"
    broken.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(binary), "+phase=codes", f"+design={broken}", "+low=0.25", "+high=0.8"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
