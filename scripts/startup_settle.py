#!/usr/bin/env python3
"""Start-up settling from the fire waveform that benches/startup.sp writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import orcip_measure as measure  # noqa: E402

RAMP_S = 10e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    edges = measure.edges_in_file(os.path.join(folder, "fire.txt"), vdd / 2)
    settle = measure.settle_time(edges, RAMP_S)
    final = measure.final_period(edges)
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"final_period_ns = {final * 1e9:.2f}")
    print(f"pulses = {len(edges)}")
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_script("startup_settle", main))
