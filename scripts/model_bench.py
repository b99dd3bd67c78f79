#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from block benches at this corner, the
model's pulse rate against the whole transistor core, and the model with the RTL counter on slow
ramps in both modes (DNL, missing codes) and a sine (ENOB).

Two benches, each run under signoff as a command bench: the kit's models come from
$SIGNOFF_HEADER, the cells from $SIGNOFF_NETLIST, and every simulation's deck, log and data
stay in $SIGNOFF_DIR. Nothing is cached: each run simulates all that it prints. Only figures go
to standard output.

  model_bench.py          the model bench: trim from the model, the core and the model at
                          7.5 uA (pulses 2 to 3), ramps in 6-bit and 8-bit mode, the sine
  model_bench.py range    the model's rate against the core's at 0.5, 2 and 4 uA, mid trim,
                          6-bit mode, pulses 1 to 3 after OUT starts at 0.6 V (R20)

Parameters (model/orcip_model.sv):
  Tp, Trearm              one-shot bench (benches/oneshot_timing.sp): width, rearm
  td_cmp, td_os           comparator bench loaded as in the core (benches/comparator.sp): its
                          delay on a 1 V/us ramp, then on to FIRE through the clamp and one-shot
  I_test, I_keep          bias bench (benches/itest_sweep.sp): test current at SUM = 0.55 V and
                          the keep-alive, each less its own leakage when off (which I_off holds);
                          keep_gate from the same bench
  I_off, Cf, swing        membrane bench (benches/model_membrane.sp): bias block (TESTEN low,
                          MODE8 high), packet and clamp on SUM as in the core
  tau_clamp               clamp bench (benches/clamp.sp): the share of OUT - SUM that the switch
                          removes while it is closed in a 15 ns rearm gap
  Q_eff(code), tau        integrator, packet, bias and sensor at 7.5 uA, a bench pulse of this
                          corner's Tp at the period that balances the code
                          (benches/include/model_packets.spice), run at code 32; the other
                          codes follow the design's law, Q(code) = Q(32) (0.84 + 0.005 code) /
                          1.0, until the code that a run uses is measured in its own deck
The trim is the code whose model count N8 at 7.5 uA lies nearest 240 at this corner, with the
law's charges; the model bench then measures that code's charge, and its runs use it. The
trim's real steps are held by the packet's own rows (benches/packet_codes.sp).
"""

import math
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
SUM_V = 0.55         # SUM at VCM, where the clamp takes OUT
BITS = 6
CODES = range(1 << BITS)
MID_CODE = 32
WAVE_CODE = 32                    # its FIRE, SUM and OUT are kept for the datasheet's plot
Q_MID_C = 2e-12
BASE_SHARE, STEP_SHARE = 0.84, 0.005   # the packet at code c is (0.84 + 0.005 c) of its mid value
PACKETS, FIRST_SAMPLE = 4, 2      # FIRE pulses a code; OUT read before pulses 2 to 4
TDEL_S = 30e-9                    # first FIRE rise in the packet deck
GAP_NS = 15.0                     # the clamp bench's rearm gap between FIRE's half crossings
RAMP_WINDOWS = 64 * 64            # 6-bit mode: 64 windows a code
RAMP8_WINDOWS = 16 * 256          # 8-bit mode: 16 windows a code
SINE_WINDOWS, SINE_CYCLES = 4096, 67
SINE_AMPLITUDE_A = 4e-6 * 10 ** (-0.5 / 20)   # -0.5 dBFS of the 0 to 8 uA range
WINDOW_NS = 16000.0
STAMP_NS = 250.0                  # the fine code's time stamps: one CLK cycle of 4 MHz
RANGE_CURRENTS_A = (0.5e-6, 2e-6, 4e-6)
RANGE_FIRST, RANGE_LAST, RANGE_START_V = 1, 3, 0.6
RANGE_SHARE, RANGE_FLOOR_LSB = 0.005, 0.02   # model_range: within 0.5 % or 0.02 LSB, the larger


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


def period_of(code):
    """The period that balances the design packet of a code at 7.5 uA."""
    return Q_MID_C * (BASE_SHARE + STEP_SHARE * code) / INPUT_A


def packet_deck(header, netlist, tp_s, i_off_a, cf_f, codes):
    """Integrator, packet, bias and sensor at 7.5 uA: OUT before pulses 2 to 4 and the packet's rise, each code."""
    slope = (INPUT_A + i_off_a) / cf_f
    blocks = []
    for code in codes:
        bits = [(code >> bit) & 1 for bit in range(BITS)]
        period = period_of(code)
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


