#!/usr/bin/env python3
"""The counter through the stock OpenROAD flow on ihp-sg13g2, then its slack at each corner and its route violations.

Each corner's session (flow/corner_sta.tcl) also writes paths_CORNER.rpt, whose sections between
"orcip begin NAME" and "orcip end NAME" lines must all be there and all be empty: slew,
capacitance and fanout violators, unconstrained endpoints, the other setup checks and the nets
without parasitics. A missing or garbled section, or any entry in one, stops the bench with a
non-zero exit, so that no slack is printed from a corner that was not timed in full."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
PLATFORM = "ihp-sg13g2"
DESIGN = "orcip_counter"
VARIANT = "base"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
TOOLS = ("make", "yosys", "openroad", "klayout")

# the printed slack has four decimals
SLACK_TOLERANCE_NS = 0.0011

SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group \S.*$")
END_ROW = re.compile(
    r"^(\S+)(?: \(\S+\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$"
)
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
UNROUTED_LINE = re.compile(r"^orcip unrouted_nets (\S+)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")

# sections of paths_CORNER.rpt: the violator sections end with OpenSTA's own count
VIOLATOR_SECTIONS = ("max_slew", "max_capacitance", "max_fanout")
CHECK_SECTIONS = ("unconstrained_endpoints", "check_setup")
REPORT_SECTIONS = VIOLATOR_SECTIONS + CHECK_SECTIONS + ("unannotated",)
SECTION_MARK = re.compile(r"^orcip (begin|end) (\S+)(?: (\d+))?\s*$")
# report_check_types -violators: a title, a heading, a rule, then one row a violator
VIOLATOR_TITLE = re.compile(r"^max (slew|capacitance|fanout)\s*$")
VIOLATOR_HEADING = re.compile(r"^Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack\s*$")
# (OpenSTA leaves a fanout slack of -1 blank)
VIOLATOR_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)? \(VIOLATED\)\s*$")
RULE = re.compile(r"^-{10,}\s*$")
# check_setup -verbose: a warning with its count, then the objects indented
CHECK_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.?\s*$")
# report_parasitic_annotation -report_unannotated: two counts, each followed by its drivers
ANNOTATION_COUNT = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")
SHOWN_ENTRIES = 10


class FlowError(Exception):
    """A figure that cannot be read."""


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def worst(values):
    """The smallest slack; there must be one."""
    values = list(values)
    if not values:
        raise FlowError("no slack to take the worst of")
    return min(values)


def end_report_slacks(text):
    """Slacks of OpenSTA's '-format end' reports, {'setup': [...], 'hold': [...]}.

    Each row must give its slack as required minus actual (setup) or actual minus required
    (hold), and say VIOLATED exactly when the slack is negative."""
    slacks = {"setup": [], "hold": []}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        heading = SECTION.match(line)
        if heading:
            section = "setup" if heading.group(1).startswith("max") else "hold"
            continue
        if "(MET)" not in line and "(VIOLATED)" not in line:
            continue
        row = END_ROW.match(line)
        if not row or section is None:
            raise FlowError(f"line {number} of the timing report is not a slack row: {line.strip()[:80]}")
        required, actual, slack = (float(value) for value in row.group(2, 3, 4))
        expected = required - actual if section == "setup" else actual - required
        if abs(expected - slack) > SLACK_TOLERANCE_NS:
            raise FlowError(f"line {number}: slack {slack} is not {section} required and actual ({expected:.4f})")
        if (row.group(5) == "VIOLATED") != (slack < 0):
            raise FlowError(f"line {number}: slack {slack} marked {row.group(5)}")
        slacks[section].append(slack)
    return slacks


def reported_worst(text, side):
    """The 'worst slack max|min' line, which must appear once with a finite number."""
    found = []
    for line in text.splitlines():
        match = WORST_LINE.match(line)
        if match and match.group(1) == side:
            found.append(match.group(2))
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {side}' lines, one wanted")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"worst slack {side} is {found[0]}: nothing is timed")
    return value


def corner_slacks(text):
    """Worst setup and hold slack in ns of one corner's session log, the rows and the totals agreeing."""
    rows = end_report_slacks(text)
    figures = []
    for section, side in (("setup", "max"), ("hold", "min")):
        slack = worst(rows[section])
        total = reported_worst(text, side)
        if abs(slack - total) > SLACK_TOLERANCE_NS:
            raise FlowError(f"worst {section} row {slack} differs from worst slack {side} {total}")
        figures.append(slack)
    return tuple(figures)


def unrouted_nets(text):
    """The count of nets with two pins or more and no wire, from corner_sta.tcl."""
    found = [match.group(1) for match in map(UNROUTED_LINE.match, text.splitlines()) if match]
    if len(found) != 1 or not found[0].isdigit():
        raise FlowError(f"no single count of unrouted nets in the corner log ({found})")
    return int(found[0])


