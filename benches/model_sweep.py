#!/usr/bin/env python3
"""funnel-rail sweeps on the model: efficiency against load, and the output range of each ratio"""

import argparse
import csv
import glob
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_measure as measure
import model_blocks as blocks

TOOL = "model_sweep"
FOLDER = os.path.join(blocks.ROOT, "build", "model")
LOADS_UA = [1, 2, 5, 10, 20, 50, 100]
EFFICIENCY_VREF = [0.35, 0.55, 1.0]
RANGE_VIN = [1.62, 1.8, 1.98]
RANGE_VREF = [round(0.35 + 0.05 * step, 2) for step in range(14)]
LIMIT_MV = 8.0
WINDOW = (5e-6, 85e-6)


def reaches(ratio, vin, vref):
    """True where the ratio's no-load output is above the target."""
    return blocks.RATIO_VALUES[ratio] * vin > vref


def rated_ua(vref):
    return 50 if vref < 0.45 else 100


def point(program, parameters, vin, vref, ratio, load_ua):
    found = blocks.run_model(program, parameters, vin, vref, load_ua * 1e-6, ratio, *WINDOW, vout_start=vref)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file (default: the newest under build/model/parameters)")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    parameters = arguments.params
    if parameters is None:
        found = sorted(glob.glob(os.path.join(FOLDER, "parameters", "**", "fr_params.txt"), recursive=True),
                       key=os.path.getmtime)
        if not found:
            raise measure.MeasureError("no fr_params.txt under build/model/parameters, run make model-sweep")
        parameters = found[-1]
    blocks.say(TOOL, f"parameters from {os.path.relpath(parameters, blocks.ROOT)}")
    os.makedirs(FOLDER, exist_ok=True)
    program = blocks.build_model(TOOL, FOLDER)

    # Efficiency against load at 1.8 V on every ratio that reaches the output
    jobs = [(1.8, vref, ratio, load) for vref in EFFICIENCY_VREF for ratio in range(4)
            if reaches(ratio, 1.8, vref) for load in LOADS_UA]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: point(program, parameters, *job), jobs))
    path = os.path.join(FOLDER, "efficiency_load.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vin", "vref", "ratio", "iload_ua", "vout_mean_v", "efficiency_pct"])
        for (vin, vref, ratio, load), found in zip(jobs, results):
            writer.writerow([vin, vref, blocks.RATIO_LABELS[ratio], load, f"{found['vout_mean_v']:.5f}",
                             f"{found['efficiency_pct']:.2f}"])
    blocks.say(TOOL, f"wrote {os.path.relpath(path, blocks.ROOT)} ({len(jobs)} points)")

    # Output over the range at 5 uA and rated load on every ratio and supply
    jobs = [(vin, vref, ratio, load) for vin in RANGE_VIN for ratio in range(4) for vref in RANGE_VREF
            for load in (5, rated_ua(vref))]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: point(program, parameters, *job), jobs))
    path = os.path.join(FOLDER, "ratio_range.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vin", "vref", "ratio", "iload_ua", "vout_mean_v", "error_mv", "regulates"])
        for (vin, vref, ratio, load), found in zip(jobs, results):
            error = (found["vout_mean_v"] - vref) * 1e3
            writer.writerow([vin, vref, blocks.RATIO_LABELS[ratio], load, f"{found['vout_mean_v']:.5f}",
                             f"{error:.2f}", "yes" if abs(error) <= LIMIT_MV else "no"])
    blocks.say(TOOL, f"wrote {os.path.relpath(path, blocks.ROOT)} ({len(jobs)} points)")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"{TOOL}: {error}", flush=True)
        sys.exit(1)
