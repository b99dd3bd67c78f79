#!/usr/bin/env python3
"""Linearity figures from the fire waveforms that benches/linearity.sp writes."""

import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import orcip_measure as measure  # noqa: E402

FIRST_PULSE, LAST_PULSE = 2, 4
POINTS = 9


def counts(folder, vdd):
    found = {}
    for path in glob.glob(os.path.join(folder, "fire_*.txt")):
        current = re.fullmatch(r"fire_(\d+)\.txt", os.path.basename(path))
        if not current:
            raise measure.MeasureError(f"{path}: no current in the name")
        edges = measure.edges_in_file(path, vdd / 2)
        rate = measure.pulse_rate(edges, FIRST_PULSE, LAST_PULSE)
        found[int(current[1]) * 1e-9] = measure.count_of_rate(rate)
    if len(found) != POINTS:
        raise measure.MeasureError(f"{len(found)} currents in {folder}, {POINTS} expected")
    return dict(sorted(found.items()))


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(argv[1])
    points = counts(folder, vdd)
    result = measure.linearity(list(points), list(points.values()))
    for current, count in points.items():
        print(f"n_{current * 1e9:.0f}na = {count:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"offset_lsb = {result['offset_lsb']:.4f}")
    print(f"gain_per_lsb = {result['gain']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_script("rate_fit", main, sys.argv))