def drc_report_violations(text):
    """Violations in the detailed router's DRC report; an empty report holds none."""
    if not text.strip():
        return 0
    kinds = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    boxes = sum(1 for line in text.splitlines() if line.strip().startswith("bbox ="))
    if kinds == 0 or kinds != boxes:
        raise FlowError(f"DRC report: {kinds} violation types against {boxes} boxes")
    return kinds


def route_log_violations(text):
    """The router's last count of violations, from a log that ran to the end."""
    if ROUTE_DONE not in text:
        raise FlowError("the detailed router's log does not end its routing")
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowError("the detailed router's log has no count of violations")
    return int(counts[-1])


def route_violations(report_text, log_text, unrouted):
    """DRC violations, the report agreeing with the log, plus unrouted nets."""
    in_report = drc_report_violations(report_text)
    in_log = route_log_violations(log_text)
    if in_report != in_log:
        raise FlowError(f"DRC report has {in_report} violations, the router's log {in_log}")
    return in_report + unrouted


def total_power_w(text):
    """Total power in W of OpenSTA's report_power: the one Total row, its parts adding up."""
    rows = [match for match in map(POWER_TOTAL.match, text.splitlines()) if match]
    if len(rows) != 1:
        raise FlowError(f"{len(rows)} Total rows in the power report, one wanted")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0].groups())
    except ValueError:
        raise FlowError(f"the power report's Total row is not numbers: {rows[0].group(0)[:80]}") from None
    if not math.isfinite(total) or total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"the power report's Total row does not add up: {rows[0].group(0)[:80]}")
    return total


