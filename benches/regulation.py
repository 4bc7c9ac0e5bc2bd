#!/usr/bin/env python3
"""funnel-rail regulation after trim"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_bench as bench
import fr_measure as measure

TOOL = "regulation"
TRIM_VDD = 1.8
TRIM_TEMP = 27

# DAC step at the trim conditions, from `make comparator` at tt. A positive code raises
# the threshold, so the code that trims a die is its offset before trim over the step,
# with the sign turned, within half a step.
TRIM_STEP_MV = 1.289


def fail(message):
    bench.fail(TOOL, message)


def ratio_for(vref, vdd):
    """Ratio code from the datasheet table: 0 = 1/4, 1 = 1/3, 2 = 1/2, 3 = 2/3."""
    if vref < 0.45:
        return 0
    if vref < 0.8:
        return 1 if vdd > 1.9 else 2
    return 3


def plate_start(ratio, vref):
    """Top-plate voltages of C1 and C2 near the steady state, bottoms at 0."""
    return {0: (2 * vref, vref), 1: (vref, vref), 2: (vref, vref), 3: (vref / 2, vref / 2)}[ratio]


def trim_header(header):
    """The run's header at the trim conditions: same die and process, 27 C and 1.8 V."""
    text, count_temp = re.subn(r"(?m)^\.temp .*$", f".temp {TRIM_TEMP}", header)
    text, count_vdd = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={TRIM_VDD}", text)
    if count_temp != 1 or count_vdd != 1:
        fail("the header has no single .temp and .param vdd line to set the trim conditions")
    return text


def trim_code(log):
    """The code that the trim deck's log ends on, which must be one whole code in range.

    The search prints one line for each of its six trials ahead of the result.
    """
    trials = re.findall(r"(?m)^trim step (\d): code (-?\d+), cmp", log)
    if [int(step) for step, _ in trials] != list(range(6)):
        raise measure.MeasureError(f"the trim search did not print its six trials in order: {trials}")
    code = measure.figures(log).get("trim_code")
    if code is None or not -32 <= code <= 31 or code != int(code):
        raise measure.MeasureError(f"the trim search gave no code in range: {code}")
    return int(code)


def main():
    run_dir = bench.environment(TOOL, "SIGNOFF_DIR")
    vdd = float(bench.environment(TOOL, "SIGNOFF_VDD"))
    vref = float(bench.environment(TOOL, "SIGNOFF_VREF"))
    with open(bench.environment(TOOL, "SIGNOFF_HEADER")) as handle:
        header = handle.read()
    with open(bench.environment(TOOL, "SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()

    # Search the trim code on this die at the trim conditions
    trim_deck = os.path.join(run_dir, "trim", "trim.sp")
    bench.write_deck(trim_deck, "* funnel_rail trim search", trim_header(header), netlist,
                     bench.expand("benches/trim.sp"))
    trim_log = bench.run_ngspice(TOOL, trim_deck)
    trim = trim_code(trim_log)
    print(f"trim_code = {trim}", flush=True)
    print(f"offset_before_trim_mv = {-trim * TRIM_STEP_MV:.2f}", flush=True)

    # Regulate at the run's corner with that code held
    ratio = ratio_for(vref, vdd)
    rated = 50e-6 if ratio == 0 else 100e-6
    top_plate_1, top_plate_2 = plate_start(ratio, vref)
    params = {"ratio": ratio, "trim": trim, "irated": rated,
              "ic_a1": f"{top_plate_1:.4f}", "ic_a2": f"{top_plate_2:.4f}"}
    deck = os.path.join(run_dir, "regulation", "regulation.sp")
    bench.write_deck(deck, "* funnel_rail regulation", header, netlist,
                     bench.expand("benches/regulation.sp"), params)
    bench.run_ngspice(TOOL, deck)
    data = measure.read_columns(os.path.join(run_dir, "regulation", "regulation.txt"), ["vout", "cmp", "clk"])

    # Judge each load over whole burst cycles
    errors = []
    for label, start, stop, load in (("light", 1.5e-6, 7e-6, 5e-6), ("rated", 8.5e-6, 11.5e-6, rated)):
        error, duty, packet = measure.burst_figures(data, vref, 0.5 * vdd, start, stop, load)
        errors.append(error * 1e3)
        print(f"mean_{label}_mv = {errors[-1]:.3f}")
        print(f"duty_{label} = {duty:.4f}")
        print(f"packet_{label}_pc = {packet * 1e12:.3f}")
    print(f"error_mv = {abs(measure.worst_abs(errors)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        fail(str(error))
