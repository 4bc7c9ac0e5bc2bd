#!/usr/bin/env python3
"""fr_control outputs left unknown by reset, on the RTL and on the synthesised netlist"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_measure as measure
from logic_replay import run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "tests", "logic", "fr_control_reset_tb.sv")
RTL = [os.path.join(ROOT, "rtl", name) for name in ("fr_levels.sv", "fr_sequencer.sv", "fr_burst.sv", "fr_control.sv")]
NETLIST = os.path.join(ROOT, "build", "logic", "fr_control_syn.v")
CASES = 8


def say(message):
    print(f"logic_reset: {message}", flush=True)


def kit_models():
    models = os.path.join(measure.pdk_root(), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    return [os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v")]


def unknown_outputs(log):
    """Unknown output bits from one reset run, which must have run every case."""
    cases = re.search(r"^logic_reset: (\d+) cases", log, re.MULTILINE)
    if cases is None or int(cases.group(1)) != CASES:
        raise measure.MeasureError("the reset test did not finish its cases")
    found = measure.figures(log).get("unknown_outputs")
    if found is None or found < 0 or found != int(found):
        raise measure.MeasureError("the reset test printed no count of unknown outputs")
    return int(found)


def main():
    work = measure.icarus_folder(ROOT)
    views = {"rtl": (["-g2012", "-Wall"], RTL),
             "netlist": (["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"], [NETLIST] + kit_models())}

    # Run the test on each view
    counts = {}
    for view, (flags, sources) in views.items():
        for source in sources + [TESTBENCH]:
            if not os.path.isfile(source):
                raise measure.MeasureError(f"missing {source}, run make synth")
        program = os.path.join(work, f"reset_{view}.vvp")
        run(["iverilog"] + flags + ["-s", "fr_control_reset_tb", "-o", program] + sources + [TESTBENCH], work)
        log = run(["vvp", "-n", program], work)
        with open(os.path.join(work, f"reset_{view}.log"), "w") as handle:
            handle.write(log)
        counts[view] = unknown_outputs(log)
        say(f"{view}: {counts[view]} output bits unknown after reset")
        print(f"{view}_unknown_outputs = {counts[view]}")

    print(f"unknown_outputs = {max(counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"logic_reset: {error}", flush=True)
        sys.exit(1)
