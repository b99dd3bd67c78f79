#!/usr/bin/env python3
"""Trim search at 27 C on the whole core, then the count N at 7.5 uA at the row's temperature.

Runs under signoff as a command bench: the models come from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST. Only figures go to standard output; each simulation's deck and log stay in
$SIGNOFF_DIR.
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
MID_CODE, BASE_UNITS, MID_UNITS = 8, 42, 50
FIRST_PULSE, LAST_PULSE = 3, 8
CODES = range(16)


def deck(header, netlist, code, temp, stop):
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    if f".temp {temp:g}" not in header:
        raise measure.MeasureError("the header sets no temperature")
    return f"""* Orcip gain point, trim {code} at {temp:g} C
{header}
.include "{netlist}"
.include "{ROOT}/benches/include/conditions.spice"
.include "{ROOT}/spice/orcip_core.spice"
.param iin={INPUT_A:g} trim={code}
xcore vdd vss ibias vcm vrst vref vth iin vss trim0 trim1 trim2 trim3 fire out orcip_core
.ic v(out)=0.7 v(iin)=0.55
.save v(fire)
.control
tran 2n {stop:g} 0 1n
wrdata fire.txt v(fire)
.endc
.end
"""


def count_at(code, temp, folder, header, netlist, vdd):
    """N at 7.5 uA for one trim code and temperature, from pulses 3 to 8."""
    run = os.path.join(folder, f"trim{code}_{temp:g}C")
    os.makedirs(run, exist_ok=True)
    stop = (LAST_PULSE + 2) * 2e-12 / INPUT_A + 1e-6
    with open(os.path.join(run, "gain.sp"), "w") as file:
        file.write(deck(header, netlist, code, temp, stop))
    with open(os.path.join(run, "gain.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "gain.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(run, "gain.log")).read()
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|aborted", text):
        raise measure.MeasureError(f"ngspice failed for trim {code} at {temp:g} C; see {run}/gain.log")
    edges = measure.edges_in_file(os.path.join(run, "fire.txt"), vdd / 2)
    return measure.count_of_rate(measure.pulse_rate(edges, FIRST_PULSE, LAST_PULSE))


def computed_code(count_mid):
    """The code that N at mid code asks for. N scales as 1 / (42 + code) units of charge."""
    ideal = MID_UNITS * count_mid / measure.FULL_COUNT - BASE_UNITS
    return min(max(round(ideal), CODES[0]), CODES[-1])


def choose(counts):
    """The code whose N lies nearest 60; on a tie, the lower code."""
    if not counts:
        raise measure.MeasureError("no trim code was measured")
    return min(counts, key=lambda code: (abs(counts[code] - measure.FULL_COUNT), code))


def search(count_of):
    """Mid code, the computed code, then its neighbour on the side of 60. Returns {code: N}."""
    counts = {MID_CODE: count_of(MID_CODE)}
    code = computed_code(counts[MID_CODE])
    if code not in counts:
        counts[code] = count_of(code)
    # Too many pulses want more charge a packet, so a higher code.
    neighbour = code + (1 if counts[code] > measure.FULL_COUNT else -1)
    if neighbour in CODES and neighbour not in counts:
        counts[neighbour] = count_of(neighbour)
    return counts


def main():
    folder, vdd, temp = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    header, netlist = open(os.environ["SIGNOFF_HEADER"]).read(), os.environ["SIGNOFF_NETLIST"]
    counts = search(lambda code: count_at(code, TRIM_TEMP, folder, header, netlist, vdd))
    code = choose(counts)
    count = counts[code] if abs(temp - TRIM_TEMP) < 0.01 else count_at(code, temp, folder, header, netlist, vdd)
    print(f"untrimmed_n = {counts[MID_CODE]:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_residual_pct = {100 * (counts[code] / measure.FULL_COUNT - 1):.4f}")
    print(f"n_at_temp = {count:.4f}")
    print(f"gain_error_lsb = {abs(count - measure.FULL_COUNT):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_script("gain_trim", main))
