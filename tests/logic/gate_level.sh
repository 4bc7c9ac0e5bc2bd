#!/bin/bash
# fr_control testbench on the synthesised netlists

set -euo pipefail
cd "$(dirname "$0")/../.."

: "${PDK_ROOT:?is not set; point it at the folder that holds sky130A}"
MODELS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
WORK=build/logic/gate_level
mkdir -p "$WORK"
ln -sf "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" build/logic/

# Synthesise the three parameter sets of the testbench
declare -A SETS=(
  [walk]="-G RATED_QUARTER=0 -G RATED_THIRD=0 -G RATED_HALF=0 -G RATED_TWO_THIRDS=0 -G LIGHT_QUARTER=0 -G LIGHT_THIRD=0 -G LIGHT_HALF=0 -G LIGHT_TWO_THIRDS=0"
  [hold]="-G LIGHT_HALF=7 -G STRONGEST_HALF=7"
  [product]=""
)
for name in walk hold product; do
  echo "gate_level: synthesising $name"
  sed -e "s#--top fr_control#--top fr_control ${SETS[$name]}#" \
      -e "s#build/logic/fr_control_syn.v#$WORK/$name.v#" \
      -e "s#build/logic/fr_control_cells.txt#$WORK/$name.txt#" scripts/synth.ys > "$WORK/$name.ys"
  TMPDIR=/tmp yosys -q -l "$WORK/$name.log" -s "$WORK/$name.ys"
  sed -i "s/^module fr_control(/module fr_control_$name(/" "$WORK/$name.v"
done

# Run the testbench on the kit's functional models
# The unit delay on the flop outputs is the one the power replay uses.
echo "gate_level: running tests/logic/fr_control_tb.sv"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s fr_control_tb -o "$WORK/fr_control_tb.vvp" \
  rtl/fr_levels.sv tests/logic/fr_control_netlists.sv "$WORK/walk.v" "$WORK/hold.v" "$WORK/product.v" \
  tests/logic/fr_control_tb.sv "$MODELS/primitives.v" "$MODELS/sky130_fd_sc_hd.v" 2> "$WORK/iverilog.log"
vvp -n "$WORK/fr_control_tb.vvp" | tee "$WORK/fr_control_tb.log" | grep -E '^FAIL|passed'
grep -q ' 0 failed' "$WORK/fr_control_tb.log"
