#!/usr/bin/env python3
"""fr_control routed result: route violations and slack at the slow and fast corners"""

import json
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "fr_control", "base")
LOGS = os.path.join(ROOT, "build", "flow", "logs", "sky130hd", "fr_control", "base")
REPORTS = os.path.join(ROOT, "build", "flow", "reports", "sky130hd", "fr_control", "base")
SCRIPT = os.path.join(ROOT, "scripts", "flow_timing.tcl")
SDC = os.path.join(ROOT, "flow", "fr_control.sdc")
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60", "fast": "sky130_fd_sc_hd__ff_100C_1v95"}
TOOL_SECONDS = 600


def say(message):
    print(f"logic_flow: {message}", flush=True)


def route_violations(metrics_text, drc_text):
    """Detailed-route violations, from the flow's metrics and its DRC report.

    The two must agree, so that a report cut short is never read as clean.
    """
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise measure.MeasureError(f"garbled route metrics: {error}")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise measure.MeasureError("the route metrics hold no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != count:
        raise measure.MeasureError(f"the DRC report lists {listed} violations, the metrics {count}")
    return count


def corner_slacks(output):
    """Setup and hold slack in ns from one flow_timing.tcl run."""
    found = measure.figures(output)
    slacks = {}
    for kind in ("setup", "hold"):
        value = found.get(f"flow_timing_{kind}_ns")
        if value is None:
            raise measure.MeasureError(f"OpenSTA printed no {kind} slack")
        slacks[kind] = value
    unannotated = re.search(r"^Found (\d+) unannotated drivers", output, re.MULTILINE)
    partial = re.search(r"^Found (\d+) partially unannotated drivers", output, re.MULTILINE)
    if unannotated is None or partial is None:
        raise measure.MeasureError("OpenSTA printed no parasitic annotation report")
    if int(unannotated.group(1)) or int(partial.group(1)):
        raise measure.MeasureError(f"{unannotated.group(1)} drivers unannotated and "
                                   f"{partial.group(1)} partially annotated by the SPEF")
    return slacks


def worst_slack(slacks):
    """Worst of the setup and hold slacks."""
    if not slacks:
        raise measure.MeasureError("no slack to pick a worst from")
    return min(slacks.values())


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}, run make flow")


def run_corner(name, library):
    liberty = os.path.join(measure.pdk_root(), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                           "lib", library + ".lib")
    environment = dict(os.environ, FR_LIBERTY=liberty, FR_NETLIST=os.path.join(RESULTS, "6_final.v"),
                       FR_SPEF=os.path.join(RESULTS, "6_final.spef"), FR_SDC=SDC)
    if shutil.which("sta") is None:
        raise measure.MeasureError("sta is not on the PATH")
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", SCRIPT], env=environment, capture_output=True,
                                text=True, timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"OpenSTA took longer than {TOOL_SECONDS} s at {library}")
    output = result.stdout + result.stderr
    log = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")), f"timing_{name}.log")
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", output, re.MULTILINE):
        raise measure.MeasureError(f"OpenSTA failed at {library}, see {log}: {output.strip()[-400:]}")
    return corner_slacks(output)


def main():
    # Count the route violations
    violations = route_violations(read(os.path.join(LOGS, "5_2_route.json")),
                                  read(os.path.join(REPORTS, "5_route_drc.rpt")))
    say(f"{violations} detailed-route violations in {RESULTS}")

    # Time each corner with the routed parasitics
    worst = {}
    for name, library in CORNERS.items():
        slacks = run_corner(name, library)
        say(f"{library}: setup {slacks['setup']:.3f} ns, hold {slacks['hold']:.3f} ns")
        print(f"setup_{name}_ns = {slacks['setup']:.4f}")
        print(f"hold_{name}_ns = {slacks['hold']:.4f}")
        worst[name] = worst_slack(slacks)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"logic_flow: {error}", flush=True)
        sys.exit(1)
