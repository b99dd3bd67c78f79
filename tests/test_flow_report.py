import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_bench as bench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "route_violations")


def case(name):
    return bench.read_text(os.path.join(CASES, name))


# corner sessions

def test_known_corner_gives_its_worst_rows():
    setup, hold = bench.corner_slacks(case("corner_fast.log"))
    assert setup == pytest.approx(24.5795, abs=1e-4)
    assert hold == pytest.approx(0.1217, abs=1e-4)
    assert bench.unrouted_nets(case("corner_fast.log")) == 0


def test_violated_corner_keeps_its_sign():
    setup, hold = bench.corner_slacks(case("corner_violated.log"))
    assert setup == pytest.approx(-0.3120, abs=1e-4)
    assert hold == pytest.approx(-0.0450, abs=1e-4)
    assert bench.unrouted_nets(case("corner_violated.log")) == 2


def test_rows_are_split_into_setup_and_hold():
    slacks = bench.end_report_slacks(case("corner_fast.log"))
    assert len(slacks["setup"]) == 12 and len(slacks["hold"]) == 9
    assert max(slacks["hold"]) < 1.0 < min(slacks["setup"])


@pytest.mark.parametrize("values, smallest", [([0.5, -0.2], -0.2), ([-0.2, 0.5], -0.2), ([24.58, 0.12], 0.12), ([0.12, 24.58], 0.12)])
def test_worst_is_the_smaller_in_either_order(values, smallest):
    assert bench.worst(values) == smallest


def test_worst_of_nothing_fails():
    with pytest.raises(bench.FlowError):
        bench.worst([])


@pytest.mark.parametrize("name", ["corner_swapped.log", "corner_cut.log", "corner_untimed.log"])
def test_garbled_corner_fails(name):
    with pytest.raises(bench.FlowError):
        bench.corner_slacks(case(name))


def test_row_marked_against_its_sign_fails():
    text = case("corner_fast.log").replace("0.1217 (MET)", "0.1217 (VIOLATED)")
    with pytest.raises(bench.FlowError):
        bench.corner_slacks(text)


def test_corner_without_unrouted_count_fails():
    with pytest.raises(bench.FlowError):
        bench.unrouted_nets(case("corner_cut.log"))


# routing

def test_known_drc_report_and_log():
    assert bench.drc_report_violations(case("drc_three.rpt")) == 3
    assert bench.drc_report_violations("") == 0
    assert bench.route_log_violations(case("route_three.log")) == 3
    assert bench.route_violations(case("drc_three.rpt"), case("route_three.log"), 2) == 5


def test_garbled_drc_report_fails():
    with pytest.raises(bench.FlowError):
        bench.drc_report_violations(case("drc_garbled.rpt"))


def test_route_log_that_stops_early_fails():
    with pytest.raises(bench.FlowError):
        bench.route_log_violations(case("route_cut.log"))


