import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COUNTER = os.path.join(ROOT, "rtl", "orcip_counter.sv")
REFERENCE = os.path.join(ROOT, "tests", "rtl", "counter_reference.sv")
BENCH = os.path.join(ROOT, "tests", "rtl", "counter_gating_tb.sv")
FAULT = os.path.join(ROOT, "tests", "faults", "window_one_short.patch")
SUMMARY = re.compile(r"counter_gating: (\d+) checks, (\d+) valid codes \((\d+) in 6-bit test mode, (\d+) in 8-bit mode, "
                     r"(\d+) in 8-bit test mode, (\d+) saturated\), (\d+) resets, (\d+) mismatches")


def run_gating_bench(tmp_path, counter):
    """The gated counter against the ungated reference in Icarus; the bench's summary figures."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    binary = tmp_path / "gating.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(counter), REFERENCE, BENCH], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    summary = SUMMARY.search(done.stdout)
    assert summary, done.stdout[-2000:]
    return done.stdout, [int(value) for value in summary.groups()]


def test_gated_counter_matches_the_ungated_one_at_its_ports(tmp_path):
    output, figures = run_gating_bench(tmp_path, COUNTER)
    checks, codes, test_codes, mode8_codes, test8_codes, saturated, resets, mismatches = figures
    assert "FAIL" not in output, output
    assert mismatches == 0
    # the draw covers every case: the four modes, saturated codes, resets
    normal_codes = codes - test_codes - mode8_codes - test8_codes
    assert checks > 350000 and normal_codes >= 50 and test_codes >= 10 and mode8_codes >= 50 and test8_codes >= 10
    assert saturated >= 30 and resets >= 10


def test_gating_bench_sees_the_short_window(tmp_path):
    copy = tmp_path / "rtl" / "orcip_counter.sv"
    copy.parent.mkdir()
    shutil.copy(COUNTER, copy)
    subprocess.run(["patch", "-s", "-p1", "-i", FAULT], cwd=tmp_path, check=True)
    _, figures = run_gating_bench(tmp_path, copy)
    assert figures[-1] > 0
