#!/usr/bin/env python3
"""Types out the 57 reference units of spice/orcip_packet.spice: 42 base units and trim groups of 1, 2, 4 and 8.

Run with --check to compare the lines with the cell file."""

import sys

UNIT = "cap_cmim w=5.11u l=5.11u"
GROUPS = ((0, 42, "{:02d}"), (1, 1, "{}"), (2, 2, "{}"), (3, 4, "{}"), (4, 8, "{}"))


def lines():
    return [f"xc{group}_{form.format(index)} TOP bot{group} {UNIT}" for group, count, form in GROUPS for index in range(1, count + 1)]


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
