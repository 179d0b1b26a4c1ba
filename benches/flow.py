#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py  Stock flow run, final timing, DRC and reset test
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from llaclk import bench, cosim  # noqa: E402
from logic import reset_test  # noqa: E402

FLOW    = ROOT / "flow"
SCRIPT  = FLOW / "flow.sh"
MEASURE = FLOW / "measure.tcl"
SDC     = FLOW / "constraints.sdc"
TOP     = cosim.LOGIC

CELLS   = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" \
          / "sky130_fd_sc_hd" / "verilog"
MODELS  = (CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v")
# Functional cell models with a 1 ns clock-to-output on every flop
DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}

# Slack beyond this is OpenSTA's infinity: no path was timed
SLACK_LIMIT_NS = 1000.0


class FlowError(bench.BenchError):
    """A flow report that is missing or cannot be read."""


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the report")
    if len(found) > 1:
        raise FlowError(f"{len(found)} lines of {what} in the report, expected one")
    return found[0]


def number(value, what):
    try:
        result = float(value)
    except ValueError as error:
        raise FlowError(f"{what} {value!r} is not a number") from error
    if not math.isfinite(result):
        raise FlowError(f"{what} is {value}")
    return result


def make_variables(text):
    """NAME: value lines that the flow Makefile's print- targets give."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z][A-Z0-9_]*): ?(.*)$", line)
        if match:
            found[match.group(1)] = match.group(2).strip()
    return found


def corner_libraries(variables):
    """Corner name to its Liberty files, from CORNERS and <CORNER>_LIB_FILES."""
    names = variables.get("CORNERS", "").split()
    if not names:
        raise FlowError("the flow configuration names no CORNERS")
    corners = {}
    for name in names:
        key = f"{name.upper()}_LIB_FILES"
        files = variables.get(key, "").split()
        if not files:
            raise FlowError(f"the flow configuration gives no {key}")
        corners[name] = [pathlib.Path(path) for path in files]
    return corners


def worst_slack(text):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    slack = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        value = number(one_match(rf"^worst slack {kind} (\S+)\s*$", text,
                                 f"worst {check} slack"), f"worst {check} slack")
        if abs(value) > SLACK_LIMIT_NS:
            raise FlowError(f"worst {check} slack {value} ns: nothing was timed")
        slack[check] = value
    return slack


def timing_warnings(text):
    """Count of each check_setup warning, which must have run to the end."""
    if not re.search(r"^Setup checks complete$", text, re.MULTILINE):
        raise FlowError("check_setup did not complete")
    found = {}
    for count, kind in re.findall(r"^Warning: There (?:is|are) (\d+) (.+?)\.\s*$",
                                  text, re.MULTILINE):
        found[kind] = found.get(kind, 0) + int(count)
    return found


def logic_cells(text):
    return int(one_match(r"^Logic cells: (\d+)\s*$", text, "logic cell count"))


def antenna_violations(text):
    """Nets and pins that break the antenna rule."""
    nets = one_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text,
                     "antenna net count")
    pins = one_match(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text,
                     "antenna pin count")
    return int(nets), int(pins)


def drc_violations(path):
    """Markers in the detailed router's DRC report; an empty report is clean."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"no DRC report {path}")
    count = 0
    for index, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"{path} line {index}: {line.strip()!r} is no DRC marker")
    return count


def worst(values):
    """(corner, value) of the lowest value of a corner-to-slack dict."""
    if not values:
        raise FlowError("no corner to take the worst of")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


