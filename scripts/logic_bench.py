#!/usr/bin/env python3
"""Logic bench: the window counter's self-checking bench around the real-number model, and its
reset test, both in Icarus (iverilog -g2012 -Wall, then vvp). No analog corner bears on them.

  benches/logic_tb.sv  model/orcip_model.sv with rtl/orcip_counter.sv, run once with each
                       parameter file of LOGIC_RUNS; its last line is "failures = N"
  benches/reset_tb.sv  four counters from power-up through a reset; its last line is
                       "unknown_outputs = N"

Prints "failures = N" (summed over the runs) and "unknown_outputs = N". Binaries and logs go to
$SIGNOFF_DIR, else build/logic/. A figure that can't be read (a failed compile, a $fatal, a
missing or garbled last line) is not printed, and the script exits 1.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import orcip_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "orcip_model.sv")
COUNTER = os.path.join(ROOT, "rtl", "orcip_counter.sv")
LOGIC_BENCH = os.path.join(ROOT, "benches", "logic_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "reset_tb.sv")
# (suite, the model's parameter file) for each run of the logic bench
LOGIC_RUNS = (
    ("nominal", os.path.join(ROOT, "benches", "include", "model_nominal.params")),
    ("fastest", os.path.join(ROOT, "benches", "include", "model_fastest.params")),
)
SHOWN_FAILURES = 10   # failure lines of a run repeated on stderr


def figure_of(text, name):
    """The figure `name` of a bench: its last non-empty line must read 'name = N', N a whole number."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise measure.MeasureError(f"no output where '{name} = N' was wanted")
    found = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[-1])
    if not found:
        raise measure.MeasureError(f"the last line reads '{lines[-1][:80]}', not '{name} = N'")
    return int(found.group(1))


def failure_lines(text):
    """The lines of a bench's output that report a failed check."""
    return [line for line in text.splitlines() if line.startswith("FAIL ")]


def compile_bench(folder, top, sources):
    """Compiles one bench; the binary and the compiler's log go to folder. A failed compile raises."""
    binary = os.path.join(folder, f"{top}.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", binary, *sources],
                          capture_output=True, text=True)
    with open(os.path.join(folder, f"{top}.compile.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        first = (done.stderr.strip().splitlines() or ["no message"])[0]
        raise measure.MeasureError(f"iverilog failed on {top}: {first[:200]}")
    return binary


def run_bench(folder, name, binary, *plusargs):
    """One vvp run in folder, its output kept in NAME.log; a non-zero exit or a $fatal raises."""
    done = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as file:
        file.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise measure.MeasureError(f"vvp stopped in {name} (exit {done.returncode}); see {log}")
    return done.stdout


def logic_failures(folder, counter=COUNTER):
    """Failed checks of the logic bench, summed over its runs."""
    binary = compile_bench(folder, "logic_tb", [MODEL, counter, LOGIC_BENCH])
    total = 0
    for suite, params in LOGIC_RUNS:
        output = run_bench(folder, f"logic_{suite}", binary, f"+orcip_params={params}", f"+suite={suite}")
        failures = figure_of(output, "failures")
        for line in failure_lines(output)[:SHOWN_FAILURES]:
            print(f"logic_bench: {suite}: {line}", file=sys.stderr)
        total += failures
    return total


def reset_unknowns(folder, counter=COUNTER):
    """Output bits that the reset test finds X or Z after the release."""
    binary = compile_bench(folder, "reset_tb", [counter, RESET_BENCH])
    return figure_of(run_bench(folder, "reset", binary), "unknown_outputs")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    all_read = True
    for name, measure_figure in (("failures", logic_failures), ("unknown_outputs", reset_unknowns)):
        try:
            value = measure_figure(folder)
        except measure.MeasureError as error:
            print(f"logic_bench: error: {error}", file=sys.stderr)
            all_read = False
            continue
        print(f"{name} = {value}")
    return 0 if all_read else 1


if __name__ == "__main__":
    sys.exit(measure.run_script("logic_bench", main))
