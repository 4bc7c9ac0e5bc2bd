#!/usr/bin/env python3
"""funnel-rail efficiency at 0.55 V and 100 uA with the 1/2 throttle held at one code"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_bench as bench
import fr_measure as measure

ROOT = os.getcwd()
SOURCE = "benches/efficiency_055.sp"
TOP = "cells/funnel_rail.spice"
FOLDER = "build/throttle_sweep"
RTL = ["rtl/fr_levels.sv", "rtl/fr_sequencer.sv", "rtl/fr_burst.sv", "rtl/fr_control.sv"]
POST = "python3 benches/efficiency.py efficiency.txt --load 100e-6 --start 2e-6 --stop 10e-6"

# Throttle levels and their codes on S1 and S2, as in the level table of rtl/fr_burst.sv
# Code 4 cannot carry 100 uA at tt, so the sweep starts at code 8.
CODES = {5: 8, 6: 10, 7: 12, 9: 16, 12: 32}
LEVELS = list(CODES)


def build_logic(level):
    """The logic with the floor and the ceiling of 1/2 both at one level, which holds it."""
    output = os.path.join(FOLDER, f"fr_control_level{level}.vvp")
    command = ["iverilog", "-g2012", "-s", "fr_control", f"-Pfr_control.STRONGEST_HALF={level}",
               f"-Pfr_control.LIGHT_HALF={level}", f"-Pfr_control.RATED_HALF={level}", "-o", output] + RTL
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {result.stderr[-300:]}")
    return output


def write_config():
    """One bench for each level, each with its own top level pointing at its logic."""
    with open(os.path.join(ROOT, SOURCE)) as handle:
        deck = handle.read()
    with open(os.path.join(ROOT, TOP)) as handle:
        top = handle.read()
    if top.count("build/logic/fr_control.vvp") != 1 or deck.count(f".include {TOP}") != 1:
        raise measure.MeasureError(f"{TOP} or {SOURCE} no longer has the expected logic or include line")
    benches = []
    os.makedirs(os.path.join(ROOT, FOLDER), exist_ok=True)
    for level in LEVELS:
        logic = build_logic(level)
        variant = os.path.join(FOLDER, f"funnel_rail_level{level}.spice")
        with open(os.path.join(ROOT, variant), "w") as handle:
            handle.write(top.replace("build/logic/fr_control.vvp", logic))
        benches.append((f"level_{level}", deck.replace(f".include {TOP}", f".include {variant}"), POST))
    return bench.variant_config(FOLDER, benches)


def run_level(config, level, corner):
    result = subprocess.run(["signoff", "sim", config, f"level_{level}", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", result.stdout))
    if result.returncode != 0 or "efficiency_pct" not in figures or "packet_pc" not in figures:
        raise measure.MeasureError(f"level {level} gave no efficiency: {result.stdout[-300:]}")
    return float(figures["packet_pc"]), float(figures["efficiency_pct"]), float(figures["logic_power_uw"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    config = write_config()

    # Run the levels a few at a time, and report each
    def attempt(level):
        try:
            return run_level(config, level, arguments.corner)
        except measure.MeasureError as error:
            return error

    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(attempt, LEVELS))
    for level, result in zip(LEVELS, results):
        if isinstance(result, measure.MeasureError):
            print(f"level {level} (code {CODES[level]}): {result}", flush=True)
        else:
            packet, efficiency, logic = result
            print(f"level {level} (code {CODES[level]}): packet {packet:.1f} pC, efficiency {efficiency:.2f}%, "
                  f"logic {logic:.2f} uW", flush=True)
    if any(isinstance(result, measure.MeasureError) for result in results):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"throttle_sweep: {error}")
        sys.exit(1)
