#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from block benches at this corner, the
model's pulse rate against the whole transistor core at 7.5 uA, and the model with the RTL
counter on a slow ramp (DNL, missing codes) and a sine (ENOB of the fine code).

Runs under signoff as a command bench: the kit's models come from $SIGNOFF_HEADER, the cells
from $SIGNOFF_NETLIST, and every simulation's deck, log and data stay in $SIGNOFF_DIR. Nothing
is cached: each run simulates all that it prints. Only figures go to standard output.

Parameters (model/orcip_model.sv):
  Tp, Trearm, td_os       one-shot bench (benches/oneshot_timing.sp): width, rearm, IN to FIRE delay
  td_cmp                  comparator bench (benches/comparator.sp): delay on a 1 V/us ramp
  I_test, I_keep          bias bench (benches/itest_sweep.sp): test current at SUM = 0.55 V,
                          keep-alive with TESTEN low
  I_off, Cf, swing        membrane bench (benches/model_membrane.sp)
  Q_eff(code), tau        integrator, packet and sensor at 7.5 uA, a bench pulse of this
                          corner's Tp at the period that balances each code
                          (benches/include/model_packets.spice), run at codes 0, 1, 2, 4
                          and 8; the binary-weighted array's other codes are their sums,
                          Q(code) = Q(0) + sum over its bits of (Q(bit) - Q(0))
The trim is the code whose model count at 7.5 uA lies nearest 60 at this corner.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gain_trim  # noqa: E402
import model_figures as figures  # noqa: E402
import orcip_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INPUT_A = 7.5e-6
VTH_V = 0.5          # the bench's VTH (benches/include/conditions.spice)
OUT_START_V = 0.7    # OUT's initial condition in the transistor run (scripts/gain_trim.py)
CODES = range(16)
MEASURED_CODES = (0, 1, 2, 4, 8)
WAVE_CODE = 8                     # its FIRE, SUM and OUT are kept for the datasheet's plot
UNITS_BASE, UNITS_MID, Q_MID_C = 42, 50, 2e-12
PACKETS, FIRST_SAMPLE = 6, 2      # FIRE pulses a code; OUT read before pulses 2 to 6
TDEL_S = 30e-9                    # first FIRE rise in the packet deck
RAMP_WINDOWS = 64 * 64            # 64 windows a code
SINE_WINDOWS, SINE_CYCLES = 4096, 67
SINE_AMPLITUDE_A = 4e-6 * 10 ** (-0.5 / 20)   # -0.5 dBFS of the 0 to 8 uA range
WINDOW_NS = 16000.0
STAMP_NS = 250.0                  # the fine code's time stamps: one CLK cycle of 4 MHz


