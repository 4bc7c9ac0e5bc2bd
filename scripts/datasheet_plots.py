#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import comparator_samples
import fr_measure as measure

CORNER = "tt_27C_1v80"
STARTUP = "build/bench_runs/startup"
LINE_LOAD = "build/bench_runs/line_load_step"
COMPARATOR = "build/bench_runs/comparator_trim"
EFFICIENCY = "build/model/efficiency_load.csv"
COLUMNS = ("vin", "vref", "ratio", "iload_ua", "vout_mean_v", "efficiency_pct")
RATIOS = ("1/4", "1/3", "1/2", "2/3")
LEVELS = (0.35, 0.55, 1.0)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# 700 x 320 px at 100 dpi keeps each PNG well under 60 kB
SIZE = (7.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix, such as 4.03u or 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise PlotError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def step_load(deck):
    """Load before and after the step, and its time, from the run's deck."""
    try:
        with open(deck) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {deck}: {error}")
    # Take the harness instance, not the defaults on its .subckt line
    loads = re.findall(r"(?im)^x\S*\s.*\biload=(\S+)\s+istep=(\S+)", text)
    times = re.findall(r"(?im)^\.param\s+tstep\s*=\s*(\S+)\s*$", text)
    if len(loads) != 1 or len(times) != 1:
        raise PlotError(f"{deck}: no single load step (iload, istep and .param tstep)")
    return spice_number(loads[0][0]), spice_number(loads[0][1]), spice_number(times[0])


def read_efficiency(path):
    """Rows of the model's load sweep, checked, as dictionaries of numbers."""
    try:
        handle = open(path, newline="")
    except OSError:
        raise PlotError(f"{path} is missing; the model's load sweep writes it")
    rows = []
    with handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise PlotError(f"{path}: columns {reader.fieldnames}, expected {','.join(COLUMNS)}")
        for number, row in enumerate(reader, 2):
            if row["ratio"] not in RATIOS:
                raise PlotError(f"{path}:{number}: ratio {row['ratio']!r} is not one of {', '.join(RATIOS)}")
            try:
                values = {name: float(row[name]) for name in COLUMNS if name != "ratio"}
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number")
            if not 0 <= values["efficiency_pct"] <= 100 or values["iload_ua"] <= 0:
                raise PlotError(f"{path}:{number}: efficiency or load out of range")
            values["ratio"] = row["ratio"]
            rows.append(values)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def efficiency_curves(rows):
    """Efficiency against load for each VREF of the datasheet and each VIN, sorted by load."""
    curves = {}
    for row in rows:
        level = next((level for level in LEVELS if abs(row["vref"] - level) < 1e-6), None)
        if level is None:
            continue
        curves.setdefault((level, row["vin"], row["ratio"]), []).append((row["iload_ua"], row["efficiency_pct"]))
    missing = [level for level in LEVELS if not any(key[0] == level for key in curves)]
    if missing:
        raise PlotError(f"the load sweep has no rows at VREF {', '.join(f'{level:g}' for level in missing)} V")
    return {key: sorted(points) for key, points in sorted(curves.items())}


def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.set_title(title, fontsize=9)
    axis.grid(linewidth=0.3)
    axis.tick_params(labelsize=8)
    return fig, axis


def save(fig, name):
    path = os.path.join(ROOT, "doc", name)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    print(f"datasheet_plots: wrote doc/{name} ({os.path.getsize(path) // 1024} kB)", flush=True)


def plot_startup(folder):
    path = os.path.join(folder, "spec", "startup", CORNER, "startup.txt")
    print(f"datasheet_plots: start-up from {path}", flush=True)
    data = measure.read_columns(path, ["vout", "en"])
    fig, axis = figure(f"Start-up to 0.55 V at 50 uA, ratio 1/2, {CORNER}, extracted stage")
    times = [t * 1e6 for t in data["time"]]
    axis.plot(times, [v * 1e3 for v in data["vout"]], linewidth=0.8, label="VOUT")
    axis.plot(times, [v * 300 for v in data["en"]], linewidth=0.8, label="EN (300 mV per V)")
    axis.axhline(550, color="gray", linewidth=0.6, linestyle="--", label="VREF")
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("mV", fontsize=8)
    axis.legend(loc="lower right", fontsize=7)
    save(fig, "startup_tt.png")


def plot_line_load(folder):
    run = os.path.join(folder, "spec", "line_load_step", CORNER)
    print(f"datasheet_plots: line and load step from {run}", flush=True)
    data = measure.read_columns(os.path.join(run, "line_load_step.txt"), ["vout", "vin"])
    before, after, step = step_load(os.path.join(run, "run.sp"))
    times = [t * 1e6 for t in data["time"]]
    fig, axis = figure(f"VOUT at 0.55 V, VIN 1.8 V with 100 mV at 2 MHz, load step, {CORNER}, extracted stage")
    axis.plot(times, [v * 1e3 for v in data["vout"]], linewidth=0.7, label="VOUT")
    axis.axhline(550, color="gray", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("VOUT (mV)", fontsize=8)
    load = axis.twinx()
    load.step([times[0], step * 1e6, times[-1]], [before * 1e6, after * 1e6, after * 1e6],
              where="post", color="tab:red", linewidth=0.8)
    load.set_ylabel("load (uA)", fontsize=8, color="tab:red")
    load.set_ylim(0, after * 1e6 * 4)
    load.tick_params(labelsize=8)
    save(fig, "line_load_step_tt.png")


def plot_offsets(folder):
    print(f"datasheet_plots: comparator offsets from {folder}", flush=True)
    runs = comparator_samples.read_samples(folder).get(CORNER)
    if not runs:
        raise PlotError(f"{folder} has no samples at {CORNER}")
    fig, axis = figure(f"Comparator offset before trim, {len(runs)} mismatch samples, {CORNER}, schematic")
    for index, level in enumerate(("035", "055", "100")):
        values = [figures[f"offset_{level}_mv"] for figures in runs.values()]
        axis.plot(values, [index] * len(values), "o", markersize=5, alpha=0.7)
    axis.set_yticks([0, 1, 2], ["0.35 V", "0.55 V", "1.0 V"])
    axis.set_ylim(-0.6, 2.6)
    axis.axvline(0, color="gray", linewidth=0.6)
    axis.set_xlabel("V(INP) - VREF at the threshold, code 0 (mV)", fontsize=8)
    axis.set_ylabel("common mode", fontsize=8)
    save(fig, "comparator_offset_tt.png")


def plot_efficiency(path):
    print(f"datasheet_plots: efficiency from {path}", flush=True)
    curves = efficiency_curves(read_efficiency(path))
    fig, axis = figure("Efficiency against load, model sweep")
    colours = dict(zip(LEVELS, ("tab:blue", "tab:orange", "tab:green")))
    styles = dict(zip(RATIOS, ("-", "--", "-.", ":")))

    # Draw the ratio of the datasheet's table heavier at each output
    chosen = {0.35: "1/4", 0.55: "1/2", 1.0: "2/3"}
    for (level, vin, ratio), points in curves.items():
        axis.plot([p[0] for p in points], [p[1] for p in points], styles[ratio], color=colours[level],
                  linewidth=1.8 if chosen[level] == ratio else 0.8, label=f"{level:g} V, VIN {vin:g} V, {ratio}")
    axis.set_xscale("log")
    axis.set_xlabel("load (uA)", fontsize=8)
    axis.set_ylabel("efficiency (%)", fontsize=8)
    axis.legend(fontsize=6, ncol=2, loc="lower right")
    save(fig, "efficiency_load.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--startup", default=STARTUP)
    parser.add_argument("--line-load", default=LINE_LOAD)
    parser.add_argument("--comparator", default=COMPARATOR)
    parser.add_argument("--efficiency", default=EFFICIENCY)
    args = parser.parse_args()

    # Make every plot that has its run, then fail on any that had none
    failed = []
    plots = ((plot_startup, args.startup), (plot_line_load, args.line_load),
             (plot_offsets, args.comparator), (plot_efficiency, args.efficiency))
    for plot, source in plots:
        try:
            plot(source)
        except (PlotError, measure.MeasureError, comparator_samples.SampleError) as error:
            print(f"datasheet_plots: {error}", flush=True)
            failed.append(plot.__name__)
    if failed:
        print(f"datasheet_plots: not made: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