def clamp_tau(recovered_pct, close_ns, open_ns):
    """The clamp's time constant: the switch is closed from close_ns after FIRE's fall to
    open_ns after its rise, GAP_NS later, and removes recovered_pct of OUT - SUM meanwhile."""
    closed_ns = GAP_NS - close_ns + open_ns
    share = recovered_pct / 100
    if closed_ns <= 0 or not 0 < share < 1:
        raise measure.MeasureError(f"the clamp bench gives no time constant: closed {closed_ns:g} ns, "
                                   f"{recovered_pct:g} % recovered")
    return -closed_ns * 1e-9 / math.log(1 - share)


def packet_charges(folder, name, header, netlist, tp_s, i_off_a, cf_f, codes):
    """Q_eff and the rise's time constant of each code, from OUT's steps in the packet deck."""
    names = [f"out_step_{code}" for code in codes] + [f"tau_{code}" for code in codes]
    packets = printed(run_ngspice(folder, name, packet_deck(header, netlist, tp_s, i_off_a, cf_f, codes)),
                      names, "packet bench")
    # Cf dV_OUT over one period = Q_eff - (I_in + I_off) x period
    measured = {code: cf_f * packets[f"out_step_{code}"] + (INPUT_A + i_off_a) * period_of(code) for code in codes}
    return measured, {code: packets[f"tau_{code}"] for code in codes}


def parameters(folder, header, netlist):
    """Every parameter of the model at this corner, from its block benches. The packet deck runs
    the mid code, and every code's charge follows the design's law from it; a bench that runs
    another code measures that code's charge itself (measure_code)."""
    oneshot = printed(run_ngspice(folder, "oneshot", deck_of("oneshot_timing.sp", header, netlist)),
                      ["tp_ns", "trearm_ns"], "one-shot bench")
    comparator = printed(run_ngspice(folder, "comparator", deck_of("comparator.sp", header, netlist)),
                         ["delay_ns", "fire_ns"], "comparator bench")
    bias = printed(run_ngspice(folder, "bias", deck_of("itest_sweep.sp", header, netlist)),
                   ["itest_055_ua", "itest_off_na", "keepalive_na", "keepalive_off_na", "keepalive_gate_v"],
                   "bias bench")
    clamp = printed(run_ngspice(folder, "clamp", deck_of("clamp.sp", header, netlist)),
                    ["recovered_pct", "close_ns", "open_ns"], "clamp bench")
    membrane = printed(run_ngspice(folder, "membrane", deck_of("model_membrane.sp", header, netlist)),
                       ["cf_pf", "ioff_na", "out_min_v", "out_max_v"], "membrane bench")
    tp_s, cf_f, i_off_a = oneshot["tp_ns"] * 1e-9, membrane["cf_pf"] * 1e-12, membrane["ioff_na"] * 1e-9
    measured, taus = packet_charges(folder, "packets", header, netlist, tp_s, i_off_a, cf_f, (MID_CODE,))
    params = {
        "cf_f": cf_f, "vth_v": VTH_V, "out_min_v": membrane["out_min_v"],
        "out_max_v": membrane["out_max_v"], "out_start_v": gain_trim.OUT_START_V, "i_off_a": i_off_a,
        "i_keep_a": (bias["keepalive_na"] - bias["keepalive_off_na"]) * 1e-9,
        "keep_gate_v": bias["keepalive_gate_v"],
        "i_test_a": bias["itest_055_ua"] * 1e-6 - bias["itest_off_na"] * 1e-9,
        "td_cmp_s": comparator["delay_ns"] * 1e-9,
        "td_os_s": (comparator["fire_ns"] - comparator["delay_ns"]) * 1e-9,
        "tp_s": tp_s, "trearm_s": oneshot["trearm_ns"] * 1e-9,
        "tau_s": sum(taus.values()) / len(taus),
        "sum_v": SUM_V,
        "tau_clamp_s": clamp_tau(clamp["recovered_pct"], clamp["close_ns"], clamp["open_ns"]),
    }
    params.update({f"q_eff_{code}": measured[MID_CODE] * (BASE_SHARE + STEP_SHARE * code)
                   / (BASE_SHARE + STEP_SHARE * MID_CODE) for code in CODES})
    return params


