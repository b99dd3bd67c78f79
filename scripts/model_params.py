#!/usr/bin/env python3
"""Writes the model's parameter files of design values (not measured ones) that the benches and
tests use: benches/include/model_nominal.params, benches/include/model_fastest.params and
tests/cases/model/ideal.params. Run from the project's root; --check compares the files."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 64

NOMINAL = {
    "cf_f": 8e-12, "vth_v": 0.5, "out_min_v": 0.30, "out_max_v": 0.90, "out_start_v": 0.7,
    "i_off_a": 0.0, "i_keep_a": 20e-9, "keep_gate_v": 0.81, "i_test_a": 4e-6,
    "td_cmp_s": 20e-9, "td_os_s": 5e-9, "tp_s": 140e-9, "trearm_s": 20e-9, "tau_s": 10e-9,
    "sum_v": 0.55, "tau_clamp_s": 5e-9,
}

FILES = {
    "benches/include/model_nominal.params": (
        "the design's nominal values, not measured ones.\n"
        "Cf 8 pF; VTH 0.5 V; OUT between the OTA's 0.30 and 0.90 V swing at 1.08 V; no offset\n"
        "current; the bias block's 20 nA keep-alive, gated at 0.81 V in 8-bit mode, and 4.0 uA test\n"
        "current; comparator delay 20 ns (budget 25 ns); one-shot IN to FIRE 5 ns, Tp 140 ns\n"
        "(typical), Trearm 20 ns (15 to 30 ns); packet time constant 10 ns (a 16 MHz loop\n"
        "crossover); clamp 5 ns on SUM at 0.55 V; Q_eff = (84 + code / 2) % of 2 pC, 2.00 pC at\n"
        "the mid code 32.",
        {}),
    "benches/include/model_fastest.params": (
        "the design's nominal values, not measured ones, with the one-shot and\n"
        "the comparator at the shortest pulse spacing the design allows: Tp 110 ns, Trearm 15 ns and\n"
        "no delay, 125 ns from one FIRE rise to the next (R8); 2048 pulses in a 256 us test window.\n"
        "The other values are those of model_nominal.params.",
        {"td_cmp_s": 0.0, "td_os_s": 0.0, "tp_s": 110e-9, "trearm_s": 15e-9}),
    "tests/cases/model/ideal.params": (
        "an ideal core, for the model's tests (own input, not measured):\n"
        "2 pC at trim 32 and 1/400 of it a trim step, no offset, no keep-alive, 8 pF, VTH 0.5 V",
        {"out_min_v": 0.05, "out_max_v": 1.1, "i_keep_a": 0.0, "tp_s": 135e-9}),
}


def text(about, changes):
    values = dict(NOMINAL, **changes)
    lines = [f"# Orcip model parameters: {line}" if index == 0 else f"# {line}"
             for index, line in enumerate(about.splitlines())]
    lines.append("# Written by scripts/model_params.py.")
    lines += [f"{name} {value:g}" for name, value in values.items()]
    lines += [f"q_eff_{code} {2e-12 * (0.84 + 0.005 * code):.6g}" for code in range(CODES)]
    return "\n".join(lines) + "\n"


def main(argv):
    check = argv[1:] == ["--check"]
    stale = []
    for path, (about, changes) in FILES.items():
        full = os.path.join(ROOT, path)
        if check:
            if not os.path.exists(full) or open(full).read() != text(about, changes):
                stale.append(path)
        else:
            with open(full, "w") as file:
                file.write(text(about, changes))
    for path in stale:
        print(f"{path} differs from scripts/model_params.py", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
