#!/usr/bin/env python3
"""funnel-rail output mean against load, on the model and on transistors"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_measure as measure

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LIMIT_MV = 6.0

# Supply of each sign-off corner
CORNERS = {"tt_27C_1v80": 1.8, "ss_n40C_1v62": 1.62, "ff_85C_1v98": 1.98}

# Datasheet points: ratio code, VREF, rated load, supplies where the table sets the ratio
POINTS = [(0, 0.35, 50e-6, (1.62, 1.8, 1.98)), (2, 0.55, 100e-6, (1.62, 1.8)), (1, 0.55, 100e-6, (1.98,)),
          (3, 1.0, 100e-6, (1.62, 1.8, 1.98))]

# Throttle level of each code, as rtl/fr_burst.sv drives the segments
CODES = [1, 2, 3, 4, 6, 8, 10, 12, 14, 16, 20, 24, 32, 48, 63]


def rated_codes(levels_path):
    """Rated throttle code of each ratio code, from the logic's level package."""
    with open(levels_path) as handle:
        text = handle.read()
    found = {}
    for ratio, name in ((0, "QUARTER"), (1, "THIRD"), (2, "HALF"), (3, "TWO_THIRDS")):
        match = re.search(rf"RATED_{name}\s*=\s*(\d+)\s*;", text)
        if not match or int(match.group(1)) >= len(CODES):
            raise measure.MeasureError(f"no rated level for {name} in {levels_path}")
        found[ratio] = CODES[int(match.group(1))]
    return found


def model_result(text, vref):
    """Mean error in mV and the codes of the fired phases from one model run's output."""
    match = re.search(r"(?m)^vout_mean_v = (\S+)$", text)
    if not match:
        raise measure.MeasureError("the model run printed no vout_mean_v")
    codes = sorted({int(code) for code in re.findall(r"(?m)^packet phase \d code (\d+):", text)})
    return (float(match.group(1)) - vref) * 1e3, codes


def model_loads(rated):
    return [1e-6, 2e-6, 5e-6] + [rated * share for share in (0.125, 0.25, 0.375, 0.5, 0.75, 1.0)]


def run_model(job):
    vvp, params, ratio, vin, vref, load = job
    stop = 80e-6 if load < 3e-6 else 40e-6
    result = subprocess.run(["vvp", "-n", vvp, f"+fr_params={params}", f"+ratio={ratio}", f"+vin={vin}",
                             f"+vref={vref}", f"+iload={load}", "+start=5e-6", f"+stop={stop}",
                             f"+fr_vout_start={vref}"], capture_output=True, text=True, cwd=os.path.dirname(vvp))
    if result.returncode != 0:
        raise measure.MeasureError(f"the model run failed: {result.stderr.strip()[-200:]}")
    return model_result(result.stdout, vref)


def model_sweep(vvp, parameters, rated, jobs):
    """Every ratio at its table points from 1 uA to rated load, at each corner's parameters."""
    cases = []
    for corner, supply in CORNERS.items():
        params = os.path.join(os.path.abspath(parameters), f"parameters_{corner}", "spec", "model_parameters", corner, "fr_params.txt")
        if not os.path.exists(params):
            raise measure.MeasureError(f"no model parameters at {params}")
        for ratio, vref, rated_load, supplies in POINTS:
            vin = supply if supply in supplies else supplies[-1]
            for load in model_loads(rated_load):
                cases.append((corner, ratio, vin, vref, load, (vvp, params, ratio, vin, vref, load)))
    rows = []
    with ThreadPoolExecutor(jobs) as pool:
        for case, (error, codes) in zip(cases, pool.map(run_model, [case[-1] for case in cases])):
            corner, ratio, vin, vref, load, _ = case
            light_rated = load <= 5e-6 and max(codes, default=0) >= rated[ratio]
            rows.append((corner, ratio, vin, vref, load, error, codes, light_rated))
            print(f"load_sweep: model {corner} ratio {ratio} {vin} V {vref} V {load * 1e6:.1f} uA: "
                  f"{error:+.2f} mV, codes {codes}{', rated phase at light load' if light_rated else ''}", flush=True)
    return rows


