#!/usr/bin/env python3
"""PFM selector logic flow"""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "pfm_selector" / "config.mk"
SDC = ROOT / "flow" / "pfm_selector" / "constraint.sdc"
THREADS = 2

STAGES = ["synth", "floorplan", "place", "cts", "route"]
CORNERS = ["slow", "fast"]

EXTRACT_TCL = """
read_db $::env(ROUTED_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)
"""

# The section lines are what the parser reads
TIMING_TCL = """
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(ROUTED_ODB)
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] == "CORE"} {
        incr cells
    }
}
set die [$block getDieArea]
puts [format "design: %d cells, die %.2f x %.2f um" $cells \\
    [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]]

puts "section: checks"
check_setup -verbose
puts "section: setup"
report_checks -path_delay max -group_path_count 1 -digits 4
puts "section: hold"
report_checks -path_delay min -group_path_count 1 -digits 4
puts "section: end"
"""


class FlowError(Exception):
    pass


def read_report(path):
    """Return a report's text, or raise FlowError if it is missing."""
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def section(text, name):
    match = re.search(rf"(?ms)^section: {name}\s*$(.*?)^section: ", text)
    if not match:
        raise FlowError(f"timing report has no complete '{name}' section")
    return match[1]


def worst_in_section(text, name):
    """Return the least slack among the paths of one section."""
    body = section(text, name)
    if "No paths found" in body:
        raise FlowError(f"no {name} paths were timed")
    slack_lines = [line for line in body.splitlines() if "slack" in line]
    if not slack_lines:
        raise FlowError(f"no slack in the '{name}' section")
    slacks = []
    for line in slack_lines:
        match = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise FlowError(f"garbled slack line: {line.strip()!r}")
        value = float(match[1])
        if (value < 0) != (match[2] == "VIOLATED"):
            raise FlowError(f"slack and verdict disagree: {line.strip()!r}")
        slacks.append(value)
    return min(slacks)


def parse_timing(text):
    """Return the worst setup and hold slack (ns) of one corner's report."""
    warnings = re.findall(r"(?m)^\[(?:WARNING|ERROR) STA-\d+\].*$", text)
    if warnings:
        raise FlowError(f"the timer warned while reading the design: {warnings[0]}")
    problems = section(text, "checks").strip()
    if problems:
        raise FlowError(f"check_setup reports: {problems.splitlines()[0]}")
    return {
        "setup_slack_ns": worst_in_section(text, "setup"),
        "hold_slack_ns": worst_in_section(text, "hold"),
    }


def worst_corner(results):
    """Return the least of each slack over a list of corner results."""
    if not results:
        raise FlowError("no corner was timed")
    return {name: min(result[name] for result in results) for name in results[0]}


def parse_drc(report, log):
    """Return the detailed router's final violation count.

    The router writes an empty report when it ends clean, so the count in its
    log must agree with the report before either is believed.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    if report.strip() and listed == 0:
        raise FlowError("the DRC report lists no violation in a form that can be read")
    if listed != int(counts[-1]):
        raise FlowError(f"the DRC report lists {listed} violations, the log {counts[-1]}")
    return listed


def parse_antennas(report, log):
    """Return the pins that break the antenna rule at the last check."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("the detailed route log gives no antenna count")
    nets, pins = int(nets[-1]), int(pins[-1])
    if (nets == 0) != (pins == 0) or (pins == 0) != (report.strip() == ""):
        raise FlowError("the antenna report and the log's antenna counts disagree")
    return pins


def corner_liberty(config):
    """Return each corner's Liberty file name, as the flow's config gives it."""
    files = {}
    for corner in CORNERS:
        names = re.findall(rf"(?m)^export {corner.upper()}_LIB_FILES = \$\(LIBERTY_DIR\)/(\S+\.lib)\s*$", config)
        if len(names) != 1:
            raise FlowError(f"the flow's config names no single {corner} Liberty file")
        files[corner] = names[0]
    return files


def run(command, log_path, env=None):
    """Run a command, keep its output in a log and fail on a non-zero exit."""
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = read_report(log_path).splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    base = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(base) / "logic_flow" if base else ROOT / "build" / "logic_flow"

    try:
        flow_home = pathlib.Path(os.environ["FLOW_HOME"])
        pdk_root = pathlib.Path(os.environ["PDK_ROOT"])
    except KeyError as error:
        print(f"logic_flow: failed: {error.args[0]} is not set", file=sys.stderr)
        return 1

    # Start from an empty run folder, so that no stale stage is reused
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    results = folder / "results" / "sky130hd" / "pfm_selector" / "base"
    reports = folder / "reports" / "sky130hd" / "pfm_selector" / "base"
    logs = folder / "logs" / "sky130hd" / "pfm_selector" / "base"
    start = child_cpu_seconds()

    try:
        liberty = corner_liberty(read_report(DESIGN_CONFIG))

        # Run the stock flow up to detailed routing
        for stage in STAGES:
            print(f"logic_flow: {stage}", flush=True)
            run(
                [
                    "make", "-C", str(flow_home),
                    f"DESIGN_CONFIG={DESIGN_CONFIG}",
                    f"WORK_HOME={folder}",
                    f"NUM_CORES={THREADS}",
                    stage,
                ],
                folder / f"make_{stage}.log",
            )

        # Extract parasitics from the routed design
        print("logic_flow: extracting parasitics", flush=True)
        env = dict(os.environ)
        env.update(
            ROUTED_ODB=str(results / "5_route.odb"),
            ROUTED_SPEF=str(folder / "5_route.spef"),
            RCX_RULES=str(flow_home / "platforms" / "sky130hd" / "rcx_patterns.rules"),
            CONSTRAINTS=str(SDC),
        )
        script = folder / "extract.tcl"
        script.write_text(EXTRACT_TCL)
        run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(script)],
            folder / "extract.log", env)

        # Time each corner in a session of its own
        timing = []
        script = folder / "timing.tcl"
        script.write_text(TIMING_TCL)
        for corner in CORNERS:
            print(f"logic_flow: timing at the {corner} corner ({liberty[corner]})", flush=True)
            env["CORNER_LIBERTY"] = str(pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / liberty[corner])
            report_path = folder / f"timing_{corner}.rpt"
            run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)], report_path, env)
            text = read_report(report_path)
            slacks = parse_timing(text)
            timing.append(slacks)
            for line in text.splitlines():
                if line.startswith("design:"):
                    print(f"  {line}", flush=True)
            print(f"  setup {slacks['setup_slack_ns']:.4f} ns, hold {slacks['hold_slack_ns']:.4f} ns", flush=True)

        # Count routing and antenna violations
        print("logic_flow: reading the router's reports", flush=True)
        route_log = read_report(logs / "5_2_route.log")
        drc = parse_drc(read_report(reports / "5_route_drc.rpt"), route_log)
        antennas = parse_antennas(read_report(reports / "drt_antennas.log"), route_log)
        print(f"  {drc} DRC and {antennas} antenna violations", flush=True)

        worst = worst_corner(timing)
    except (FlowError, OSError) as error:
        print(f"logic_flow: failed: {error}", file=sys.stderr)
        return 1

    print(f"logic_flow: {child_cpu_seconds() - start:.0f} s of CPU in {folder}", flush=True)
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
