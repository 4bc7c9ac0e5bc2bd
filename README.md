# funnel-rail

funnel-rail is a SKY130 hard macro that powers a microcontroller's always-on domain. It is a reconfigurable switched-capacitor step-down converter from 1.62 to 1.98 V to a regulated 0.35 to 1.0 V at up to 100 uA, with a 1 nF domain load. A ten-switch stage with two 160 pF MIM flying capacitors gives the ratios 2/3, 1/2, 1/3 and 1/4. The stage is drawn by a Magic script from the kit's device generators and is simulated extracted. Ratio 1/4 uses a three-phase binary sequence (both capacitors in series with the output across the input, then the first capacitor across the second plus the output, then the second across the output), which holds the capacitors at twice VOUT and at VOUT and keeps the efficiency up at the bottom of the range. A clocked comparator with a trimmed offset compares VOUT with VREF at every rising edge of the 8 MHz clock, and hysteretic burst control fires one phase of the selected ratio in every clock period that starts with VOUT low.

```
            VIN                                      VOUT
             |                                        |
   +---------+--------------------------------+       |
   |  fr_power_stage: S1..S10, C1, C2 (MIM)   |-------+---- 1 nF + load
   +------------------^-----------------------+       |
                      | 25 gates                      |
   +------------------+-----------------------+       |
   |  fr_driver x 25 (break-before-make)      |       |
   +------------------^-----------------------+       |
                      | kit buf_1 cells               |
   +------------------+-----------------------+  +----v-----------------+
   |  fr_control (SystemVerilog, d_cosim)     |<-|  fr_comparator       |<-- VREF
   |  sequencer, burst, throttle, DAC code    |->|  StrongARM, SR latch |
   +------^--------------^--------------------+  |  7-bit offset DAC    |
          |              |                       +----------------------+
   CLK (kit clkbuf)   RST_N, EN, RATIO[1:0], TRIM[5:0]             CMP -->
```

## Pins

| pin | direction | function |
|---|---|---|
| VIN, VSS | supply | 1.62 to 1.98 V, which also supplies the drivers, the comparator and the logic |
| VOUT | output | 0.35 to 1.0 V, 1 nF domain load |
| VREF | analog input | target for VOUT |
| CLK | input | 8 MHz |
| RST_N | input | reset, active low. The first clock after reset loads RATIO, so EN may be tied high |
| EN | input | enable, sampled on the rising edge of CLK. EN low opens every switch at once and keeps the comparator running for the trim, and the first phase after EN rises starts on a clock edge |
| RATIO[1:0] | input | 00 = 1/4, 01 = 1/3, 10 = 1/2, 11 = 2/3, read while EN is low |
| TRIM[5:0] | input | comparator offset code, two's complement |
| CMP | output | comparator decision, for the trim procedure |

## Ratio table

| VOUT | VIN | ratio | rated load |
|---|---|---|---|
| 0.35 V | 1.62 to 1.98 V | 1/4 | 50 uA |
| 0.55 V | 1.62 and 1.8 V | 1/2 | 100 uA |
| 0.55 V | 1.98 V | 1/3 | 100 uA |
| 1.0 V | 1.62 to 1.98 V | 2/3 | 100 uA |

## Trim procedure

Hold EN low, drive VREF to 0.55 V, force VOUT to VREF plus 0.6 mV (half a nominal DAC step), and run the part at 27 C and 1.8 V. Search TRIM by successive approximation on its offset-binary form (TRIM + 32, which is TRIM with its sign bit inverted), from the top bit down, keeping each bit while CMP stays low. The first trial is TRIM = 0, and the search ends at the largest code that leaves CMP low, which puts the threshold within half a step of VREF. Hold the code found for every VREF, supply and temperature. The regulation testbench does exactly this on each mismatch sample (`benches/trim.sp`).

## Results

The datasheet (doc/datasheet.md) gives the electrical characteristics, the ratio table over the whole output range, the efficiency against load, the trim and the timing. Every figure in the table below comes from the whole `signoff run signoff/funnel_rail.toml` of this revision's design, as `.ci/run` runs it on a clean clone. That run simulated the power stage as extracted from its layout and the other blocks from their schematics, with the logic cosimulated and its power added by OpenSTA from a gate-level replay of the routed netlist with its parasitics, read at the Liberty nearest each corner. Every top-level net carries a wire estimate from the floorplan (doc/floorplan.md), and every pin is driven through 1 kohm with real edges. The verdict is SIGNOFF OPEN, and the three rows that miss stand in `signoff/pending` with their reasons. `signoff run signoff/fr_power_stage.toml` gives SIGNOFF PASS on the drawn stage, with its three planted faults caught. The sign-off tool labels every row "on the schematic", because the converter's configuration is of kind models, although the stage in these runs is its Magic extraction.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| output_accuracy, 4 samples | 8 mV | 7.30 mV | ff, 0.35 V | met |
| efficiency_035 | 45% | 43.67% | ff | missed |
| quarter_over_third | 10 points | 9.07 | tt | missed |
| efficiency_055 | 55% | 54.87% | tt | missed |
| line_load_step | 30 mV | 25.4 mV | tt | met |
| noload_current | 5 uA | 1.46 uA | tt, 1.0 V | met |
| function_typical | 8 mV | 3.19 mV | tt | met |
| function_corners | 20 us | 2.44 us | ss | met |
| model_agreement | 4 points | 3.13 | tt | met |
| logic_bench | 0 failures | 0 | RTL around the model | met |
| logic_reset | 0 outputs | 0, RTL and synthesised netlist | Icarus | met |
| logic_route | 0 violations | 0 | routed logic | met |
| logic_slack_slow | 0 ns | 0.599 ns (hold) | ss_n40C_1v60, 5% derate | met |
| logic_slack_fast | 0 ns | 0.169 ns (hold) | ff_100C_1v95, 5% derate | met |
| stage_rated_load, extracted | 0 mV | 5.9 mV | ss, 1.0 V | met |
| peak efficiency (stretch) | 75% | not measured | tt, 1.0 V, 2/3 | the post script found fewer than two whole cycles in its window |

