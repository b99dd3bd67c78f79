#!/usr/bin/env python3
"""Trim search at 27 C on the whole core in 8-bit mode, then the counts at 7.5 uA at the row's
temperature in both modes.

The trim is chosen once per die at 27 C, in 8-bit mode, whose gain row (1.5 LSB of 31.25 nA,
0.625 %) is the tighter one; the 6-bit mode keeps that trim, with the keep-alive's current on
top. Runs under signoff as a command bench: the models come from $SIGNOFF_HEADER and the cells
from $SIGNOFF_NETLIST. Only figures go to standard output; each simulation's deck and log stay
in $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import orcip_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_TEMP = 27.0
INPUT_A = 7.5e-6
MID_CODE = 32
BASE_SHARE, STEP_SHARE = 0.84, 0.005   # the packet at code c is (0.84 + 0.005 c) of its mid value
# From pulse 2 on the period is steady: over 82 gain runs at every corner and temperature, the
# period from pulse 2 to 3 agreed with the mean from pulses 3 to 8 within 0.004 % (0.01 LSB8).
FIRST_PULSE, LAST_PULSE = 2, 3
CODES = range(64)
FULL_COUNT8 = 4 * measure.FULL_COUNT   # 240 at 7.5 uA in 8-bit mode
OUT_START_V, VTH_V, CF_MAX_F = 0.6, 0.5, 8.8e-12   # OUT's start, 0.1 V above VTH, and Cf at the +10 % MIM corner
Q_MAX_C = 2.27e-12   # the largest packet: mid code at the +10 % MIM corner with +3 % of systematic error


def deck(header, netlist, code, temp, stop, current_a, mode8, out_start=OUT_START_V):
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    if f".temp {temp:g}" not in header:
        raise measure.MeasureError("the header sets no temperature")
    return f"""* Orcip core at {current_a * 1e6:g} uA, trim {code}, {'8' if mode8 else '6'}-bit mode, {temp:g} C
{header}
.include "{netlist}"
.include "{ROOT}/benches/include/conditions.spice"
.include "{ROOT}/spice/orcip_core.spice"
.param iin={current_a:g} trim={code} mode8={1 if mode8 else 0}
xcore vdd vss ibias vcm vrst vref vth iin vss mode8_static trim0 trim1 trim2 trim3 trim4 trim5 fire out orcip_core
.ic v(out)={out_start:g} v(iin)=0.55
.save v(fire)
.control
tran 2n {stop:g} 0 1n
wrdata fire.txt v(fire)
.endc
.end
"""


def stop_time(current_a, last, out_start=OUT_START_V):
    """A run long enough for pulse `last` with the largest packet and Cf: OUT's fall to VTH,
    then last - 1 periods, then 0.3 pC and 0.3 us of margin."""
    return ((out_start - VTH_V) * CF_MAX_F + (last - 1) * Q_MAX_C + 0.3e-12) / current_a + 0.3e-6


def count_at(code, temp, folder, header, netlist, vdd, mode8=True, current_a=INPUT_A,
             first=FIRST_PULSE, last=LAST_PULSE, out_start=OUT_START_V):
    """N in 6-bit LSB (pulse rate x 16 us) of the core at one current, trim code, mode and
    temperature, from pulses first to last after OUT starts at out_start."""
    run = os.path.join(folder, f"core_{current_a * 1e9:.0f}na_trim{code}_{'8' if mode8 else '6'}bit_{temp:g}C")
    os.makedirs(run, exist_ok=True)
    stop = stop_time(current_a, last, out_start)
    with open(os.path.join(run, "core.sp"), "w") as file:
        file.write(deck(header, netlist, code, temp, stop, current_a, mode8, out_start))
    with open(os.path.join(run, "core.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "core.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(run, "core.log")).read()
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|aborted", text):
        raise measure.MeasureError(f"ngspice failed for trim {code} at {temp:g} C; see {run}/core.log")
    edges = measure.edges_in_file(os.path.join(run, "fire.txt"), vdd / 2)
    return measure.count_of_rate(measure.pulse_rate(edges, first, last))


def computed_code(count8_mid):
    """The code that N8 at mid code asks for: N scales as 1 / (0.84 + 0.005 code)."""
    ideal = ((BASE_SHARE + STEP_SHARE * MID_CODE) * count8_mid / FULL_COUNT8 - BASE_SHARE) / STEP_SHARE
    return min(max(round(ideal), CODES[0]), CODES[-1])


def choose(counts8):
    """The code whose N8 lies nearest 240; on a tie, the lower code."""
    if not counts8:
        raise measure.MeasureError("no trim code was measured")
    return min(counts8, key=lambda code: (abs(counts8[code] - FULL_COUNT8), code))


def search(count8_of):
    """Mid code, the computed code, then its neighbour on the side of 240. Returns {code: N8}."""
    counts = {MID_CODE: count8_of(MID_CODE)}
    code = computed_code(counts[MID_CODE])
    if code not in counts:
        counts[code] = count8_of(code)
    # Too many pulses want more charge a packet, so a higher code.
    neighbour = code + (1 if counts[code] > FULL_COUNT8 else -1)
    if neighbour in CODES and neighbour not in counts:
        counts[neighbour] = count8_of(neighbour)
    return counts


def main():
    folder, vdd, temp = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    header, netlist = open(os.environ["SIGNOFF_HEADER"]).read(), os.environ["SIGNOFF_NETLIST"]

    def count8_of(code, at=TRIM_TEMP):
        return 4 * count_at(code, at, folder, header, netlist, vdd, mode8=True)

    counts8 = search(count8_of)
    code = choose(counts8)
    at_trim = abs(temp - TRIM_TEMP) < 0.01
    count8 = counts8[code] if at_trim else count8_of(code, temp)
    count6 = count_at(code, temp, folder, header, netlist, vdd, mode8=False)
    print(f"untrimmed_n8 = {counts8[MID_CODE]:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_residual_pct = {100 * (counts8[code] / FULL_COUNT8 - 1):.4f}")
    print(f"n_at_temp = {count6:.4f}")
    print(f"gain_error_lsb = {abs(count6 - measure.FULL_COUNT):.4f}")
    print(f"n8_at_temp = {count8:.4f}")
    print(f"gain_error8_lsb8 = {abs(count8 - FULL_COUNT8):.4f}")
    print(f"gain_error8_lsb = {abs(count8 - FULL_COUNT8) / 4:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_script("gain_trim", main))