def test_report_and_log_that_disagree_fail():
    with pytest.raises(bench.FlowError):
        bench.route_violations("", case("route_three.log"), 0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.read_text(str(tmp_path / "5_route_drc.rpt"))


# the command, without the flow

def fake_tools(folder, make_status):
    folder.mkdir()
    for tool in bench.TOOLS:
        script = folder / tool
        script.write_text(f"#!/bin/sh\nexit {make_status if tool == 'make' else 0}\n")
        script.chmod(0o755)
    return str(folder)


def run_bench(tmp_path, path, flow_home):
    env = dict(os.environ, PATH=path, FLOW_HOME=flow_home, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flow_bench.py")],
                          env=env, cwd=ROOT, capture_output=True, text=True)


def assert_no_figures(done):
    assert done.returncode != 0
    printed = [line.split("=")[0].strip() for line in done.stdout.splitlines() if "=" in line]
    assert not set(printed) & set(FIGURES), done.stdout


@pytest.fixture
def flow_home(tmp_path):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("all:\n")
    return str(home)


def test_missing_tools_fail(tmp_path, flow_home):
    empty = tmp_path / "bin"
    empty.mkdir()
    assert_no_figures(run_bench(tmp_path, str(empty), flow_home))


def test_failed_make_fails(tmp_path, flow_home):
    assert_no_figures(run_bench(tmp_path, fake_tools(tmp_path / "bin", 2), flow_home))


def test_flow_that_leaves_no_layout_fails(tmp_path, flow_home):
    assert_no_figures(run_bench(tmp_path, fake_tools(tmp_path / "bin", 0), flow_home))


# power at the typical corner

def test_known_power_report_gives_its_total():
    assert bench.total_power_w(case("power_typical.log")) == pytest.approx(2.571688e-05, rel=1e-6)


@pytest.mark.parametrize("change", ["no_total", "garbled", "parts_disagree", "two_totals"])
def test_bad_power_report_fails(change):
    text = case("power_typical.log")
    total = "Total                2.218271e-05 3.435226e-06 9.894433e-08 2.571688e-05 100.0%"
    if change == "no_total":
        text = text.replace(total, "")
    elif change == "garbled":
        text = text.replace(total, total.replace("3.435226e-06", "3.43x226e-06"))
    elif change == "parts_disagree":
        text = text.replace(total, total.replace("2.571688e-05", "5.143376e-05"))
    else:
        text = text + total + "\n"
    with pytest.raises(bench.FlowError):
        bench.total_power_w(text)


# the sections of paths_CORNER.rpt (R22)
# paths_good.rpt is the slow corner's report of the routed counter, abridged to its first path and
# its sections. paths_failing.rpt is flow/corner_sta.tcl on the same layout with the limits
# tightened (max transition 0.53 ns, capacitance 0.053 pF, fanout 6), an output delay on code[1]
# alone and the parasitics of two nets left out of the SPEF, abridged alike. paths_garbled.rpt is
# the good report cut in the middle of its last section, as a write that stopped.

def test_good_path_report_passes():
    entries = bench.report_entries(case("paths_good.rpt"))
    assert set(entries) == set(bench.REPORT_SECTIONS)
    assert all(not found for found in entries.values())
    bench.check_path_report(case("paths_good.rpt"), "slow")


def test_failing_path_report_fails_with_every_section():
    entries = bench.report_entries(case("paths_failing.rpt"))
    assert {name: len(found) for name, found in entries.items()} == {
        "max_slew": 9, "max_capacitance": 2, "max_fanout": 70,
        "unconstrained_endpoints": 1, "check_setup": 1, "unannotated": 2}
    assert "code[0]" in entries["unconstrained_endpoints"][0]
    assert "code[1]" not in entries["unconstrained_endpoints"][0].replace("code[10]", "").replace("code[11]", "")
    with pytest.raises(bench.FlowError, match="max_slew 9"):
        bench.check_path_report(case("paths_failing.rpt"), "slow")


def failing_section_alone(name):
    """The good report with one section taken from the failing one."""
    good, failing = case("paths_good.rpt"), case("paths_failing.rpt")

    def section(text):
        start = text.index(f"orcip begin {name}\n")
        end = text.index(f"orcip end {name}", start)
        return text[start:text.index("\n", end) + 1]

    return good.replace(section(good), section(failing))


@pytest.mark.parametrize("name", bench.REPORT_SECTIONS)
def test_an_entry_in_any_one_section_fails(name):
    text = failing_section_alone(name)
    entries = bench.report_entries(text)
    assert [section for section, found in entries.items() if found] == [name]
    with pytest.raises(bench.FlowError, match=name):
        bench.check_path_report(text, "fast")


def test_garbled_path_report_fails():
    with pytest.raises(bench.FlowError, match="cut"):
        bench.check_path_report(case("paths_garbled.rpt"), "slow")


@pytest.mark.parametrize("name", bench.REPORT_SECTIONS)
def test_missing_section_fails(name):
    good = case("paths_good.rpt")
    start = good.index(f"orcip begin {name}\n")
    end = good.index("\n", good.index(f"orcip end {name}", start)) + 1
    with pytest.raises(bench.FlowError, match=f"lacks the section {name}"):
        bench.check_path_report(good[:start] + good[end:], "slow")


def test_empty_path_report_fails():
    with pytest.raises(bench.FlowError, match="lacks the sections"):
        bench.check_path_report(case("paths_good.rpt").split("orcip begin")[0], "slow")


@pytest.mark.parametrize("old, new", [
    ("orcip end max_slew 9", "orcip end max_slew 8"),       # rows and OpenSTA's count disagree
    ("orcip end max_slew 9", "orcip end max_slew"),         # the count is gone
    ("orcip end unannotated", "orcip end unannotated 0"),   # a count where none belongs
    ("Found 2 unannotated", "Found 3 unannotated"),         # drivers listed and counted disagree
    ("0.5434   -0.0134 (VIOLATED)", "0.5434   -0.0134 (VIOLATE"),  # a row cut short
    ("orcip begin max_fanout", "orcip begin max_fan"),      # an unknown section
    ("orcip end max_capacitance 2\n", ""),                  # a section left open
])
def test_garbled_section_fails(old, new):
    text = case("paths_failing.rpt")
    assert old in text
    with pytest.raises(bench.FlowError):
        bench.report_entries(text.replace(old, new, 1))


def test_section_twice_fails():
    good = case("paths_good.rpt")
    with pytest.raises(bench.FlowError, match="twice"):
        bench.report_entries(good + "orcip begin max_slew\norcip end max_slew 0\n")