The efficiency rows were met under the previous count, which took the logic's power from the typical Liberty at every corner and put no wire on the top-level nets. Counted honestly, the logic's leakage at ff (1.2 uW in the 100 C Liberty), the wires (about 1.1 uW) and the logic's power in every fired clock take the three efficiency rows under their limits. The comparator (1.80 uW at tt against 1.0 uW) and the logic (4.13 uW at 0.55 V against 2.0 uW) stay over their budgets, each with three recorded attempts in doc/design_notes.md. The load step swept over eight times across a clock period and a burst on the nominal die, which the trim search gives code 0 (`make step-sweep`), reaches 25.6 mV at ss and 27.5 mV at ff.

The plots below are made by `make datasheet-plots` (scripts/datasheet_plots.py), which runs the benches it needs and names the run behind each plot as it draws it. The start-up and the load step come from the whole circuit at tt_27C_1v80 with the stage extracted from its layout, and the comparator's offsets from its schematic.

![Start-up at 0.55 V and 50 uA, startup bench, tt_27C_1v80, extracted stage](doc/startup_tt.png)

![VOUT at 0.55 V with 100 mV of supply ripple and a 5 to 100 uA load step, line_load_step bench, tt_27C_1v80, extracted stage](doc/line_load_step_tt.png)

![Comparator offset before trim at three common modes, eight mismatch samples, comparator_trim bench, tt_27C_1v80, schematic](doc/comparator_offset_tt.png)

The efficiency plot against load (doc/efficiency_load.png) is drawn from the model's load sweep in build/model/efficiency_load.csv, and `make datasheet-plots` stops with a message while that file is missing.

## Using it

The project needs the `signoff` command, the sign-off tool of this machine, which judges the benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with its d_cosim Icarus plug-in, Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), the OpenROAD flow scripts under `FLOW_HOME` (`make flow` places and routes the logic into build/flow in about a minute and a half), Magic, netgen and KLayout (for the stage's layout, DRC and LVS) and the SKY130 PDK under `PDK_ROOT`.

Run the typical closed-loop start-up and regulation (the whole circuit at tt_27C_1v80, about three CPU minutes):

    make typical

Run the tests that CI runs. The script installs the Python test runner and then runs `make check`, which builds the logic and the stage layout, runs the unit and logic tests, runs the whole sign-off of the converter and of the drawn stage, and prints the pending list (about 35 minutes on 8 cores):

    bash .ci/run

Other targets record runs outside CI. Each writes its own folder under build/bench_runs and runs its benches from `benches/review.toml` through `signoff sim`.

| target | what it runs |
|---|---|
| `make ron` | switch on-resistance against node voltage and the off-state leakage at three corners (schematic switches) |
| `make driver` | driver delays, dead time, edges, energy and leakage on the switch gates at three corners |
| `make open-loop` | the stage at full rate on every ratio at three corners, then one cycle's charge at codes 63 and 1 (schematic stage) |
| `make comparator` | the comparator at three common-mode levels and three corners, eight mismatch samples trimmed at 27 C and 1.8 V and held at each corner, then the ends of the input range |
| `make step-sweep` | the load step at eight times over a clock period and a burst |
| `make throttle-sweep` | efficiency at 0.55 V and 100 uA with the 1/2 throttle held at codes 8, 10, 12, 16 and 32 |
| `make ratio-change` | 1/2 to 1/3 at 0.55 V through EN low |
| `make light-after-rated` | 5 uA after rated load on 1/3 and 2/3 |
| `make crossings` | the stage and the start-up at the crossings of process, supply, temperature and passives |
| `make load-sweep` | the output mean from 1 uA to rated load on every ratio, on the model at three corners and on transistors at tt and ff |
| `make weak-light` | regulation at ss_n40C_1v62, 1.0 V and 5 uA on eight trimmed dies |
| `make logic-power` | the logic's power on the routed netlist from the model's activity at its budget points |
| `make datasheet-plots` | the datasheet's plots in doc/, with matplotlib installed in build/venv |
| `make layout` | the stage's GDS under build/layout |
| `make logic-test` | the logic testbench on the RTL |
| `make flow` | the logic through the kit's stock OpenROAD flow, under build/flow |
| `make model-test` | known answers of the real-number model in Icarus |
| `make model-sweep` | efficiency against load and the output range of each ratio on the model, with tt parameters from its own block runs |

Set `PDK_ROOT` to the folder that holds sky130A and `FLOW_HOME` to the flow folder of the OpenROAD flow scripts. The targets that read them stop with a message when they are not set.

| folder | contents |
|---|---|
| cells/ | hand-written SPICE of the blocks and the top level |
| layout/ | the Magic script that draws fr_power_stage, and its plot |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the script and constraints that take the logic through the kit's stock OpenROAD flow |
| model/ | the real-number model of the analog blocks and the macro around the logic |
| benches/ | ngspice testbenches and their measurement scripts |
| tests/ | unit tests of the measurement scripts, the logic testbenches and the planted faults |
| signoff/ | the sign-off configurations of the converter and of the drawn stage, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review table and the plots |