def report_sections(text):
    """The bodies of the sections of a paths_CORNER.rpt, {name: ([(line number, line)], count)}.

    Every section of REPORT_SECTIONS must be there once, opened and closed in turn; the end mark of
    a violator section carries a count, the others none. Text outside the sections (the paths in
    full) is not read."""
    sections = {}
    current, body = None, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("orcip"):
            if current is not None:
                body.append((number, line))
            continue
        mark = SECTION_MARK.match(line)
        if not mark:
            raise FlowError(f"line {number} of the path report is not a section mark: {line.strip()[:80]}")
        kind, name, count = mark.groups()
        if name not in REPORT_SECTIONS:
            raise FlowError(f"line {number} of the path report marks an unknown section {name}")
        if kind == "begin":
            if current is not None:
                raise FlowError(f"line {number}: section {name} begins inside section {current}")
            if name in sections:
                raise FlowError(f"line {number}: section {name} appears twice")
            if count is not None:
                raise FlowError(f"line {number}: the beginning of section {name} carries a count")
            current, body = name, []
            continue
        if current != name:
            raise FlowError(f"line {number}: section {name} ends where {current or 'no section'} is open")
        if (count is None) == (name in VIOLATOR_SECTIONS):
            raise FlowError(f"line {number}: the end of section {name} "
                            f"{'lacks its count' if count is None else 'carries a count'}")
        sections[name] = (body, None if count is None else int(count))
        current = None
    if current is not None:
        raise FlowError(f"section {current} of the path report has no end: the report is cut")
    missing = [name for name in REPORT_SECTIONS if name not in sections]
    if missing:
        raise FlowError(f"the path report lacks the section{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    return sections


def violator_entries(name, body, count):
    """Rows of report_check_types -violators; their number must be OpenSTA's count."""
    entries = []
    for number, line in body:
        if not line.strip() or VIOLATOR_TITLE.match(line) or VIOLATOR_HEADING.match(line) or RULE.match(line):
            continue
        row = VIOLATOR_ROW.match(line)
        if not row:
            raise FlowError(f"line {number} of section {name} is not a violator row: {line.strip()[:80]}")
        pin, limit, value, slack = row.groups()
        entries.append(f"{name}: {pin} at {value}, limit {limit}")
    if len(entries) != count:
        raise FlowError(f"section {name} lists {len(entries)} violators where OpenSTA counts {count}")
    return entries


def check_entries(name, body):
    """Findings of check_setup -verbose: each warning is one, with the objects listed under it."""
    findings = []  # [heading, [objects]]
    for number, line in body:
        if not line.strip():
            continue
        warning = CHECK_WARNING.match(line)
        if warning:
            findings.append([f"{warning.group(1)} {warning.group(2)}", []])
        elif line.startswith(" ") and findings:
            findings[-1][1].append(line.strip())
        elif line.startswith(" "):
            raise FlowError(f"line {number} of section {name} lists an object under no warning: {line.strip()[:80]}")
        else:
            # a finding in a form not known here still counts
            findings.append([line.strip()[:80], []])
    return [f"{name}: {heading}" + (f" ({', '.join(objects)})" if objects else "")
            for heading, objects in findings]


def annotation_entries(body):
    """Drivers without parasitics: both counts once, each with as many drivers listed under it."""
    counts, listed, kind = {}, {}, None
    for number, line in body:
        if not line.strip():
            continue
        found = ANNOTATION_COUNT.match(line)
        if found:
            kind = found.group(2)
            if kind in counts:
                raise FlowError(f"line {number}: the {kind} drivers are counted twice")
            counts[kind] = int(found.group(1))
            listed[kind] = []
        elif line.startswith(" ") and kind is not None:
            listed[kind].append(line.strip())
        else:
            raise FlowError(f"line {number} of section unannotated is not read: {line.strip()[:80]}")
    entries = []
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise FlowError(f"section unannotated has no count of {kind} drivers")
        if len(listed[kind]) != counts[kind]:
            raise FlowError(f"section unannotated lists {len(listed[kind])} {kind} drivers, "
                            f"where it counts {counts[kind]}")
        entries += [f"unannotated: {driver} ({kind})" for driver in listed[kind]]
    return entries


def report_entries(text):
    """Every entry of a paths_CORNER.rpt's sections, {section: [entry, ...]}; a garbled report raises."""
    sections = report_sections(text)
    entries = {}
    for name, (body, count) in sections.items():
        if name in VIOLATOR_SECTIONS:
            entries[name] = violator_entries(name, body, count)
        elif name in CHECK_SECTIONS:
            entries[name] = check_entries(name, body)
        else:
            entries[name] = annotation_entries(body)
    return entries


def check_path_report(text, corner):
    """Raises unless every section of the corner's path report is there and empty."""
    by_section = report_entries(text)
    found = [name for name in REPORT_SECTIONS if by_section[name]]
    if found:
        counts = ", ".join(f"{name} {len(by_section[name])}" for name in found)
        shown = "; ".join(by_section[name][0][:160] for name in found)
        raise FlowError(f"paths_{corner}.rpt has entries ({counts}), the first of each: {shown}")


def require_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {' '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    return flow_home


def run(command, log_path, cwd, env=None):
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log_path}")


def run_flow(flow_home, work):
    """ORFS from RTL to 6_final.odb in work, on one thread, from a clean start."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder, PLATFORM, DESIGN), ignore_errors=True)
    command = [
        "make", f"--file={flow_home}/Makefile",
        f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", "all",
    ]
    # make starts in work, so that nothing the tools write lands in FLOW_HOME
    run(command, os.path.join(work, "flow.log"), cwd=work)


def corner_session(work, results, corner, script="corner_sta.tcl", lib=None):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PLATFORM, "libs.ref", "sg13g2_stdcell", "lib")
    env = dict(os.environ)
    env.update(
        ORCIP_LIB=os.path.join(kit, lib or CORNER_LIBS[corner]),
        ORCIP_ODB=os.path.join(results, "6_final.odb"),
        ORCIP_SPEF=os.path.join(results, "6_final.spef"),
        ORCIP_SDC=os.path.join(FLOW, "orcip_counter.sdc"),
        ORCIP_REPORT=os.path.join(work, f"paths_{corner}.rpt"),
    )
    for name in ("ORCIP_LIB", "ORCIP_ODB", "ORCIP_SPEF"):
        if not os.path.isfile(env[name]):
            raise FlowError(f"missing {env[name]}")
    log = os.path.join(work, f"{os.path.splitext(script)[0]}_{corner}.log")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", os.path.join(FLOW, script)]
    run(command, log, cwd=work, env=env)
    return read_text(log)


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    try:
        flow_home = require_tools()
        run_flow(flow_home, work)
        flow_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow CPU time: {flow_cpu.ru_utime + flow_cpu.ru_stime:.0f} s, in {work}")

        results = os.path.join(work, "results", PLATFORM, DESIGN, VARIANT)
        for name in ("6_final.odb", "6_final.gds"):
            if not os.path.isfile(os.path.join(results, name)):
                raise FlowError(f"the flow left no {name} in {results}")
        figures = {}
        unrouted = set()
        for corner in CORNER_LIBS:
            text = corner_session(work, results, corner)
            try:
                check_path_report(read_text(os.path.join(work, f"paths_{corner}.rpt")), corner)
            except FlowError as error:
                raise FlowError(f"{corner} corner: {error}") from None
            figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = corner_slacks(text)
            unrouted.add(unrouted_nets(text))
        if len(unrouted) != 1:
            raise FlowError(f"the corners count unrouted nets differently: {sorted(unrouted)}")

        logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
        reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
        figures["route_violations"] = route_violations(
            read_text(os.path.join(reports, "5_route_drc.rpt")),
            read_text(os.path.join(logs, "5_2_route.log")),
            unrouted.pop(),
        )
        # power at the typical corner with a conversion's activity, quoted beside the core's
        figures["counter_power_uw"] = 1e6 * total_power_w(
            corner_session(work, results, "typical", script="power.tcl", lib=TYPICAL_LIB))
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"counter_power_uw = {figures['counter_power_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
