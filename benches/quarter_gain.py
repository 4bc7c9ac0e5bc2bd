#!/usr/bin/env python3
"""funnel-rail ratio 1/4 against 1/3 at 0.35 V and 50 uA"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import efficiency
import fr_bench as bench
import fr_measure as measure

TOOL = "quarter_gain"
LOAD = 50e-6
WINDOW = (2e-6, 10e-6)


def gain_points(quarter, third):
    """Efficiency of 1/4 less that of 1/3, in points, from their operating points."""
    return (measure.efficiency_pct(quarter["power_out"], quarter["power_in"], quarter["logic"]) -
            measure.efficiency_pct(third["power_out"], third["power_in"], third["logic"]))


def main():
    run_dir = bench.environment(TOOL, "SIGNOFF_DIR")
    with open(bench.environment(TOOL, "SIGNOFF_HEADER")) as handle:
        header = handle.read()
    with open(bench.environment(TOOL, "SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()

    # Run each ratio in its own process, because Icarus runs once per process
    points = {}
    for label, source in (("quarter", "benches/efficiency_035.sp"), ("third", "benches/third_035.sp")):
        deck = os.path.join(run_dir, label, f"{label}.sp")
        bench.write_deck(deck, f"* funnel_rail {label}", header, netlist, bench.expand(source))
        bench.run_ngspice(TOOL, deck)
        point = efficiency.operating_point(os.path.join(run_dir, label, "efficiency.txt"), LOAD, *WINDOW,
                                           whole_bursts=True)
        points[label] = point
        efficiency.report(f"{label}_", point)
        print(f"{label}_efficiency_pct = "
              f"{measure.efficiency_pct(point['power_out'], point['power_in'], point['logic']):.3f}")
    print(f"gain_pts = {gain_points(points['quarter'], points['third']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(TOOL, str(error))