def measure_code(folder, header, netlist, params, code):
    """Measures the charge of one more code in its own packet deck and puts it, with its rise's
    time constant, into params."""
    if code == MID_CODE:
        return params
    measured, taus = packet_charges(folder, f"packets_{code}", header, netlist, params["tp_s"],
                                    params["i_off_a"], params["cf_f"], (code,))
    params = dict(params, **{f"q_eff_{code}": measured[code]})
    params["tau_s"] = (params["tau_s"] + taus[code]) / 2
    return params


def model_count(params, code, current_a, keep=True):
    """The count N that the model's charge balance gives: window x (I_in + I_off + I_keep) / Q_eff,
    the keep-alive left out where it is gated off (8-bit mode, OUT in its band)."""
    current = current_a + params["i_off_a"] + (params["i_keep_a"] if keep else 0.0)
    return measure.WINDOW_S * current / params[f"q_eff_{code}"]


def write_params(path, params, about):
    with open(path, "w") as file:
        file.write(f"# Orcip model parameters, written by scripts/model_bench.py from this corner's block benches; {about}\n")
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
    """One model run in Icarus; returns the paths of the FIRE times (ns) and of the counter's codes."""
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


def model_rate_count(folder, binary, name, params_path, code, current_a, first, last, out_start):
    """N (pulse rate x 16 us) of the model in 6-bit mode from pulses first to last."""
    stop_us = gain_trim.stop_time(current_a, last, out_start) * 1e6 + 0.5
    fire, _ = run_model(folder, binary, name, params_path, code, "+stimulus=constant",
                        f"+iin_a={current_a:g}", f"+us={stop_us:g}")
    times_s = [time * 1e-9 for time in figures.read_numbers(fire, float)]
    return measure.count_of_rate(measure.pulse_rate(times_s, first, last))


def range_ratio(count_model, count_core):
    """|N_model - N_core| over the tolerance of model_range, the larger of 0.5 % and 0.02 LSB."""
    return abs(count_model - count_core) / max(RANGE_SHARE * abs(count_core), RANGE_FLOOR_LSB)


def first_codes(path, count):
    codes = figures.read_numbers(path, int)
    if len(codes) < count:
        raise measure.MeasureError(f"{path}: {len(codes)} codes, {count} wanted")
    return codes[:count]


