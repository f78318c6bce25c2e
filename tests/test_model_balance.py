# ------------------------------------------------------------------------------
# test_model_balance.py    Static balance and parameter file of the model
# ------------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from measure.trim import balance_density
from model.run import read_figures

from conftest import CASES, ROOT

PERIOD = 125e-9


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = float(words[1])
    return values


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path_factory.mktemp("balance") / "model_balance.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "railmeter_model.sv"),
                           str(CASES / "model_balance.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


def run(binary, parameters, **plusargs):
    arguments = [f"+parameters={parameters}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    return subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True, timeout=300)


def closed_form(values, rail, gain_code, offset_code):
    """D = I0 / (I0 - I1) of the fixture's servo currents, sum1 at vcm + ota1_offset."""
    rin = values["rin_zero"] + sum(values[f"rin_bit{n}"] for n in range(6) if gain_code >> n & 1)
    roff = values["roff_zero"] + sum(values[f"roff_bit{n}"] for n in range(6) if offset_code >> n & 1)
    summing = values["vcm"] + values["ota1_offset"]

    def servo(dac1):
        return -((rail - summing) / rin + (dac1 - summing) / values["rdac1"] - summing / roff + values["leak1"])

    return balance_density(servo(values["dac1_high"]), servo(values["dac1_low"]))


# Known answer
@pytest.mark.parametrize("rail, gain_code, offset_code", [(0.7, 41, 23), (1.25, 17, 50)])
def test_long_count_meets_the_closed_form(program, rail, gain_code, offset_code):
    path = CASES / "model_balance.params"
    values = read_parameters(path)
    done = run(program, path, rail=rail, gain_code=gain_code, offset_code=offset_code, count=16384)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = read_figures(done.stdout)

    # the count's end states taken out with C1, a few 1e-5 at this length
    step = (values["dac1_high"] - values["dac1_low"]) / values["rdac1"]
    change = figures["out1_end"] - figures["out1_start"]
    density = figures["ones"] / figures["count"] - values["c1"] * change / (PERIOD * figures["count"] * step)
    assert density == pytest.approx(closed_form(values, rail, gain_code, offset_code), abs=1e-4)


def test_balance_follows_the_offset_code(program):
    path = CASES / "model_balance.params"
    low, high = (read_figures(run(program, path, rail=0.95, offset_code=code, count=2048).stdout)["ones"]
                 for code in (0, 63))
    assert low < high


# Bad parameter files
@pytest.mark.parametrize("change", ["drop", "unknown", "garbled", "twice", "trailing"])
def test_bad_parameter_file_stops_the_run(program, tmp_path, change):
    lines = (CASES / "model_balance.params").read_text().splitlines()
    index = next(n for n, line in enumerate(lines) if line.startswith("rdac1"))
    if change == "drop":
        del lines[index]
    elif change == "unknown":
        lines.append("rdac2 72.6e3")
    elif change == "garbled":
        lines[index] = "rdac1 72.6k0hm"
    elif change == "twice":
        lines.append(lines[index])
    else:
        lines[index] += " 5"
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    done = run(program, path, rail=0.95, count=64)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
