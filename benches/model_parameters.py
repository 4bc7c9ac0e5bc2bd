#!/usr/bin/env python3
"""funnel-rail model parameters of every ratio at one corner"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fr_bench as bench
import fr_measure as measure
import model_blocks as blocks

TOOL = "model_parameters"


def main():
    run_dir, vdd, header, netlist = bench.simulation_inputs(TOOL)

    # Run every block and write the file
    parameters = blocks.block_parameters(TOOL, run_dir, header, netlist, vdd, range(4), blocks.SUPPLIES)
    path = os.path.join(run_dir, "fr_params.txt")
    blocks.write_parameters(path, parameters)
    blocks.say(TOOL, f"wrote {path}")
    print(f"parameters = {len(parameters)}")
    for ratio, name in enumerate(blocks.RATIO_NAMES):
        code = blocks.LEVEL_CODES[-1]
        print(f"conductance_{name}_{code}_ms = {parameters[f'conductance_{name}_{code}'] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        bench.fail(TOOL, str(error))
