#!/usr/bin/env python3
"""fr_control power on the routed netlist from the model's logic activity"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_measure as measure
import logic_replay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/fr_levels.sv", "rtl/fr_sequencer.sv", "rtl/fr_burst.sv", "rtl/fr_control.sv",
           "model/fr_analog.sv", "model/funnel_rail.sv", "model/fr_model_tb.sv"]
WORK = os.path.join(ROOT, "build", "logic", "model_power")
WINDOW = (2e-6, 10e-6)
TOOL_SECONDS = 600

# Operating points: name, VIN, VREF, load, ratio code and the logic's budget in uW
POINTS = [
    ("half_rated", 1.8, 0.55, 100e-6, 2, 2.0),
    ("quarter_rated", 1.8, 0.35, 50e-6, 0, 4.5),
    ("idle_two_thirds", 1.8, 1.0, 0.0, 3, 0.9),
    ("idle_half", 1.8, 0.55, 0.0, 2, 0.9),
]


def say(message):
    print(f"logic_model_power: {message}", flush=True)


def fire_rate(output):
    """Fire rate of a finished model run."""
    found = measure.figures(output).get("fire_rate")
    if found is None or not 0 <= found <= 1:
        raise measure.MeasureError(f"the model printed no fire rate: {output.strip()[-300:]}")
    return found


def run_point(program, name, vin, vref, load, ratio):
    """Run the model at one point and return its logic trace and fire rate."""
    trace = os.path.join(WORK, f"logic_{name}.txt")
    command = ["vvp", "-n", program, f"+vin={vin}", f"+vref={vref}", f"+iload={load}", f"+ratio={ratio}",
               f"+start={WINDOW[0]}", f"+stop={WINDOW[1]}", f"+fr_vout_start={vref}", f"+logic_trace={trace}"]
    result = subprocess.run(command, cwd=WORK, capture_output=True, text=True, timeout=TOOL_SECONDS)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?m)^(ERROR|FATAL|Error)|fatal", output):
        raise measure.MeasureError(f"the model failed at {name}: {output.strip()[-400:]}")
    if not os.path.isfile(trace) or os.path.getsize(trace) == 0:
        raise measure.MeasureError(f"the model wrote no logic trace at {name}")
    return trace, fire_rate(output)


def main():
    os.makedirs(WORK, exist_ok=True)

    # Compile the model around the RTL
    program = os.path.join(WORK, "fr_model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "fr_model_tb", "-o", program] +
                            [os.path.join(ROOT, source) for source in SOURCES],
                            capture_output=True, text=True, timeout=TOOL_SECONDS)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {result.stderr.strip()[-600:]}")

    # Replay each point on the routed netlist with its SPEF
    # The budgets are stated at tt, so the replay reads the tt Liberty.
    over = 0
    for name, vin, vref, load, ratio, budget in POINTS:
        say(f"{name}: model at {vref} V, {load * 1e6:.0f} uA, ratio code {ratio}, {vin} V")
        trace, rate = run_point(program, name, vin, vref, load, ratio)
        power = logic_replay.replay_power(trace, vin, WINDOW, folder=WORK, process="tt") * 1e6
        verdict = "within" if power <= budget else "over"
        over += power > budget
        say(f"{name}: fire rate {rate:.3f}, logic {power:.3f} uW, {verdict} the {budget} uW budget")
        print(f"{name}_fire_rate = {rate:.4f}")
        print(f"{name}_logic_uw = {power:.4f}")
    print(f"over_budget = {over}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"logic_model_power: {error}", flush=True)
        sys.exit(1)
