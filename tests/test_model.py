"""The real-number model: known currents give their known rates and signs; bad parameter files fail."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model", "ideal.params")
NOMINAL = os.path.join(ROOT, "benches", "include", "model_nominal.params")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    path = tmp_path_factory.mktemp("model") / "rate.vvp"
    sources = [os.path.join(ROOT, name) for name in ("model/orcip_model.sv", "tests/model/rate_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *sources], check=True)
    return str(path)


def run(binary, params, iin_a, test=0, trim=32, us=20, mode8=0):
    done = subprocess.run(["vvp", "-n", binary, f"+orcip_params={params}", f"+iin_a={iin_a:g}",
                           f"+test={test}", f"+trim={trim}", f"+us={us:g}", f"+mode8={mode8}"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def test_known_current_gives_its_rate(binary):
    code, output = run(binary, IDEAL, 4e-6)
    assert code == 0, output
    # 4 uA / 2 pC = 2 MHz
    assert figures(output)["rate_mhz"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("trim, charge", [(0, 1.68e-12), (1, 1.69e-12), (63, 2.31e-12)])
def test_trim_code_sets_the_packet(binary, trim, charge):
    code, output = run(binary, IDEAL, 4e-6, trim=trim)
    assert code == 0, output
    assert figures(output)["rate_mhz"] == pytest.approx(4e-6 / charge / 1e6, rel=1e-4)


def test_test_current_adds_to_the_input(binary):
    code, output = run(binary, IDEAL, 1e-6, test=1)
    assert code == 0, output
    # (1 + 4) uA / 2 pC
    assert figures(output)["rate_mhz"] == pytest.approx(2.5, rel=1e-4)


def test_reversed_current_never_fires_and_out_rises_to_its_rail(binary):
    code, output = run(binary, IDEAL, -1e-6, us=10)
    assert code == 0, output
    values = figures(output)
    assert values["pulses"] == 0 and "rate_mhz" not in values
    # OUT has risen to its rail
    assert values["v_out"] == pytest.approx(1.1, abs=1e-6)


def with_values(tmp_path, base=IDEAL, **values):
    lines = [line for line in open(base).read().splitlines() if line.split(" ")[0] not in values]
    path = tmp_path / "changed.params"
    path.write_text("\n".join(lines + [f"{name} {value:g}" for name, value in values.items()]) + "\n")
    return str(path)


def test_keep_alive_adds_in_six_bit_mode_only_below_its_gate(binary, tmp_path):
    params = with_values(tmp_path, i_keep_a=50e-9, keep_gate_v=0.81)
    code, output = run(binary, params, 2e-6)
    assert code == 0, output
    assert figures(output)["rate_mhz"] == pytest.approx(2.05e-6 / 2e-12 / 1e6, rel=1e-4)
    # 8-bit mode: OUT stays in its band, under the gate, so the keep-alive is off
    code, output = run(binary, params, 2e-6, mode8=1)
    assert code == 0, output
    assert figures(output)["rate_mhz"] == pytest.approx(2e-6 / 2e-12 / 1e6, rel=1e-4)


def test_keep_alive_parks_out_at_its_gate_in_eight_bit_mode(binary, tmp_path):
    params = with_values(tmp_path, i_keep_a=50e-9, keep_gate_v=0.81)
    # 20 nA drawn out of SUM: OUT rises from 0.7 V to the gate in 44 us and stays there
    code, output = run(binary, params, -20e-9, us=200, mode8=1)
    assert code == 0, output
    assert figures(output)["pulses"] == 0
    assert figures(output)["v_out"] == pytest.approx(0.81, abs=1e-6)
    # in 6-bit mode the same 20 nA is outweighed by the keep-alive: 30 nA net, a packet every 67 us
    code, output = run(binary, params, -20e-9, us=200, mode8=0)
    assert code == 0, output
    assert figures(output)["pulses"] == 3
    # more drawn out than the keep-alive gives: OUT passes the gate to its rail
    code, output = run(binary, params, -80e-9, us=200, mode8=1)
    assert code == 0, output
    assert figures(output)["v_out"] == pytest.approx(1.1, abs=1e-6)


def test_overload_fires_at_the_one_shot_limit(binary):
    code, output = run(binary, IDEAL, 30e-6)
    assert code == 0, output
    # level retrigger: td_os + Tp + Trearm = 5 + 135 + 20 ns
    assert figures(output)["rate_mhz"] == pytest.approx(1e3 / 160, rel=1e-3)


@pytest.mark.parametrize("change", ["garbled", "missing_name", "twice", "unknown", "no_file", "negative_cf"])
def test_bad_parameter_file_fails(binary, tmp_path, change):
    lines = open(IDEAL).read().splitlines()
    path = tmp_path / "bad.params"
    if change == "garbled":
        lines = [line.replace("8e-12", "eight") if line.startswith("cf_f") else line for line in lines]
    elif change == "missing_name":
        lines = [line for line in lines if not line.startswith("tp_s")]
    elif change == "twice":
        lines.append("q_eff_3 1.8e-12")
    elif change == "unknown":
        lines.append("q_eff_64 1.8e-12")
    elif change == "negative_cf":
        lines = [line.replace("8e-12", "-8e-12") if line.startswith("cf_f") else line for line in lines]
    if change != "no_file":
        path.write_text("\n".join(lines) + "\n")
    code, output = run(binary, str(path), 4e-6)
    assert code != 0 and "orcip_model" in output and "rate_mhz" not in output, output


@pytest.fixture(scope="module")
def overload_binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "overload.vvp"
    sources = [os.path.join(ROOT, name) for name in ("model/orcip_model.sv", "tests/model/overload_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *sources], check=True)
    return str(path)


def overload(binary, params, over_a):
    done = subprocess.run(["vvp", "-n", binary, f"+orcip_params={params}", f"+over_a={over_a:g}", "+trim=32"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(done.stdout)


@pytest.mark.parametrize("over_a", [12e-6, 16e-6])
def test_overload_sequence_reads_as_the_core_did(overload_binary, over_a):
    # the core's overload bench (make overload) read 32 or 33 in the window after 12 and 16 uA;
    # the model without its clamp gave 34 there
    values = overload(overload_binary, NOMINAL, over_a)
    assert values["window_1"] in (31, 32, 33)
    assert values["window_3"] in (31, 32, 33), values
    assert values["window_2"] > 63
    # the clamp keeps OUT near VTH: its lowest level stays far above the 0.30 V swing limit
    assert values["v_out_min"] > 0.35


def test_overload_without_the_clamp_takes_out_to_its_rail(overload_binary, tmp_path):
    # a clamp ten thousand times slower closes nothing in a 20 ns gap: OUT sinks to the OTA's
    # lower swing limit (0.30 V), as the core did before it had its clamp
    values = overload(overload_binary, with_values(tmp_path, NOMINAL, tau_clamp_s=5e-5), 16e-6)
    assert values["v_out_min"] == pytest.approx(0.30, abs=0.01), values