def main_model(folder, header, netlist, vdd, temp):
    params = parameters(folder, header, netlist)
    code = gain_trim.choose({code: 4 * model_count(params, code, INPUT_A, keep=False) for code in CODES})
    params = measure_code(folder, header, netlist, params, code)
    params_path = os.path.join(folder, "model.params")
    write_params(params_path, params, f"q_eff_{MID_CODE} and q_eff_{code} are measured, the other codes follow "
                 f"the design's law from q_eff_{MID_CODE}; OUT starts at {gain_trim.OUT_START_V} V")

    # the whole transistor core and the model at 7.5 uA, the same trim, 6-bit mode, pulses 2 to 3
    # from OUT = 0.7 V
    count_core = gain_trim.count_at(code, temp, folder, header, netlist, vdd, mode8=False)
    binary = compile_model(folder)
    count_model = model_rate_count(folder, binary, "rate", params_path, code, INPUT_A,
                                   gain_trim.FIRST_PULSE, gain_trim.LAST_PULSE, gain_trim.OUT_START_V)

    # slow ramps: DNL and missing codes from the counter's codes in each mode
    _, codes = run_model(folder, binary, "ramp", params_path, code, "+stimulus=ramp", f"+windows={RAMP_WINDOWS}")
    ramp_codes = figures.read_numbers(codes, int)
    dnl_lsb, _ = figures.dnl(ramp_codes)
    missing = figures.missing_codes(ramp_codes)
    _, codes = run_model(folder, binary, "ramp8", params_path, code, "+stimulus=ramp", "+mode8=1",
                         f"+windows={RAMP8_WINDOWS}")
    ramp8_codes = figures.read_numbers(codes, int)
    dnl8_lsb8, _ = figures.dnl(ramp8_codes, 256)
    missing8 = figures.missing_codes(ramp8_codes, 256)

    # sine: ENOB from the counter's codes (the row, R18); the fine code interpolated from the
    # pulse times to a CLK stamp is a figure of the plan, until the counter gives its stamps
    fire, codes = run_model(folder, binary, "sine", params_path, code, "+stimulus=sine",
                            f"+windows={SINE_WINDOWS}", f"+cycles={SINE_CYCLES}",
                            f"+amplitude_a={SINE_AMPLITUDE_A:.6e}")
    enob, _ = figures.enob(first_codes(codes, SINE_WINDOWS), SINE_CYCLES)
    times_ns = figures.read_numbers(fire, float)
    fine = figures.fine_codes(figures.quantise(times_ns, STAMP_NS), WINDOW_NS, WINDOW_NS, SINE_WINDOWS)
    enob_fine, _ = figures.enob(fine, SINE_CYCLES)

    print(f"trim_code = {code}")
    print(f"tp_ns = {params['tp_s'] * 1e9:.3f}")
    print(f"trearm_ns = {params['trearm_s'] * 1e9:.3f}")
    print(f"td_ns = {(params['td_cmp_s'] + params['td_os_s']) * 1e9:.3f}")
    print(f"tau_ns = {params['tau_s'] * 1e9:.3f}")
    print(f"tau_clamp_ns = {params['tau_clamp_s'] * 1e9:.3f}")
    print(f"cf_pf = {params['cf_f'] * 1e12:.4f}")
    print(f"ioff_na = {params['i_off_a'] * 1e9:.3f}")
    print(f"ikeep_na = {params['i_keep_a'] * 1e9:.3f}")
    print(f"keep_gate_v = {params['keep_gate_v']:.4f}")
    print(f"itest_ua = {params['i_test_a'] * 1e6:.4f}")
    print(f"q_eff_trim_pc = {params[f'q_eff_{code}'] * 1e12:.5f}")
    print(f"n_core = {count_core:.4f}")
    print(f"n_model = {count_model:.4f}")
    print(f"rate_error_pct = {abs(100 * (count_model / count_core - 1)):.4f}")
    print(f"dnl_lsb = {dnl_lsb:.4f}")
    print(f"missing_codes = {len(missing)}")
    print(f"dnl8_lsb8 = {dnl8_lsb8:.4f}")
    print(f"dnl8_lsb = {dnl8_lsb8 / 4:.4f}")
    print(f"missing_codes8 = {len(missing8)}")
    print(f"enob = {enob:.3f}")
    print(f"enob_fine_pulse_times = {enob_fine:.3f}")
    return 0


def main_range(folder, header, netlist, vdd, temp):
    params = parameters(folder, header, netlist)
    params["out_start_v"] = RANGE_START_V
    params_path = os.path.join(folder, "model.params")
    write_params(params_path, params, f"only q_eff_{MID_CODE} is measured, the runs are at code {MID_CODE}; "
                 f"OUT starts at {RANGE_START_V} V")
    binary = compile_model(folder)
    worst = 0.0
    for current_a in RANGE_CURRENTS_A:
        name = f"{current_a * 1e9:.0f}na"
        count_core = gain_trim.count_at(MID_CODE, temp, folder, header, netlist, vdd, mode8=False,
                                        current_a=current_a, first=RANGE_FIRST, last=RANGE_LAST,
                                        out_start=RANGE_START_V)
        count_model = model_rate_count(folder, binary, f"rate_{name}", params_path, MID_CODE, current_a,
                                       RANGE_FIRST, RANGE_LAST, RANGE_START_V)
        ratio = range_ratio(count_model, count_core)
        worst = max(worst, ratio)
        print(f"n_core_{name} = {count_core:.5f}")
        print(f"n_model_{name} = {count_model:.5f}")
        print(f"error_{name}_lsb = {count_model - count_core:.5f}")
        print(f"error_{name}_pct = {100 * (count_model / count_core - 1):.4f}")
    print(f"range_ratio = {worst:.4f}")
    return 0


def main():
    folder, vdd, temp = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    header, netlist = open(os.environ["SIGNOFF_HEADER"]).read(), os.environ["SIGNOFF_NETLIST"]
    if sys.argv[1:] == ["range"]:
        return main_range(folder, header, netlist, vdd, temp)
    if sys.argv[1:]:
        raise measure.MeasureError(f"unknown arguments {sys.argv[1:]}: none, or 'range'")
    return main_model(folder, header, netlist, vdd, temp)


if __name__ == "__main__":
    sys.exit(measure.run_script("model_bench", main))
