#!/usr/bin/env python3
"""funnel-rail load step swept over a clock period and a burst"""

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
SOURCE = "benches/line_load_step.sp"
FOLDER = "build/step_sweep"
FIRST_STEP = 4.0e-6
PERIOD = 125e-9
POSITIONS = 8


def step_times():
    """One step in each eighth of a clock period, spread over about a microsecond of bursts."""
    return [FIRST_STEP + index * (PERIOD + PERIOD / POSITIONS) for index in range(POSITIONS)]


def write_config(times):
    """One bench for each step time."""
    with open(os.path.join(ROOT, SOURCE)) as handle:
        deck = handle.read()
    if len(re.findall(r"(?m)^\.param tstep=\S+$", deck)) != 1:
        raise measure.MeasureError(f"{SOURCE} has no single .param tstep line")
    benches = [(f"step_{index}", re.sub(r"(?m)^\.param tstep=\S+$", f".param tstep={time:.6e}", deck), None)
               for index, time in enumerate(times)]
    return bench.variant_config(FOLDER, benches)


def run_step(config, index, corner):
    result = subprocess.run(["signoff", "sim", config, f"step_{index}", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"deviation_mv=([-+0-9.eE]+)", result.stdout)
    if result.returncode != 0 or not found:
        raise measure.MeasureError(f"step {index} gave no deviation: {result.stdout[-300:]}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    times = step_times()
    config = write_config(times)

    # Run every step time and judge the worst
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        deviations = list(pool.map(lambda index: run_step(config, index, arguments.corner), range(len(times))))
    for time, deviation in zip(times, deviations):
        print(f"step at {time * 1e6:.4f} us: deviation {deviation:.2f} mV", flush=True)
    print(f"worst_deviation_mv = {abs(measure.worst_abs(deviations)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"step_sweep: {error}")
        sys.exit(1)