def run_ngspice(folder, name, text):
    """Runs one deck in its own folder; returns the log. A failed run raises."""
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, f"{name}.sp"), "w") as file:
        file.write(text)
    with open(os.path.join(run, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    output = open(os.path.join(run, f"{name}.log")).read()
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|aborted", output):
        raise measure.MeasureError(f"ngspice failed in {run}/{name}.log")
    return output


def printed(log, names, where):
    """Values that a deck printed as 'name = number'; every name asked for must be there once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise measure.MeasureError(f"{where}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise measure.MeasureError(f"{where}: {name} = {found[0]} is no number") from None
    return values


def deck_of(bench, header, netlist):
    """A project deck (benches/NAME.sp, title first) with this corner's models and cells."""
    lines = open(os.path.join(ROOT, "benches", bench)).read().splitlines()
    return "\n".join([f"* {lines[0]}", header, f'.include "{netlist}"'] + lines[1:]) + "\n"


def packet_deck(header, netlist, tp_s, i_off_a, cf_f):
    """Integrator, packet and sensor at 7.5 uA: OUT before pulses 2 to 6 and the packet's rise, each code."""
    slope = (INPUT_A + i_off_a) / cf_f
    blocks = []
    for code in MEASURED_CODES:
        bits = [(code >> bit) & 1 for bit in range(4)]
        period = Q_MID_C * (UNITS_BASE + code) / UNITS_MID / INPUT_A
        samples = [TDEL_S + k * period - 2e-9 for k in range(FIRST_SAMPLE, PACKETS + 1)]
        rise = TDEL_S + 3 * period
        blocks.append("\n".join(
            [f"alterparam tb{bit} = {value}" for bit, value in enumerate(bits)]
            + [f"alterparam per = {period:.6e}", f"alterparam tp = {tp_s:.6e}", "reset",
               f"tran 0.2n {samples[-1] + 1e-9:.6e} 0 0.5n"]
            + [f"meas tran v{k} find v(out) at={t:.6e}" for k, t in enumerate(samples)]
            + [f"let vc = v(out) + {slope:.6e} * (time - {rise:.6e})",
               f"meas tran va find vc at={rise:.6e}",
               f"meas tran vb find vc at={rise + tp_s + 5e-9:.6e}",
               "let target = va + 0.6321 * (vb - va)",
               f"meas tran trise when vc=target rise=1 from={rise:.6e}",
               f"let out_step_{code} = (v{len(samples) - 1} - v0) / {len(samples) - 1}",
               f"let tau_{code} = trise - {rise:.6e}",
               f"print out_step_{code} tau_{code}"]
            + ([f"wrdata packet_code{code}.txt v(fire) v(sum) v(out)"] if code == WAVE_CODE else [])))
    return "\n".join([f"* Orcip model parameters: packets of each trim code with Tp = {tp_s * 1e9:.2f} ns",
                      header, f'.include "{netlist}"',
                      f'.include "{ROOT}/benches/include/model_packets.spice"',
                      ".control"] + blocks + [".endc", ".end", ""])


def parameters(folder, header, netlist):
    """Every parameter of the model at this corner, from its block benches."""
    oneshot = printed(run_ngspice(folder, "oneshot", deck_of("oneshot_timing.sp", header, netlist)),
                      ["tp_ns", "trearm_ns", "delay_ns"], "one-shot bench")
    comparator = printed(run_ngspice(folder, "comparator", deck_of("comparator.sp", header, netlist)),
                         ["delay_ns"], "comparator bench")
    bias = printed(run_ngspice(folder, "bias", deck_of("itest_sweep.sp", header, netlist)),
                   ["itest_055_ua", "keepalive_na"], "bias bench")
    membrane = printed(run_ngspice(folder, "membrane", deck_of("model_membrane.sp", header, netlist)),
                       ["cf_pf", "ioff_na", "out_min_v", "out_max_v"], "membrane bench")
    tp_s, cf_f, i_off_a = oneshot["tp_ns"] * 1e-9, membrane["cf_pf"] * 1e-12, membrane["ioff_na"] * 1e-9
    names = [f"out_step_{code}" for code in MEASURED_CODES] + [f"tau_{code}" for code in MEASURED_CODES]
    packets = printed(run_ngspice(folder, "packets", packet_deck(header, netlist, tp_s, i_off_a, cf_f)),
                      names, "packet bench")
    params = {
        "cf_f": cf_f, "vth_v": VTH_V, "out_min_v": membrane["out_min_v"],
        "out_max_v": membrane["out_max_v"], "out_start_v": OUT_START_V, "i_off_a": i_off_a,
        "i_keep_a": bias["keepalive_na"] * 1e-9, "i_test_a": bias["itest_055_ua"] * 1e-6,
        "td_cmp_s": comparator["delay_ns"] * 1e-9, "td_os_s": oneshot["delay_ns"] * 1e-9,
        "tp_s": tp_s, "trearm_s": oneshot["trearm_ns"] * 1e-9,
        "tau_s": sum(packets[f"tau_{code}"] for code in MEASURED_CODES) / len(MEASURED_CODES),
    }
    measured = {}
    for code in MEASURED_CODES:
        period = Q_MID_C * (UNITS_BASE + code) / UNITS_MID / INPUT_A
        # Cf dV_OUT over one period = Q_eff - (I_in + I_off) x period
        measured[code] = cf_f * packets[f"out_step_{code}"] + (INPUT_A + i_off_a) * period
    params.update({f"q_eff_{code}": packet_charge(measured, code) for code in CODES})
    return params


def packet_charge(measured, code):
    """Q_eff of a trim code from the charges measured at code 0 and at each bit alone."""
    return measured[0] + sum(measured[1 << bit] - measured[0] for bit in range(4) if code >> bit & 1)


def model_count(params, code, current_a):
    """The count N that the model's charge balance gives: window x (I_in + I_off + I_keep) / Q_eff."""
    return measure.WINDOW_S * (current_a + params["i_off_a"] + params["i_keep_a"]) / params[f"q_eff_{code}"]


def write_params(path, params):
    with open(path, "w") as file:
        file.write("# Orcip model parameters, written by scripts/model_bench.py from this corner's block benches\n")
        for name, value in params.items():
            file.write(f"{name} {value:.9e}\n")


def compile_model(folder):
    binary = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("model/orcip_model.sv", "rtl/orcip_counter.sv", "benches/model_tb.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return binary


def run_model(folder, binary, name, params_path, code, *arguments):
    """One model run in Icarus; returns the FIRE times (ns) and the counter's codes."""
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    fire, codes = os.path.join(run, "fire.txt"), os.path.join(run, "codes.txt")
    command = ["vvp", "-n", binary, f"+orcip_params={params_path}", f"+trim={code}",
               f"+fire_file={fire}", f"+code_file={codes}"] + list(arguments)
    with open(os.path.join(run, "vvp.log"), "w") as log:
        done = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT)
    output = open(os.path.join(run, "vvp.log")).read()
    if done.returncode != 0 or re.search(r"FATAL|ERROR|error", output):
        raise measure.MeasureError(f"the model run {name} failed; see {run}/vvp.log")
    return fire, codes


def main():
    folder, vdd, temp = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    header, netlist = open(os.environ["SIGNOFF_HEADER"]).read(), os.environ["SIGNOFF_NETLIST"]
    params = parameters(folder, header, netlist)
    params_path = os.path.join(folder, "model.params")
    write_params(params_path, params)
    code = gain_trim.choose({code: model_count(params, code, INPUT_A) for code in CODES})

    # the whole transistor core and the model at 7.5 uA, the same trim, pulses 3 to 8 from OUT = 0.7 V
    count_core = gain_trim.count_at(code, temp, folder, header, netlist, vdd)
    binary = compile_model(folder)
    stop_us = (gain_trim.LAST_PULSE + 2) * Q_MID_C / INPUT_A * 1e6 + 1
    fire, _ = run_model(folder, binary, "rate", params_path, code, "+stimulus=constant",
                        f"+iin_a={INPUT_A:g}", f"+us={stop_us:g}")
    times_s = [time * 1e-9 for time in figures.read_numbers(fire, float)]
    count_model = measure.count_of_rate(measure.pulse_rate(times_s, gain_trim.FIRST_PULSE, gain_trim.LAST_PULSE))

    # slow ramp: DNL and missing codes from the counter's codes
    _, codes = run_model(folder, binary, "ramp", params_path, code, "+stimulus=ramp", f"+windows={RAMP_WINDOWS}")
    ramp_codes = figures.read_numbers(codes, int)
    dnl_lsb, _ = figures.dnl(ramp_codes)
    missing = figures.missing_codes(ramp_codes)

    # sine: ENOB of the fine code from CLK-stamped pulse times, and of the count alone
    fire, _ = run_model(folder, binary, "sine", params_path, code, "+stimulus=sine", f"+windows={SINE_WINDOWS}",
                        f"+cycles={SINE_CYCLES}", f"+amplitude_a={SINE_AMPLITUDE_A:.6e}")
    times_ns = figures.read_numbers(fire, float)
    fine = figures.fine_codes(figures.quantise(times_ns, STAMP_NS), WINDOW_NS, WINDOW_NS, SINE_WINDOWS)
    whole = figures.whole_codes(times_ns, WINDOW_NS, WINDOW_NS, SINE_WINDOWS)
    enob, _ = figures.enob(fine, SINE_CYCLES)
    enob_count, _ = figures.enob(whole, SINE_CYCLES)

    print(f"trim_code = {code}")
    print(f"tp_ns = {params['tp_s'] * 1e9:.3f}")
    print(f"trearm_ns = {params['trearm_s'] * 1e9:.3f}")
    print(f"td_ns = {(params['td_cmp_s'] + params['td_os_s']) * 1e9:.3f}")
    print(f"tau_ns = {params['tau_s'] * 1e9:.3f}")
    print(f"cf_pf = {params['cf_f'] * 1e12:.4f}")
    print(f"ioff_na = {params['i_off_a'] * 1e9:.3f}")
    print(f"ikeep_na = {params['i_keep_a'] * 1e9:.3f}")
    print(f"itest_ua = {params['i_test_a'] * 1e6:.4f}")
    print(f"q_eff_trim_pc = {params[f'q_eff_{code}'] * 1e12:.5f}")
    print(f"n_core = {count_core:.4f}")
    print(f"n_model = {count_model:.4f}")
    print(f"rate_error_pct = {abs(100 * (count_model / count_core - 1)):.4f}")
    print(f"dnl_lsb = {dnl_lsb:.4f}")
    print(f"missing_codes = {len(missing)}")
    print(f"enob = {enob:.3f}")
    print(f"enob_count = {enob_count:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_script("model_bench", main))