def netlist_cells(path):
    """Instances of kit cells in a flat Verilog netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"no netlist {path}")
    return len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", path.read_text(encoding="utf-8"),
                          re.MULTILINE))


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def flow(folder, *targets, log):
    environment = {**os.environ, "LLACLK_TOP": TOP}
    with open(log, "w", encoding="utf-8") as stream:
        status = subprocess.run([str(SCRIPT), str(folder), *targets], env=environment,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow.sh {' '.join(targets)} ended with {status}, see {log}")
    return pathlib.Path(log).read_text(encoding="utf-8")


def measure(results, corner, libraries, folder, layout):
    """One openroad session on the final database with one corner's Liberty."""
    environment = {**os.environ,
                   "LLACLK_ODB": str(results / "6_final.odb"),
                   "LLACLK_SPEF": str(results / "6_final.spef"),
                   "LLACLK_SDC": str(SDC),
                   "LLACLK_CORNER": corner,
                   "LLACLK_LIBERTY": " ".join(str(path) for path in libraries)}
    if layout:
        (folder / "drc.rpt").unlink(missing_ok=True)
        environment["LLACLK_DRC_REPORT"] = str(folder / "drc.rpt")
        environment["LLACLK_ANTENNA_REPORT"] = str(folder / "antenna.rpt")
    for name in ("LLACLK_ODB", "LLACLK_SPEF"):
        if not pathlib.Path(environment[name]).is_file():
            raise FlowError(f"no {environment[name]}")
    log = folder / f"measure_{corner}.log"
    with open(log, "w", encoding="utf-8") as stream:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(MEASURE)],
                                env=environment, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"openroad on corner {corner} ended with {status}, see {log}")
    return log.read_text(encoding="utf-8")


# ------------------------------------------------------------------------------
# Gate-level reset test
# ------------------------------------------------------------------------------

def gate_reset(netlist, folder):
    runner = cosim.build(folder / "build", toplevel=TOP, sources=[*MODELS, netlist],
                         defines=DEFINES)
    return reset_test(runner, folder / "reset")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = bench.environment()
    folder = corner.folder
    run = folder / "flow"

    start = time.monotonic()
    flow(run, "finish", log=folder / "flow.log")
    minutes = (time.monotonic() - start) / 60
    variables = make_variables(flow(run, "print-CORNERS", log=folder / "corners.log"))
    names = variables.get("CORNERS", "").split()
    if not names:
        raise FlowError("the flow configuration names no CORNERS")
    keys = [f"print-{name.upper()}_LIB_FILES" for name in names]
    variables.update(make_variables(flow(run, *keys, log=folder / "libraries.log")))
    corners = corner_libraries(variables)
    results = run / "results" / "sky130hd" / "llaclk" / "base"

    # Timing a corner at a time
    setup = {}
    hold = {}
    warnings = {}
    cells = None
    antennas = None
    drc = None
    for index, (name, libraries) in enumerate(corners.items()):
        text = measure(results, name, libraries, folder, layout=index == 0)
        slack = worst_slack(text)
        setup[name] = slack["setup"]
        hold[name] = slack["hold"]
        for kind, count in timing_warnings(text).items():
            warnings[kind] = max(warnings.get(kind, 0), count)
        cells = logic_cells(text)
        if index == 0:
            antennas = antenna_violations(text)
            drc = drc_violations(folder / "drc.rpt")
        print(f"corner {name}: {' '.join(path.name for path in libraries)}")

    # The netlist leaves out fill, tap, decap and antenna diode cells, and nothing else
    netlist = results / "6_final.v"
    listed = netlist_cells(netlist)
    if listed != cells:
        raise FlowError(f"{netlist} holds {listed} cells, the final database {cells}")

    unknown, problems = gate_reset(netlist, folder / "gates")

    setup_corner, setup_worst = worst(setup)
    hold_corner, hold_worst = worst(hold)
    for name in corners:
        print(f"{name}_setup_slack_ns = {setup[name]:.4f}")
        print(f"{name}_hold_slack_ns = {hold[name]:.4f}")
    print(f"setup_corner {setup_corner}  hold_corner {hold_corner}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antennas[0]}")
    print(f"antenna_pins = {antennas[1]}")
    print(f"violations = {drc + antennas[0]}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"cells = {cells}")
    print(f"unchecked_endpoints = {sum(warnings.values())}")
    print(f"flow_minutes = {minutes:.1f}")
    print(f"unknown_outputs = {unknown}")

    failed = False
    for kind, count in warnings.items():
        print(f"flow: check_setup: {count} {kind}", file=sys.stderr)
        failed = failed or count > 0
    for problem in problems:
        print(f"flow: gate-level reset test: {problem}", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    bench.count_cpu("flow", tool="yosys, openroad and iverilog")
    try:
        sys.exit(main())
    except (bench.BenchError, cosim.CosimError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
