# ------------------------------------------------------------------------------
# merge_fingers.py    Extracted netlist reduced for long transients
# ------------------------------------------------------------------------------
"""The extracted integrator1 holds each finger group as its own PSP instance and
every dummy as well, three times the schematic's devices, which made the
whole-circuit transients three times slower. Fingers that share all four
terminals, model and length are merged into one instance with summed width,
junction areas and perimeters and the finger count in ng. Transistors and
resistors whose two channel ends are one net carry no current and are dropped.

Coupling capacitors under 1 fF (about 2,300 of 2,800, 6 % of the capacitance)
are moved to vssa at both of their nets. With them in place a conversion cycle
took ten times as long. Every capacitor to vssa and every larger coupling is
kept as extracted.
"""

import collections
import re
import sys

MOS = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
CAPACITOR = re.compile(r"(?i)^(c\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
GROUND = "vssa"
SMALLEST_COUPLING = 1e-15
RESISTOR = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd)\s+(.*)$")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise ValueError(f"unreadable value '{text}'")
    return float(match[1]) * UNITS[match[2].lower()]


def parameters(text):
    values = {}
    for word in text.split():
        name, _, value = word.partition("=")
        values[name.lower()] = value
    return values


def merge(lines):
    groups = collections.OrderedDict()
    grounded = collections.OrderedDict()
    kept, dropped = [], 0
    for line in lines:
        match = CAPACITOR.match(line)
        if match and GROUND not in (match[2], match[3]) and number(match[4]) < SMALLEST_COUPLING:
            for net in (match[2], match[3]):
                grounded[net] = grounded.get(net, 0.0) + number(match[4])
            continue
        match = MOS.match(line)
        if match:
            name, drain, gate, source, bulk, model, rest = match.groups()
            values = parameters(rest)
            if drain == source:
                dropped += 1
                continue
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
            key = (drain, gate, source, bulk, model.lower(), values["l"])
            groups.setdefault(key, []).append(values)
            continue
        match = RESISTOR.match(line)
        if match and match[2] == match[3]:
            dropped += 1
            continue
        kept.append(line)

    merged = []
    for index, ((drain, gate, source, bulk, model, length), fingers) in enumerate(groups.items()):
        total = {key: sum(number(finger.get(key, "0")) for finger in fingers) for key in ("w", "ad", "as", "pd", "ps")}
        count = sum(int(finger.get("ng", "1")) for finger in fingers)
        merged.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length} ng={count}"
                      f" ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g} pre_layout=0")
    kept += [f"Cground{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(grounded.items())]
    return kept, merged, dropped


def main(source_path, target_path):
    text = open(source_path).read()
    lines = text.replace("\n+", " ").split("\n")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        sys.exit(f"{source_path}: expected one subcircuit")
    kept, merged, dropped = merge(lines[starts[0] + 1:ends[0]])
    body = lines[:starts[0] + 1] + kept + merged + lines[ends[0]:]
    open(target_path, "w").write("\n".join(body) + "\n")
    print(f"{target_path}: {len(merged)} transistors, {dropped} dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(*sys.argv[1:])
