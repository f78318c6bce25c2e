# ------------------------------------------------------------------------------
# saturation.py    Saturation margin of every analog transistor
# ------------------------------------------------------------------------------
"""Smallest margin above the saturation voltage in each analog leaf.

The leaves' devices are read from the simulated netlist by their nets, so the
schematics and the extracted integrator1 (whose devices are renumbered and may
have drain and source swapped) are treated alike. The margin is |vds| - vdss of
the PSP model at the loop fixture's operating point.
"""

import pathlib
import re
import subprocess

from measure import MeasurementError, command, ngspice_failed, signoff_environment
from measure.trim_drift import fixture_head


# leaf, its instance in the loop fixture, figure
LEAVES = (
    ("integrator1", "xintegrator1", "ota1_margin_mv"),
    ("integrator2", "xintegrator2", "ota2_margin_mv"),
    ("bias",        "xbias",        "bias_margin_mv"),
)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Gates on these nets belong to the trim switches and their drivers, which are
# switched fully on or off and never biased in saturation.
DIGITAL_GATES = re.compile(r"^(trim_|gain_|offset_)")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_subcircuits(text):
    """{subcircuit: [(instance, drain, gate, source, model)]} for every MOS instance."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"unnamed subcircuit: '{line}'")
            current = words[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            models = [word.lower() for word in words[5:6]]
            if models and models[0] in MOS_MODELS:
                name, drain, gate, source = (word.lower() for word in words[:4])
                subcircuits[current].append((name, drain, gate, source, models[0]))
    return subcircuits


def must_saturate(device):
    """Analog devices only: no switch or driver, and no diode, which is saturated by its connection."""
    _, drain, gate, source, _ = device
    return not DIGITAL_GATES.match(gate) and gate not in (drain, source)


def probes(subcircuits):
    """[(leaf, ngspice device name)] of the devices that must be saturated, in every leaf."""
    chosen = []
    for leaf, instance, _ in LEAVES:
        if leaf not in subcircuits:
            raise MeasurementError(f"the netlist holds no subcircuit {leaf}")
        devices = [device for device in subcircuits[leaf] if must_saturate(device)]
        if not devices:
            raise MeasurementError(f"{leaf} has no transistor that must be saturated")
        chosen += [(leaf, f"n.{instance}.{name}.n{model}") for name, _, _, _, model in devices]
    return chosen


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def deck(header, netlist, devices):
    # One vector pair for each device, so that a failed lookup leaves a name
    # unset and cannot reuse the previous device's value.
    lines = fixture_head("saturation: operating point of the loop fixture", header, netlist) + ["op"]
    for index, (_, device) in enumerate(devices):
        lines += [
            f"let vds{index} = @{device}[vds]",
            f"let vdss{index} = @{device}[vdss]",
            f'echo "probe {device} $&vds{index} $&vdss{index}"',
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def read_probes(text, devices):
    """{device: margin in mV} from the probe lines, for exactly the devices asked."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "probe":
            continue
        try:
            name, vds, vdss = words[1], float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise MeasurementError(f"unreadable probe line '{line}'") from None
        if vds != vds or vdss != vdss:
            raise MeasurementError(f"{name}: operating point is not a number")
        values[name] = 1000 * (abs(vds) - vdss)
    missing = [device for _, device in devices if device not in values]
    if missing:
        raise MeasurementError(f"no operating point for {', '.join(missing[:3])}")
    return values


def smallest(margins, devices):
    """{leaf: (margin in mV, device)}, the smallest margin of each leaf."""
    worst = {}
    for leaf, device in devices:
        if leaf not in worst or margins[device] < worst[leaf][0]:
            worst[leaf] = (margins[device], device)
    return worst


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv):
    header, netlist, folder = signoff_environment()
    netlist_text = pathlib.Path(netlist).read_text()

    devices = probes(read_subcircuits(netlist_text))
    (folder / "saturation.sp").write_text(deck(header, netlist, devices))
    done = subprocess.run(["ngspice", "-b", "saturation.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "saturation.log").write_text(output)
    if ngspice_failed(done.returncode, output):
        raise MeasurementError("ngspice failed on saturation.sp, see saturation.log")

    margins = read_probes(output, devices)
    worst = smallest(margins, devices)
    for leaf, _, figure in LEAVES:
        margin, device = worst[leaf]
        print(f"smallest margin in {leaf}: {device}")
        print(f"{figure} = {margin:.2f}")


if __name__ == "__main__":
    command(main, "saturation")
