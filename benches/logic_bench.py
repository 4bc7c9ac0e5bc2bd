#!/usr/bin/env python3
"""fr_control self-checking bench around the real-number model, in Icarus"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, path) for path in (
    "rtl/fr_levels.sv", "rtl/fr_sequencer.sv", "rtl/fr_burst.sv", "rtl/fr_control.sv",
    "model/fr_analog.sv", "tests/logic/fr_logic_bench.sv")]
CHECKS = 60
TOOL_SECONDS = 900


def say(message):
    print(f"logic_bench: {message}", flush=True)


def failures(log, expected_checks=CHECKS):
    """Failure count of a finished bench log, cross-checked with its FAIL lines."""
    ran = re.search(r"^logic_bench: (\d+) checks$", log, re.MULTILINE)
    if ran is None:
        raise measure.MeasureError("the bench did not finish")
    if int(ran.group(1)) != expected_checks:
        raise measure.MeasureError(f"the bench ran {ran.group(1)} checks, not {expected_checks}")
    count = measure.figures(log).get("failures")
    if count is None or count < 0 or count != int(count):
        raise measure.MeasureError("the bench printed no failure count")
    listed = len(re.findall(r"^FAIL ", log, re.MULTILINE))
    passed = len(re.findall(r"^PASS ", log, re.MULTILINE))
    if listed != count or listed + passed != expected_checks:
        raise measure.MeasureError(f"the bench counts {int(count)} failures but lists {listed} "
                                   f"and {passed} passes")
    return int(count)


def main():
    work = measure.icarus_folder(ROOT)
    for source in SOURCES:
        if not os.path.isfile(source):
            raise measure.MeasureError(f"missing {source}")

    # Compile
    program = os.path.join(work, "logic_bench.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "fr_logic_bench", "-o", program] + SOURCES,
                            capture_output=True, text=True, timeout=TOOL_SECONDS)
    if result.returncode != 0 or re.search(r": error:|syntax error", result.stderr):
        raise measure.MeasureError(f"iverilog failed: {result.stderr.strip()[-600:]}")

    # Run, listing each check as it ends
    say(f"running {program}")
    lines = []
    try:
        process = subprocess.Popen(["vvp", "-n", program], cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise measure.MeasureError(f"cannot run vvp: {error}")
    for line in process.stdout:
        lines.append(line.rstrip("\n"))
        if line.startswith(("FAIL ", "PASS ", "logic_bench:")):
            print(line, end="", flush=True)
    if process.wait(timeout=TOOL_SECONDS) != 0:
        raise measure.MeasureError(f"vvp exited with {process.returncode}")
    log = "\n".join(lines)
    with open(os.path.join(work, "logic_bench.log"), "w") as handle:
        handle.write(log + "\n")
    if re.search(r"^(ERROR|FATAL)|fr_analog: no phase", log, re.MULTILINE):
        raise measure.MeasureError("the model or the simulator reported an error")

    print(f"failures = {failures(log)}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", flush=True)
        sys.exit(1)
