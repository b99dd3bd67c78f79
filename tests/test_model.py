"""The real-number model: known currents give their known rates and signs; bad parameter files fail."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model", "ideal.params")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    path = tmp_path_factory.mktemp("model") / "rate.vvp"
    sources = [os.path.join(ROOT, name) for name in ("model/orcip_model.sv", "tests/model/rate_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *sources], check=True)
    return str(path)


def run(binary, params, iin_a, test=0, trim=8, us=20):
    done = subprocess.run(["vvp", "-n", binary, f"+orcip_params={params}", f"+iin_a={iin_a:g}",
                           f"+test={test}", f"+trim={trim}", f"+us={us:g}"], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def test_known_current_gives_its_rate(binary):
    code, output = run(binary, IDEAL, 4e-6)
    assert code == 0, output
    # 4 uA / 2 pC = 2 MHz
    assert figures(output)["rate_mhz"] == pytest.approx(2.0, rel=1e-4)


def test_trim_code_sets_the_packet(binary):
    code, output = run(binary, IDEAL, 4e-6, trim=0)
    assert code == 0, output
    assert figures(output)["rate_mhz"] == pytest.approx(4e-6 / 1.68e-12 / 1e6, rel=1e-4)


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
    # the rail shows at the model's last event, the start; OUT has not fallen
    assert values["v_out"] >= 0.7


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
        lines.append("q_eff_16 1.8e-12")
    elif change == "negative_cf":
        lines = [line.replace("8e-12", "-8e-12") if line.startswith("cf_f") else line for line in lines]
    if change != "no_file":
        path.write_text("\n".join(lines) + "\n")
    code, output = run(binary, str(path), 4e-6)
    assert code != 0 and "orcip_model" in output and "rate_mhz" not in output, output
