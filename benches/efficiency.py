#!/usr/bin/env python3
"""funnel-rail efficiency and supply current from a bench run"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_measure as measure
import logic_replay

STAGE_NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "fr_power_stage.spice")
TOP_NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "funnel_rail.spice")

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


# Ratio of each RATIO code, as regulation.ratio_for picks it
RATIO_VALUE = {0: 1 / 4, 1: 1 / 3, 2: 1 / 2, 3: 2 / 3}

# Gate capacitance per area and per width of the kit's 1.8 V devices (4.15 nm oxide,
# 0.28 fF/um overlap on each side), an estimate for the loss table
GATE_F_PER_UM2 = 8.3e-15
OVERLAP_F_PER_UM = 0.56e-15

# Plate parasitics of the drawn stage to every other net, from its capacitance extraction
# (`signoff extract signoff/fr_power_stage.toml`)
PLATE_ESTIMATE_F = {"a1": 112.7e-15, "a2": 151.6e-15, "b1": 1266e-15, "b2": 1246e-15}

# Nets driven from outside the macro, whose wires the system charges, and VOUT,
# whose wire only adds to the domain load
UNDRAWN_WIRES = {"clk", "rst_n", "en", "ratio0", "ratio1", "vref", "vout"} | {f"trim{bit}" for bit in range(6)}

# The DAC selects follow the trim pins, which hold still after reset
STATIC_WIRES = {f"dac{bit}" for bit in range(7)}

# Comparator outputs, read from their receivers' outputs in logic.txt
COMPARATOR_OUTPUTS = {"low", "below", "above"}

SI_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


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
        gates = measure.read_columns(os.path.join(os.path.dirname(path), "stress.txt"), STRESS_VECTORS)
        if gates["time"] != times:
            raise measure.MeasureError("stress.txt and the efficiency data have different time points")
        first_phase = [vin - min(levels) for vin, *levels in zip(gates["vin"], *(gates[f"g1_{k}"] for k in range(6)))]
        start, stop = measure.cycle_window(times, data["clk"], data["cmp"], first_phase, threshold, start, stop)
    fired, periods = measure.fired_periods(times, data["clk"], data["cmp"], threshold, start, stop)
    power_in = measure.mean(times, [v * i for v, i in zip(data["vin"], data["iin"])], start, stop)
    current_in = measure.mean(times, data["iin"], start, stop)
    vout = measure.mean(times, data["vout"], start, stop)
    logic = logic_replay.replay_split(os.path.join(os.path.dirname(path), "logic.txt"), supply, (start, stop))
    return {"vout": vout, "power_in": power_in, "current_in": current_in, "power_out": vout * load,
            "logic": logic["total"], "logic_dynamic": logic["dynamic"], "logic_leakage": logic["leakage"],
            "supply": supply, "fire_rate": fired / periods, "fired": fired,
            "packet": measure.charge_per_phase(load, start, stop, fired) if fired else 0.0,
            "window": (start, stop)}


def supply_current(point):
    """Input current with the logic's power drawn from the same supply, in amperes."""
    if not point["supply"] > 0 or point["logic"] < 0:
        raise measure.MeasureError(f"implausible supply {point['supply']} V or logic power {point['logic']} W")
    return point["current_in"] + point["logic"] / point["supply"]


