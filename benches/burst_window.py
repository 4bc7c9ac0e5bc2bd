#!/usr/bin/env python3
"""funnel-rail mean, duty and packet over named windows of a run"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_measure as measure


def field(text, environment):
    """A number, or the name of a run parameter (SIGNOFF_NAME) that holds one."""
    try:
        return float(text)
    except ValueError:
        pass
    name = "SIGNOFF_" + text.upper()
    if not text.isidentifier() or name not in environment:
        raise ValueError(f"{text} is neither a number nor a parameter of the run")
    return float(environment[name])


def window(text, environment=os.environ):
    """LABEL:START:STOP:LOAD, times in seconds and load in amperes, each a number or a parameter."""
    try:
        label, start, stop, load = text.split(":")
        return label, field(start, environment), field(stop, environment), field(load, environment)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not LABEL:START:STOP:LOAD of numbers or run parameters: {text}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of v(vout) v(cmp) v(clk)")
    parser.add_argument("--vref", type=float, default=os.environ.get("SIGNOFF_VREF"),
                        help="target, default the run's vref")
    parser.add_argument("windows", nargs="+", type=window)
    arguments = parser.parse_args()
    if arguments.vref is None:
        parser.error("no --vref and no SIGNOFF_VREF")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.data)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    data = measure.read_columns(path, ["vout", "cmp", "clk"])

    # Print each window over whole bursts
    for label, start, stop, load in arguments.windows:
        error, duty, packet = measure.burst_figures(data, arguments.vref, 0.5 * vdd, start, stop, load)
        print(f"mean_{label}_mv = {error * 1e3:.3f}")
        print(f"duty_{label} = {duty:.4f}")
        print(f"packet_{label}_pc = {packet * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"burst_window: {error}")
        sys.exit(1)
