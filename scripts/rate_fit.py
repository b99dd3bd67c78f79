#!/usr/bin/env python3
"""Linearity figures from the fire waveforms that benches/linearity.sp writes.

The nine currents run in 6-bit mode, with the keep-alive into SUM. The 8-bit mode differs only
by the keep-alive, gated off while OUT is in its band: a current into the virtual ground that
does not depend on the input. The deck runs 7.5 uA once more in 8-bit mode; the difference of
the two counts there shifts the nine 6-bit counts to the 8-bit ones, which leaves INL as it is
and moves the offset. The 8-bit figures are printed in both LSBs (LSB8 = LSB / 4).
"""

import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import orcip_measure as measure  # noqa: E402

# the period from pulse 2 to 3: over the linearity runs at every corner it agreed with the mean
# period from pulse 2 to 4 within 0.001 %
FIRST_PULSE, LAST_PULSE = 2, 3
POINTS = 9
MODE8_POINT = "fire8_7500.txt"


def count_in(path, vdd):
    return measure.count_of_rate(measure.pulse_rate(measure.edges_in_file(path, vdd / 2), FIRST_PULSE, LAST_PULSE))


def counts(folder, vdd):
    found = {}
    for path in glob.glob(os.path.join(folder, "fire_*.txt")):
        current = re.fullmatch(r"fire_(\d+)\.txt", os.path.basename(path))
        if not current:
            raise measure.MeasureError(f"{path}: no current in the name")
        found[int(current[1]) * 1e-9] = count_in(path, vdd)
    if len(found) != POINTS:
        raise measure.MeasureError(f"{len(found)} currents in {folder}, {POINTS} expected")
    return dict(sorted(found.items()))


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(argv[1])
    points = counts(folder, vdd)
    result = measure.linearity(list(points), list(points.values()))
    if 7.5e-6 not in points:
        raise measure.MeasureError("no 6-bit point at 7.5 uA to compare the 8-bit one with")
    shift = count_in(os.path.join(folder, MODE8_POINT), vdd) - points[7.5e-6]
    result8 = measure.linearity(list(points), [count + shift for count in points.values()])
    for current, count in points.items():
        print(f"n_{current * 1e9:.0f}na = {count:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"offset_lsb = {result['offset_lsb']:.4f}")
    print(f"gain_per_lsb = {result['gain']:.5f}")
    print(f"mode8_shift_lsb = {shift:.4f}")
    print(f"inl8_lsb8 = {4 * result8['inl_lsb']:.4f}")
    print(f"offset8_lsb8 = {4 * result8['offset_lsb']:.4f}")
    print(f"inl8_lsb = {result8['inl_lsb']:.4f}")
    print(f"offset8_lsb = {result8['offset_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_script("rate_fit", main, sys.argv))
