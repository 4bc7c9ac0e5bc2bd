#!/usr/bin/env python3
"""fr_comparator mismatch samples"""

import argparse
import math
import re
import sys
from pathlib import Path

BENCH = "comparator_trim"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
NAMES = ("offset_035_mv", "offset_055_mv", "offset_100_mv", "lsb_055_mv", "trim_code",
         "trimmed_035_mv", "trimmed_055_mv", "trimmed_100_mv", "failures")
LEVELS = ("035", "055", "100")


class SampleError(Exception):
    pass


def read_figures(path):
    """The 'name = number' lines of one run's log, each of NAMES present once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SampleError(f"{path}: {match.group(1)} is not a number")
        if math.isnan(value):
            raise SampleError(f"{path}: {match.group(1)} is nan")
        figures[match.group(1)] = value
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise SampleError(f"{path}: no {', '.join(missing)}")
    if figures["failures"] != 0:
        raise SampleError(f"{path}: the run reports {figures['failures']:g} failures")
    return figures


def read_samples(folder):
    """Figures of every sample under a run folder, by corner and then by sample number."""
    runs = Path(folder) / "spec" / BENCH
    if not runs.is_dir():
        raise SampleError(f"no {BENCH} runs in {folder}")
    samples = {}
    for run in sorted(runs.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            continue
        corner = samples.setdefault(match.group("corner"), {})
        corner[int(match.group("sample"))] = read_figures(run / "run.log")
    if not samples:
        raise SampleError(f"no mismatch samples in {runs}")
    return samples


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise SampleError("fewer than two samples")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst(values):
    """Key and value of the entry furthest from zero, sign kept."""
    if not values:
        raise SampleError("no values")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def residual_steps(figures):
    """Threshold after trim at 0.55 V in steps of the die's own DAC."""
    if figures["lsb_055_mv"] <= 0:
        raise SampleError(f"step of {figures['lsb_055_mv']} mV")
    return figures["trimmed_055_mv"] / figures["lsb_055_mv"]


def report(samples):
    """Markdown tables of each corner and the summary lines."""
    lines = []
    for corner, runs in samples.items():
        lines += [f"{corner}", "",
                  "| sample | offset before trim at 0.35 / 0.55 / 1.0 V | step at 0.55 V | trim code "
                  "| threshold after trim at 0.35 / 0.55 / 1.0 V |",
                  "|---|---|---|---|---|"]
        for number, figures in sorted(runs.items()):
            offsets = " / ".join(f"{figures[f'offset_{level}_mv']:.2f}" for level in LEVELS)
            trimmed = " / ".join(f"{figures[f'trimmed_{level}_mv']:.2f}" for level in LEVELS)
            lines.append(f"| {number} | {offsets} mV | {figures['lsb_055_mv']:.3f} mV "
                         f"| {figures['trim_code']:.0f} | {trimmed} mV |")
        mean, sigma = spread([figures["offset_055_mv"] for figures in runs.values()])
        lines += ["", f"{corner}: offset_055_mean_mv = {mean:.3f}", f"{corner}: offset_055_sigma_mv = {sigma:.3f}"]
        for level in LEVELS:
            number, value = worst({number: figures[f"trimmed_{level}_mv"] for number, figures in runs.items()})
            lines.append(f"{corner}: trimmed_{level}_worst_mv = {value:.3f} (sample {number})")
        number, value = worst({number: residual_steps(figures) for number, figures in runs.items()})
        lines.append(f"{corner}: trimmed_055_worst_steps = {value:.3f} (sample {number})")
        lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff sim for the comparator_trim bench")
    args = parser.parse_args()
    print(f"comparator_samples: reading {args.folder}", flush=True)
    try:
        lines = report(read_samples(args.folder))
    except SampleError as error:
        print(f"comparator_samples: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
