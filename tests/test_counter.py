import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_bench(tmp_path, bench, *sources):
    """Compile and run an Icarus bench; a missing tool or a failed build is a failure."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    binary = tmp_path / "bench.vvp"
    files = [os.path.join(ROOT, path) for path in sources + (bench,)]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *files], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_each_valid_code_carries_its_window_mode(tmp_path):
    output = run_bench(tmp_path, "tests/rtl/counter_modes_tb.sv", "rtl/orcip_counter.sv")
    summary = re.search(r"counter_modes: (\d+) checks, (\d+) 6-bit, (\d+) 6-bit test, (\d+) 8-bit and (\d+) 8-bit test "
                        r"codes, (\d+) failures", output)
    assert summary, output
    checks, normal, test, mode8, test8, failures = map(int, summary.groups())
    assert "FAIL" not in output, output
    assert failures == 0 and normal >= 10 and test >= 8 and mode8 >= 8 and test8 >= 8
    assert checks == normal + test + mode8 + test8
