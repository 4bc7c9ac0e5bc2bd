#!/usr/bin/env python3
"""funnel-rail efficiency and supply current from a bench run"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_measure as measure
import logic_replay

VECTORS = ["vout", "vin", "iin", "cmp", "clk"]

# Stage nodes and switch gates as efficiency_run.spice writes them
STRESS_VECTORS = (["vin", "vout", "a1", "b1", "a2", "b2"] +
                  [f"g{c}_{k}" for c in (1, 2) for k in range(6)] +
                  ["g3n", "g3p", "g4n", "g4p", "g5n", "g5p", "g6n", "g6p", "g7", "g8", "g9n", "g9p", "g10"])
SWITCHES = dict(
    [(f"S1_{k}", (f"g1_{k}", "vin", "a1")) for k in range(6)] +
    [(f"S2_{k}", (f"g2_{k}", "vin", "a2")) for k in range(6)] +
    [("S3N", ("g3n", "a1", "vout")), ("S3P", ("g3p", "a1", "vout")),
     ("S4N", ("g4n", "a2", "vout")), ("S4P", ("g4p", "a2", "vout")),
     ("S5N", ("g5n", "b1", "vout")), ("S5P", ("g5p", "b1", "vout")),
     ("S6N", ("g6n", "b2", "vout")), ("S6P", ("g6p", "b2", "vout")),
     ("S7", ("g7", "b1", "0")), ("S8", ("g8", "b2", "0")),
     ("S9N", ("g9n", "b1", "a2")), ("S9P", ("g9p", "b1", "a2")), ("S10", ("g10", "a1", "a2"))])


def fail(message):
    print(f"efficiency: {message}", flush=True)
    sys.exit(1)


def operating_point(path, load, start, stop, whole_bursts):
    """Powers of one run over its window, the logic's from a replay of its inputs.

    The logic inputs are in logic.txt beside the file.
    """
    data = measure.read_columns(path, VECTORS)
    times = data["time"]
    supply = measure.mean(times, data["vin"], start, stop)
    threshold = 0.5 * supply
    if whole_bursts:
        start, stop = measure.steady_window(times, data["clk"], data["cmp"], threshold, start, stop)
    fired, periods = measure.fired_periods(times, data["clk"], data["cmp"], threshold, start, stop)
    power_in = measure.mean(times, [v * i for v, i in zip(data["vin"], data["iin"])], start, stop)
    current_in = measure.mean(times, data["iin"], start, stop)
    vout = measure.mean(times, data["vout"], start, stop)
    logic = logic_replay.replay_power(os.path.join(os.path.dirname(path), "logic.txt"), supply, (start, stop))
    return {"vout": vout, "power_in": power_in, "current_in": current_in, "power_out": vout * load,
            "logic": logic, "supply": supply, "fire_rate": fired / periods,
            "packet": measure.charge_per_phase(load, start, stop, fired) if fired else 0.0}


def report(prefix, point):
    print(f"{prefix}vout_mv = {point['vout'] * 1e3:.3f}")
    print(f"{prefix}input_power_uw = {point['power_in'] * 1e6:.4f}")
    print(f"{prefix}logic_power_uw = {point['logic'] * 1e6:.4f}")
    print(f"{prefix}fire_rate = {point['fire_rate']:.4f}")
    print(f"{prefix}packet_pc = {point['packet'] * 1e12:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="+", help="wrdata files of v(vout) v(vin) i(vin) v(cmp) v(clk)")
    parser.add_argument("--load", type=float, required=True, help="load current, A")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    parser.add_argument("--noload", action="store_true", help="print the supply current instead")
    parser.add_argument("--stress", help="wrdata file of the stage nodes and switch gates")
    arguments = parser.parse_args()
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    paths = [os.path.join(run_dir, name) for name in arguments.data]

    # Supply current with no load, logic included
    if arguments.noload:
        point = operating_point(paths[0], 0.0, arguments.start, arguments.stop, whole_bursts=False)
        report("", point)
        print(f"supply_ua = {(point['current_in'] + point['logic'] / point['supply']) * 1e6:.4f}")
        return

    # Efficiency of every file
    for path in paths:
        point = operating_point(path, arguments.load, arguments.start, arguments.stop, whole_bursts=True)
        prefix = "" if len(paths) == 1 else re.sub(r"\W", "_", os.path.splitext(os.path.basename(path))[0]) + "_"
        efficiency = measure.efficiency_pct(point["power_out"], point["power_in"], point["logic"])
        report(prefix, point)
        print(f"{prefix}efficiency_pct = {efficiency:.3f}")
    if arguments.stress:
        columns = measure.read_columns(os.path.join(run_dir, arguments.stress), STRESS_VECTORS)
        volts, switch, _ = measure.largest_gate_stress(columns, SWITCHES)
        print(f"b1_lowest_mv = {min(columns['b1']) * 1e3:.2f}")
        print(f"b2_lowest_mv = {min(columns['b2']) * 1e3:.2f}")
        print(f"gate_stress_v = {volts:.4f}")
        print(f"efficiency: largest gate stress on {switch}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        fail(str(error))
