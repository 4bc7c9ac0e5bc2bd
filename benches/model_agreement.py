#!/usr/bin/env python3
"""funnel-rail model against the transistors at 0.55 V and 50 uA"""

import os
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import efficiency
import fr_bench as bench
import fr_measure as measure
import model_blocks as blocks

TOOL = "model_agreement"
VREF = 0.55
LOAD = 50e-6
RATIO = 2

# Window of efficiency_055 for the transistors; the model runs longer from the same start
WINDOW = (2e-6, 10e-6)
MODEL_WINDOW = (2e-6, 42e-6)


def fail(message):
    bench.fail(TOOL, message)


def error_pts(model, transistor):
    """Distance between the two efficiencies in points."""
    for name, value in (("model", model), ("transistor", transistor)):
        if value is None or not 0 < value < 100:
            raise measure.MeasureError(f"no {name} efficiency in range: {value}")
    return abs(model - transistor)


def transistor_efficiency(run_dir, header, netlist):
    """The macro at the agreement point, measured as efficiency_055 is."""
    deck = os.path.join(run_dir, "macro", "model_agreement.sp")
    bench.write_deck(deck, "* funnel_rail efficiency at 0.55 V and 50 uA", header, netlist,
                     bench.expand("benches/model_agreement.sp"))
    bench.run_ngspice(TOOL, deck)
    point = efficiency.operating_point(os.path.join(run_dir, "macro", "efficiency.txt"), LOAD, *WINDOW,
                                       whole_bursts=True)
    value = measure.efficiency_pct(point["power_out"], point["power_in"], point["logic"])
    print(f"transistor_vout_mv = {point['vout'] * 1e3:.3f}", flush=True)
    print(f"transistor_fire_rate = {point['fire_rate']:.4f}", flush=True)
    print(f"transistor_packet_pc = {point['packet'] * 1e12:.3f}", flush=True)
    print(f"transistor_logic_uw = {point['logic'] * 1e6:.4f}", flush=True)
    return value


def main():
    run_dir, vdd, header, netlist = bench.simulation_inputs(TOOL)

    # Run the macro beside the block runs, one ngspice process each
    outcome = {}

    def macro():
        try:
            outcome["value"] = transistor_efficiency(run_dir, header, netlist)
        except (measure.MeasureError, SystemExit) as error:
            outcome["error"] = str(error) or "the transistor run failed"

    thread = threading.Thread(target=macro)
    thread.start()
    try:
        parameters = blocks.block_parameters(TOOL, run_dir, header, netlist, vdd, [RATIO])
    finally:
        thread.join()
    if "error" in outcome:
        fail(f"transistor run: {outcome['error']}")

    # Write the parameters and run the model
    path = os.path.join(run_dir, "fr_params.txt")
    blocks.write_parameters(path, parameters)
    blocks.say(TOOL, f"{len(parameters)} parameters in {path}")
    program = blocks.build_model(TOOL, run_dir)
    model = blocks.run_model(program, path, vdd, VREF, LOAD, RATIO, *MODEL_WINDOW, vout_start=VREF)
    print(f"model_vout_mv = {model['vout_mean_v'] * 1e3:.3f}", flush=True)
    print(f"model_fire_rate = {model['fire_rate']:.4f}", flush=True)
    print(f"model_efficiency_pct = {model['efficiency_pct']:.3f}", flush=True)
    transistor = outcome.get("value")
    print(f"transistor_efficiency_pct = {transistor:.3f}", flush=True)
    print(f"error_pts = {error_pts(model['efficiency_pct'], transistor):.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        fail(str(error))