def farads(text):
    """A SPICE capacitance such as 27.5f, in farads."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnu]?)", text.lower())
    if match is None:
        raise measure.MeasureError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SI_PREFIX.get(match.group(2), 1.0)


def wire_loads(path):
    """The top-level wire capacitors (Cw_*) of the macro core, as net: farads."""
    loads = {}
    subcircuit = None
    try:
        handle = open(path)
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    with handle:
        for line in handle:
            words = line.split("$")[0].split()
            if words[:1] == [".subckt"]:
                subcircuit = words[1]
            elif words[:1] == [".ends"]:
                subcircuit = None
            elif words and words[0].lower().startswith("cw_") and subcircuit == "funnel_rail_core":
                if len(words) != 4 or words[2].lower() != "vss":
                    raise measure.MeasureError(f"{path}: a wire is a capacitor to VSS: {line.strip()}")
                net = words[1].lower()
                if net in loads:
                    raise measure.MeasureError(f"{path}: two wires on {net}")
                loads[net] = farads(words[3])
    if not loads:
        raise measure.MeasureError(f"{path}: no wire capacitors in funnel_rail_core")
    return loads


def wire_source(net):
    """The supply branch that charges a wire, and where its waveform is read.

    Returns (branch, file, column), or None for a wire that draws nothing
    from VIN in the window.
    """
    if net in UNDRAWN_WIRES or net in STATIC_WIRES:
        return None
    if re.fullmatch(r"e(1_[0-5]|2_[0-5]|[3-6][np]|7|8|9[np]|10)", net):
        # The driver turns each enable edge into one gate edge, so the gate counts its swings
        return ("cells", "stress", "g" + net[1:])
    if net in STRESS_VECTORS and net.startswith("g"):
        return ("drive", "stress", net)
    if net in COMPARATOR_OUTPUTS:
        return ("cmp", "logic", f"{net}_buf")
    if net == "clk_core":
        return ("cells", "efficiency", "clk")
    if net == "cmp":
        return ("cells", "efficiency", "cmp")
    raise measure.MeasureError(f"no rule for the wire on {net}")


def wiring_power(loads, waves, start, stop):
    """Power that the wires draw from VIN, by branch, in watts.

    waves maps a file name (stress, logic, efficiency) to its columns.
    """
    power = {"cells": 0.0, "drive": 0.0, "cmp": 0.0}
    for net, capacitance in sorted(loads.items()):
        source = wire_source(net)
        if source is None:
            continue
        branch, name, column = source
        if name not in waves or column not in waves[name]:
            raise measure.MeasureError(f"no waveform {column} in {name} for the wire on {net}")
        times = waves[name]["time"]
        power[branch] += capacitance * measure.switching_loss(times, waves[name][column], start, stop)
    return power


def energy_per_phase(power, fired, start, stop):
    """Energy a fired phase costs from a power over the window, in joules."""
    if fired <= 0 or not stop > start or power < 0:
        raise measure.MeasureError(f"no energy per phase from {power} W and {fired} fired phases")
    return power * (stop - start) / fired


def gate_capacitance(path):
    """Estimated gate capacitance of each stage gate net, from the stage's netlist."""
    sizes = {}
    subcircuit = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".subckt"]:
                subcircuit = words[1]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            if words and words[0][:1] == "X" and "w" in parameters and "l" in parameters:
                sizes[(subcircuit, words[0])] = (float(parameters["w"]), float(parameters["l"]))
    capacitance = {}
    for name, (gate, _, _) in SWITCHES.items():
        if name.startswith("S1_") or name.startswith("S2_"):
            key = ("fr_throttle", f"XM{name[-1]}")
        else:
            key = ("fr_stage_switches", f"X{name}")
        if key not in sizes:
            raise measure.MeasureError(f"{path}: no device {key[1]} in {key[0]}")
        width, length = sizes[key]
        capacitance[gate] = GATE_F_PER_UM2 * width * length + OVERLAP_F_PER_UM * width
    return capacitance


def assemble_table(predicted, measured, wiring, point):
    """The loss table from predicted terms, measured branches and wire powers, in watts.

    Each wire is taken out of the branch that charges it, so the terms still
    add up to the measured input with the logic's power.
    """
    table = dict(predicted)
    table["drivers"] = measured["drive"] - predicted["gate charge"] - wiring["drive"]
    table["kit cells"] = measured["cells"] - wiring["cells"]
    table["comparator"] = measured["cmp"] - wiring["cmp"]
    table["wiring"] = sum(wiring.values())
    table["logic dynamic"] = point["logic_dynamic"]
    table["logic leakage"] = point["logic_leakage"]
    return table


