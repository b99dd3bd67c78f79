#!/usr/bin/env python3
"""Merges the fingers of each transistor in a Magic netlist into one multi-finger device.

Magic extracts every finger of a drawn transistor as a device of its own, and the kit's PSP
model then costs the whole-core transients about three times their schematic CPU. Fingers in
parallel (same model, length, gate, bulk and the same two channel nets in either order) become
one device with the summed width, ng = their count, and each channel net's own junction area
and perimeter summed. Dummies with all four terminals on one net are dropped. Capacitors,
resistors and every other line pass unchanged. Usage: merge_fingers.py IN OUT
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    """The netlist can't be merged."""


def value(text):
    """A SPICE number with an optional scale letter (no meg)."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found[1]) * SCALE[found[2]]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of a MOS line."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"a parameter without a value: {line.strip()}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for needed in ("w", "l"):
        if needed not in parameters:
            raise NetlistError(f"no {needed} in: {line.strip()}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(lines):
    """The merged netlist as lines: each group of parallel fingers where its first finger stood."""
    out, groups = [], {}
    for line in lines:
        mos = parse_mos(line) if line[:1] in "Xx" else None
        if mos is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = mos
        if drain == gate == source == bulk:
            continue
        first, second = sorted((drain, source))
        key = (model, round(value(parameters["l"]) * 1e9), gate, bulk, first, second)
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0, "area": {first: 0.0, second: 0.0},
                           "perimeter": {first: 0.0, second: 0.0}, "l": parameters["l"], "rest": {}}
            out.append(key)
        group = groups[key]
        group["w"] += value(parameters["w"])
        group["ng"] += int(value(parameters.get("ng", "1")))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += value(parameters.get(area, "0"))
            group["perimeter"][net] += value(parameters.get(perimeter, "0"))
        group["rest"].update({k: v for k, v in parameters.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m")})
        if value(parameters.get("m", "1")) != 1:
            raise NetlistError(f"{name}: m is not 1")
    text = []
    for index, item in enumerate(out):
        if index == 1:
            text.append("* fingers in parallel merged by scripts/merge_fingers.py\n")
        if isinstance(item, str):
            text.append(item)
            continue
        model, _, gate, bulk, first, second = item
        group = groups[item]
        rest = "".join(f" {k}={v}" for k, v in sorted(group["rest"].items()))
        text.append(f"{group['name']} {first} {gate} {second} {bulk} {model} ad={group['area'][first]:.6g} "
                    f"pd={group['perimeter'][first]:.6g} as={group['area'][second]:.6g} "
                    f"ps={group['perimeter'][second]:.6g} w={group['w']:.6g} l={group['l']} ng={group['ng']}{rest}\n")
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    try:
        lines = open(argv[1]).readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as file:
        file.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
