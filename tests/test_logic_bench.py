import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import logic_bench  # noqa: E402
import orcip_measure as measure  # noqa: E402

UNRESET_PATCH = os.path.join(ROOT, "tests", "cases", "logic", "counter_test_en_unreset.patch")
# the planted fault of signoff/orcip.toml that the row logic_bench must catch
WINDOW_FAULT = os.path.join(ROOT, "tests", "faults", "window_one_short.patch")


def test_figure_known_answer():
    text = "case constant 4.0 uA: 8 codes\nFAIL a: code: 31\n\nfailures = 1\n"
    assert logic_bench.figure_of(text, "failures") == 1
    assert logic_bench.figure_of("unknown_outputs = 0", "unknown_outputs") == 0
    assert logic_bench.failure_lines(text) == ["FAIL a: code: 31"]


def test_figure_missing_line():
    for text in ("", "\n\n", "case constant 4.0 uA: 8 codes\n", "failures = 0\ncase done\n"):
        with pytest.raises(measure.MeasureError):
            logic_bench.figure_of(text, "failures")


def test_figure_garbled_line():
    for line in ("failures = 3x", "failures = -1", "failures = 2.5", "failures =", "failures = nan",
                 "failure = 0", "failures: 0", "failures = 0 0"):
        with pytest.raises(measure.MeasureError):
            logic_bench.figure_of(line + "\n", "failures")


def test_figure_two_lines_in_unequal_order():
    # the figure is the bench's last line: of two, the last one counts, and a different figure
    # last is no answer for this one
    assert logic_bench.figure_of("failures = 4\nfailures = 0\n", "failures") == 0
    assert logic_bench.figure_of("failures = 0\nfailures = 4\n", "failures") == 4
    text = "failures = 0\nunknown_outputs = 3\n"
    assert logic_bench.figure_of(text, "unknown_outputs") == 3
    with pytest.raises(measure.MeasureError):
        logic_bench.figure_of(text, "failures")


def test_both_benches_on_the_counter(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_bench.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 0\nunknown_outputs = 0\n", done.stdout + done.stderr


def test_reset_test_counts_a_register_left_without_reset(tmp_path):
    copy = tmp_path / "rtl" / "orcip_counter.sv"
    copy.parent.mkdir()
    shutil.copy(logic_bench.COUNTER, copy)
    subprocess.run(["patch", "-s", "-p1", "-i", UNRESET_PATCH], cwd=tmp_path, check=True)
    assert logic_bench.reset_unknowns(str(tmp_path), str(copy)) > 0


def test_planted_window_fault_applies_and_fails_the_bench(tmp_path):
    copy = tmp_path / "rtl" / "orcip_counter.sv"
    copy.parent.mkdir()
    shutil.copy(logic_bench.COUNTER, copy)
    subprocess.run(["patch", "-s", "-p1", "--dry-run", "-i", WINDOW_FAULT], cwd=tmp_path, check=True)
    subprocess.run(["patch", "-s", "-p1", "-i", WINDOW_FAULT], cwd=tmp_path, check=True)
    assert "12'd62" in copy.read_text()
    assert logic_bench.logic_failures(str(tmp_path), str(copy)) > 0


def test_a_failed_compile_or_run_gives_no_figure(tmp_path):
    broken = tmp_path / "orcip_counter.sv"
    broken.write_text("module orcip_counter (input logic clk\n")
    with pytest.raises(measure.MeasureError):
        logic_bench.reset_unknowns(str(tmp_path), str(broken))
    binary = logic_bench.compile_bench(str(tmp_path), "logic_tb", [logic_bench.MODEL, logic_bench.COUNTER,
                                                                 logic_bench.LOGIC_BENCH])
    with pytest.raises(measure.MeasureError):  # the model's $fatal: no parameter file
        logic_bench.run_bench(str(tmp_path), "no_params", binary, "+suite=nominal",
                              f"+orcip_params={tmp_path / 'missing.params'}")