def transistor_cases():
    """tt and ff, every ratio that the table sets there, at 1 uA and a quarter, a half and three quarters of rated."""
    cases = []
    for corner in ("tt_27C_1v80", "ff_85C_1v98"):
        supply = CORNERS[corner]
        for ratio, vref, rated_load, supplies in POINTS:
            if supply not in supplies:
                continue
            for load in (1e-6, 0.25 * rated_load, 0.5 * rated_load, 0.75 * rated_load):
                window = min(40e-6, max(8e-6, 3 * 13e-12 / load))
                cases.append((corner, ratio, vref, load, 1.5e-6 + window))
    return cases


def point_logs(folder):
    """The deck's and the post script's logs of one load point's run."""
    runs = os.path.join(folder, "spec", "load_point")
    if not os.path.isdir(runs):
        return []
    return [os.path.join(runs, run, name) for run in sorted(os.listdir(runs))
            for name in ("run.log", "post.log") if os.path.isfile(os.path.join(runs, run, name))]


def run_transistors(case, out):
    corner, ratio, vref, load, stop = case
    folder = os.path.join(out, f"{corner}_v{vref}_i{load * 1e6:g}u")
    command = ["signoff", "sim", "benches/review.toml", "load_point", "--corner", corner, "--at", f"vref={vref}",
               "--at", f"load={load:.6g}", "--at", f"tstop={stop:.6g}", "--out", folder]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for log in point_logs(folder):
        with open(log) as handle:
            found.update(measure.figures(handle.read()))
    if result.returncode != 0 or "mean_point_mv" not in found:
        print(f"load_sweep: the run in {folder} gave no mean", flush=True)
        return None
    return found["mean_point_mv"], found.get("packet_point_pc", float("nan"))


def worst(rows, index):
    """The row of the largest magnitude in column index."""
    if not rows:
        raise measure.MeasureError("no rows")
    return max(rows, key=lambda row: abs(row[index]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", help="the packet probe's vvp, for the model sweep")
    parser.add_argument("--parameters", default="build/model", help="folder of the model's corner parameters")
    parser.add_argument("--transistors", help="run folder for the transistor points")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if not arguments.model and not arguments.transistors:
        parser.error("give --model, --transistors or both")
    misses = 0
    if arguments.model:
        rows = model_sweep(os.path.abspath(arguments.model), arguments.parameters,
                           rated_codes(os.path.join(ROOT, "rtl", "fr_levels.sv")), arguments.jobs)
        far = worst(rows, 5)
        print(f"load_sweep: model worst {far[5]:+.2f} mV at {far[0]}, ratio {far[1]}, {far[4] * 1e6:.1f} uA")
        misses += sum(abs(row[5]) > LIMIT_MV for row in rows) + sum(row[7] for row in rows)
    if arguments.transistors:
        cases = transistor_cases()
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda case: run_transistors(case, arguments.transistors), cases))
        rows = []
        print("| corner | ratio | VREF | load | mean | packet |")
        print("|---|---|---|---|---|---|")
        for (corner, ratio, vref, load, _), result in zip(cases, results):
            if result is None:
                misses += 1
                print(f"| {corner} | {ratio} | {vref} V | {load * 1e6:g} uA | no mean | |")
                continue
            error, packet = result
            rows.append((corner, ratio, vref, load, error))
            print(f"| {corner} | {ratio} | {vref} V | {load * 1e6:g} uA | {error:+.2f} mV | {packet:.2f} pC |")
        far = worst(rows, 4)
        print(f"load_sweep: transistors worst {far[4]:+.2f} mV at {far[0]}, ratio {far[1]}, {far[3] * 1e6:g} uA")
        misses += sum(abs(row[4]) > LIMIT_MV for row in rows)
    print(f"load_sweep: {misses} points beyond {LIMIT_MV} mV, without a mean or with a rated phase at light load")
    if misses:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"load_sweep: {error}")
        sys.exit(1)
