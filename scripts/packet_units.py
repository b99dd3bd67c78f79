#!/usr/bin/env python3
"""Types out the reference units of spice/orcip_packet.spice: 42 base units, the small
units of TRIM0 and TRIM1 (a quarter and a half of a 40 fF unit's weight), and trim groups of 1,
2, 4 and 8 units of 40 fF.

Run with --check to compare the lines with the cell file."""

import sys

UNIT = "cap_cmim w=5.11u l=5.11u"
# (instance prefix, bottom-plate net, count, index format, device)
GROUPS = (
    ("xcb", "botb", 42, "{:02d}", UNIT),
    ("xc0", "bot0", 1, "{}", "cap_cmim w=2.48u l=2.48u"),
    ("xc1", "bot1", 1, "{}", "cap_cmim w=3.58u l=3.58u"),
    ("xc2", "bot2", 1, "{}", UNIT),
    ("xc3", "bot3", 2, "{}", UNIT),
    ("xc4", "bot4", 4, "{}", UNIT),
    ("xc5", "bot5", 8, "{}", UNIT),
)


def lines():
    return [f"{prefix}_{form.format(index)} TOP {net} {device}"
            for prefix, net, count, form, device in GROUPS for index in range(1, count + 1)]


def main(argv):
    if argv[1:] == ["--check"]:
        cell = open(sys.path[0] + "/../spice/orcip_packet.spice").read().splitlines()
        found = [line for line in cell if line.startswith("xc") and " TOP bot" in line]
        if found != lines():
            print("spice/orcip_packet.spice: the reference units differ from scripts/packet_units.py", file=sys.stderr)
            return 1
        return 0
    print("\n".join(lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
