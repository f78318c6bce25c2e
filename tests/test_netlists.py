# ------------------------------------------------------------------------------
# test_netlists.py    Leaf netlists carry junction areas
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT

LEAVES = ["bias", "integrator1", "integrator2", "comparator", "feedback_dac"]
MOS = re.compile(r"(?im)^x\S+\s.*\b(sg13_lv_nmos|sg13_lv_pmos)\b(.*)$")
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def leaf_text(leaf):
    path = ROOT / "build" / f"{leaf}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists")
    return path.read_text()


def junction_values(leaf, tmp_path):
    """Every MOS of the leaf as ngspice sets it up: (as, ad, ps, pd) of each device."""
    text = leaf_text(leaf)
    header = re.search(r"(?m)^\*\*\.subckt (\S+) (.*)$", text)
    ports = header[2].split()
    body = re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", text).replace("\n.end\n", "\n")
    ties = [f"v{port} {port} 0 1.2" if port.startswith("vdd") else f"r{port} {port} 0 1meg" for port in ports]
    deck = "\n".join([
        f"* {leaf} junction areas",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".lib {MODELS}/cornerRES.lib res_typ", f".lib {MODELS}/cornerCAP.lib cap_typ",
        body, *ties, f"xdut {' '.join(ports)} {header[1]}",
        ".control", "op", "show all : as ad ps pd", ".endc", ".end", ""])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env={"SPICE_USERINIT_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    section = "\n".join(part.split("\n\n")[0] for part in done.stdout.split("PSP103VA")[1:])
    values = {name: [float(word) for line in re.findall(rf"(?m)^\s+{name}\s+(.*)$", section) for word in line.split()]
              for name in ("as", "ad", "ps", "pd")}
    return text, values


@pytest.mark.parametrize("leaf", LEAVES)
def test_no_junction_area_given_by_hand(leaf):
    for model, rest in MOS.findall(leaf_text(leaf)):
        assert not re.search(r"\b(as|ad|ps|pd)\s*=", rest, re.I), f"{leaf}: {model} sets its own junction areas"


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_mos_gets_junction_areas(leaf, tmp_path):
    text, values = junction_values(leaf, tmp_path)
    count = len(MOS.findall(text))
    assert count > 0 or leaf == "bias"
    for name, numbers in values.items():
        assert len(numbers) == count, f"{leaf}: {len(numbers)} devices report {name}, {count} in the netlist"
        assert all(number > 0 for number in numbers), f"{leaf}: a device has {name} = 0"