def loss_table(run_dir, point, load, ratio, start, stop, stage_netlist, top_netlist=TOP_NETLIST):
    """Input power split by supply branch and by loss, in watts.

    The stage branch is predicted as the ideal stage, the switching loss of the
    plate parasitics and the leakage; the other branches are measured. Gate
    charge is the part of the drivers' branch that the switch gates take, and
    the wiring the part of each branch that its top-level wires take.
    """
    branches = measure.read_columns(os.path.join(run_dir, "branches.txt"), ["stage", "drive", "cells", "cmp"])
    nodes = measure.read_columns(os.path.join(run_dir, "stress.txt"), STRESS_VECTORS)
    times = branches["time"]
    vin = nodes["vin"]
    measured = {name: measure.mean(times, [v * i for v, i in zip(vin, branches[name])], start, stop)
                for name in ("stage", "drive", "cells", "cmp")}
    supply = point["supply"]
    gates = gate_capacitance(stage_netlist)
    predicted = {
        "ideal stage": load * ratio * supply,
        "plate parasitics": sum(capacitance * measure.switching_loss(times, nodes[node], start, stop)
                                for node, capacitance in PLATE_ESTIMATE_F.items()),
        "stage leakage": measure.mean(times, [v * i for v, i in zip(vin, branches["stage"])], 0.25e-6, 0.45e-6),
        "gate charge": sum(capacitance * measure.switching_loss(times, nodes[gate], start, stop)
                           for gate, capacitance in gates.items()),
    }

    # Read the wires and the waveforms that charge them
    waves = {"stress": nodes,
             "efficiency": measure.read_columns(os.path.join(run_dir, "efficiency.txt"), VECTORS),
             "logic": measure.read_columns(os.path.join(run_dir, "logic.txt"), logic_replay.NETS)}
    wiring = wiring_power(wire_loads(top_netlist), waves, start, stop)
    return assemble_table(predicted, measured, wiring, point), measured


def report_table(table, measured, point):
    predicted = sum(table.values())
    drawn = point["power_in"] + point["logic"]
    print(f"efficiency: loss table over the window, uW")
    for name, value in table.items():
        print(f"efficiency:   {name:<17} {value * 1e6:8.3f}")
    print(f"efficiency:   {'sum':<17} {predicted * 1e6:8.3f}")
    print(f"efficiency:   {'measured':<17} {drawn * 1e6:8.3f}")
    print(f"efficiency:   stage branch {measured['stage'] * 1e6:.3f}, drivers branch {measured['drive'] * 1e6:.3f}")
    print(f"output_power_uw = {point['power_out'] * 1e6:.4f}")
    print(f"comparator_power_uw = {table['comparator'] * 1e6:.4f}")
    print(f"drive_power_uw = {measured['drive'] * 1e6:.4f}")
    print(f"cells_power_uw = {table['kit cells'] * 1e6:.4f}")
    print(f"wiring_power_uw = {table['wiring'] * 1e6:.4f}")
    start, stop = point["window"]
    if point["fired"]:
        wiring = energy_per_phase(table["wiring"], point["fired"], start, stop)
        print(f"wiring_pj_per_phase = {wiring * 1e12:.4f}")
        print(f"wiring_pj_per_phase_1v8 = {wiring * (1.8 / point['supply']) ** 2 * 1e12:.4f}")
    print(f"table_error_pct = {100 * (predicted - drawn) / drawn:.3f}")


def report(prefix, point):
    print(f"{prefix}vout_mv = {point['vout'] * 1e3:.3f}")
    print(f"{prefix}input_power_uw = {point['power_in'] * 1e6:.4f}")
    print(f"{prefix}logic_power_uw = {point['logic'] * 1e6:.4f}")
    print(f"{prefix}logic_dynamic_uw = {point['logic_dynamic'] * 1e6:.4f}")
    print(f"{prefix}logic_leakage_uw = {point['logic_leakage'] * 1e6:.4f}")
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
    parser.add_argument("--table", type=float, metavar="RATIO_CODE_OR_MINUS_ONE",
                        help="print the loss table for this RATIO code (-1: the datasheet's 1/2 or 1/3 at 0.55 V)")
    arguments = parser.parse_args()
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    paths = [os.path.join(run_dir, name) for name in arguments.data]

    # Supply current with no load, logic included
    if arguments.noload:
        point = operating_point(paths[0], 0.0, arguments.start, arguments.stop, whole_bursts=False)
        report("", point)
        print(f"supply_ua = {supply_current(point) * 1e6:.4f}")
        return

    # Efficiency of every file
    for path in paths:
        point = operating_point(path, arguments.load, arguments.start, arguments.stop, whole_bursts=True)
        prefix = "" if len(paths) == 1 else re.sub(r"\W", "_", os.path.splitext(os.path.basename(path))[0]) + "_"
        efficiency = measure.efficiency_pct(point["power_out"], point["power_in"], point["logic"])
        report(prefix, point)
        print(f"{prefix}efficiency_pct = {efficiency:.3f}")
        if arguments.table is not None:
            code = int(arguments.table)
            if code < 0:
                code = 1 if point["supply"] > 1.9 else 2
            table, measured = loss_table(os.path.dirname(path), point, arguments.load, RATIO_VALUE[code],
                                         *point["window"], STAGE_NETLIST)
            report_table(table, measured, point)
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
