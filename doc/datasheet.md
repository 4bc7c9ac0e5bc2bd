# funnel-rail datasheet

funnel-rail is a SKY130 hard macro that supplies a microcontroller's always-on domain from the chip's 1.8 V rail. It is a switched-capacitor step-down converter with two 160 pF MIM flying capacitors and ten switches, which give the ratios 2/3, 1/2, 1/3 and 1/4 of the input. The output is regulated from 0.35 to 1.0 V at up to 100 uA into the domain's 1 nF. A clocked comparator with a 6-bit offset trim compares VOUT with VREF at every rising edge of an 8 MHz clock, and the burst control fires one phase of the selected ratio in each clock period that starts with VOUT low. The strength of each phase is set by a 6-bit throttle on the input switches, which the control raises while bursts run long and lowers while the output idles.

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
   |  fr_control (sky130_fd_sc_hd, routed)    |<-|  fr_comparator       |<-- VREF
   |  sequencer, burst, throttle, DAC code    |->|  StrongARM, SR latch |
   +------^--------------^--------------------+  |  7-bit offset DAC    |
          |              |                       +----------------------+
   CLK (kit clkbuf)   RST_N, EN, RATIO[1:0], TRIM[5:0]             CMP -->
```

## Pins

| pin | direction | function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V. It also supplies the drivers, the comparator and the logic |
| VSS | supply | ground |
| VOUT | output | regulated output, 0.35 to 1.0 V, into the domain's 1 nF |
| VREF | analog input | target for VOUT, 0.35 to 1.0 V, from a source of up to 1 kohm |
| CLK | input | 8 MHz, 50% duty |
| RST_N | input | reset, active low, asynchronous assertion |
| EN | input | enable, sampled at the rising edge of CLK |
| RATIO[1:0] | input | 00 = 1/4, 01 = 1/3, 10 = 1/2, 11 = 2/3, read while EN is low and at the first clock after reset |
| TRIM[5:0] | input | comparator offset code, two's complement, -32 to +31 |
| CMP | output | comparator decision, high when VOUT was below the threshold at the last rising edge of CLK |

Every digital input is a CMOS input on VIN.

## Ratio selection

You select the ratio with RATIO from the table below. The highest ratio gives the most headroom, and the lowest that can carry the load gives the best efficiency, because the stage's loss grows with the gap between the ratio's no-load output and VOUT.

| VOUT | VIN | RATIO | ratio | rated load |
|---|---|---|---|---|
| 0.35 V | 1.62 to 1.98 V | 00 | 1/4 | 50 uA |
| 0.55 V | 1.62 and 1.8 V | 10 | 1/2 | 100 uA |
| 0.55 V | 1.98 V | 01 | 1/3 | 100 uA |
| 1.0 V | 1.62 to 1.98 V | 11 | 2/3 | 100 uA |

These are the points at which the sign-off runs the transistors. The model sweep below (`make model-sweep`, model with tt parameters from the block runs, extracted stage) gives the span of VOUT over which each ratio holds the mean within 8 mV of VREF both at 5 uA and at the rated load (50 uA below 0.45 V, 100 uA above), in 50 mV steps. Use it to choose a ratio between the table's points.

| VIN | 1/4 | 1/3 | 1/2 | 2/3 |
|---|---|---|---|---|
| 1.62 V | 0.35 V | 0.35 to 0.45 V | 0.35 to 0.75 V | 0.45 to 0.85 V, 0.95 to 1.00 V |
| 1.8 V | 0.35 to 0.40 V | 0.40 to 0.55 V | 0.40 to 0.85 V | 0.65 to 1.00 V |
| 1.98 V | 0.35 to 0.40 V | 0.45 to 0.60 V | 0.45 to 0.90 V | 0.85 to 1.00 V |

The bottom of each span is set by the light-load packet, which overshoots where the headroom is large, and the top by the strongest throttle code, which can no longer carry the rated load. On 2/3 at 1.62 V the model misses by 0.3 mV at 0.90 V and 5 uA. These spans come from the model at tt only, from the previous revision's comparator and burst rule, and were not run again for this revision. The model's conductance is measured at one VOUT for each ratio, so keep to the table's points where you can.

## Operation

EN low opens every switch at once, clears the burst state and turns the comparator's hysteresis off, and the comparator keeps deciding, so that CMP can be used for the trim. RATIO is taken while EN is low or RST_N is low. The first phase after EN rises waits for the comparator's next decision to fire, and runs the first phase of the ratio at its light-load throttle level. You can therefore tie EN high and start the converter with RST_N alone.

At each rising edge the comparator compares VOUT with VREF plus its trim and a hysteresis of about 2.6 mV, whose sign follows the last decision. If VOUT is low, the next phase of the ratio closes about 5 ns later and stays closed until the next rising edge. No logic cell runs from the free-running clock: the phase pointer moves at the end of each fired period, and the burst counts move at the end of a fired period or of an idle decision. The throttle level of the input switches persists from burst to burst. On 1/4, 1/3 and 1/2 it jumps to the rated level at the second fired clock of a burst that finds it below the rated level, so that a load step is met within three clocks. On 2/3 it climbs one level at a time, because a light-load phase there can carry less than the hysteresis band at the slow corner. On every ratio it climbs one level at each further fired clock after two fired clocks in a row, and falls one level at each idle clock after an idle clock, down to the light-load level. The table gives the levels as throttle codes (weights of the six input segments).

| ratio | light-load code | rated code | strongest code |
|---|---|---|---|
| 1/4 | 4 | 32 | 63 |
| 1/3 | 4 | 24 | 63 |
| 1/2 | 3 | 12 | 63 |
| 2/3 | 4 | 16 (no jump) | 63 |

To change the ratio, drive EN low for at least one clock, change RATIO, and drive EN high again. VOUT is not regulated while EN is low, so it falls by the load current over 1 nF (50 mV per microsecond at 50 uA).

## Electrical characteristics

Conditions are VIN 1.62 to 1.98 V, -40 to 85 C, 1 nF on VOUT and an 8 MHz clock. The corners are tt (27 C, 1.8 V), ss (-40 C, 1.62 V, high-resistance passives) and ff (85 C, 1.98 V, low-resistance passives). Minimum and maximum are the extremes over the three corners, and typical is tt. The source column says where each figure comes from: "extracted" is a transistor-level run with the power stage extracted from its layout and the comparator, drivers and kit cells from their schematics, with the logic cosimulated and its power taken from the routed netlist; "schematic" is a block run on the schematic; "model" is the real-number model. The runs are those of the last whole `signoff run signoff/funnel_rail.toml` unless a make target is named.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| input voltage VIN | | 1.62 | 1.8 | 1.98 | V | |
| output voltage | set by VREF and RATIO | 0.35 | | 1.0 | V | |
| load current | 0.35 V on 1/4 | 0 | | 50 | uA | |
| load current | 0.55 and 1.0 V | 0 | | 100 | uA | |
| output error after trim, mean VOUT less VREF | 0.35, 0.55 and 1.0 V, 5 uA and rated load, four mismatch dies a corner | | 3.3 | 7.3 | mV | extracted, regulation |
| efficiency | 0.35 V, 50 uA, 1/4 | 43.7 | 50.2 | 54.6 | % | extracted, efficiency_035 |
| efficiency | 0.55 V, 100 uA, 1/2 (1/3 at 1.98 V) | 54.9 | 54.9 | 59.6 | % | extracted, efficiency_055 |
| efficiency | 1.0 V, 100 uA, 2/3 | | not measured | | % | extracted, peak_efficiency |
| 1/4 less 1/3 | 0.35 V, 50 uA | | 9.1 | | points | extracted, quarter_gain |
| supply current with no load | 0.35 / 0.55 / 1.0 V | | 1.35 / 1.37 / 1.46 | | uA | extracted, noload |
| start-up time to VREF - 8 mV | 0.55 V, 50 uA, from VOUT = 0 | 1.36 | 1.80 | 2.44 | us | extracted, startup |
| output error once regulating after start-up | 0.55 V, 50 uA | | 3.19 | | mV | extracted, startup |
| peak deviation, 5 to 100 uA step with 100 mV peak-to-peak of 2 MHz on VIN | 0.55 V | 23.4 | 25.4 | 25.4 | mV | extracted, line_load_step |
| comparator offset before trim, standard deviation | 0.55 V, 27 C, 1.8 V, eight mismatch samples | | 4.2 | | mV | schematic, `make comparator` |
| comparator threshold after trim, worst | 0.35 to 1.0 V, code held at every corner | | 1.95 | 3.67 | mV | schematic, `make comparator` |
| DAC step | 0.55 V | 1.14 | 1.29 | 1.39 | mV | schematic, `make comparator` |
| hysteresis, each threshold from VREF plus the trim (above it after a low VOUT, below it after a high one) | EN high | | 2.55 | | mV | schematic, model_parameters block run |
| comparator decision time to LOW, 1 mV overdrive | 0.55 V | | 5.0 | | ns | schematic, model_parameters block run |
| comparator power at the 0.55 V, 100 uA point, code 0 | EN high | 1.31 | 1.80 | 2.36 | uW | extracted, efficiency_055 |
| logic power, OpenSTA on the routed netlist | 0.55 V, 100 uA | 4.13 | 4.13 | 11.31 | uW | extracted, efficiency_055 |
| logic power, OpenSTA on the routed netlist | 0.35 V, 50 uA, 1/4 | 4.77 | 6.98 | 8.83 | uW | extracted, efficiency_035 |
| drivers' dead time | | 1.19 | 1.67 | 2.56 | ns | schematic, `make driver` |

The logic's power is OpenSTA's on the routed netlist with its SPEF, from the kit's Liberty nearest each corner (ss_n40C_1v60, tt_025C_1v80 and ff_100C_1v95), with its dynamic part scaled by the square of the run's supply over the Liberty's and its leakage by the ratio of the two. The ff figure comes from a Liberty 15 C hotter than the ff_85C_1v98 corner, so its leakage reads high, and it is 1.19 uW of the logic's 8.83 uW at 0.35 V and 50 uA (efficiency_035, ff_85C_1v98, extracted stage). At 0.55 V at ff the ratio is 1/3 at 1.98 V, and the logic takes 11.31 uW there, 1.24 uW of it leakage.

The output error is the larger of the means at 5 uA and at the rated load, over steady bursts. Its worst case sits at ff and 0.35 V at the rated load, where one die sits 7.3 mV high, because bursts of one or two phases of 17.5 pC on 1/4 leave the mean about half a packet above the comparator's upper threshold. At 0.55 V and 100 uA the worst corner is tt, because the ratio's no-load output is nearer VOUT at 1.62 V on 1/2 (0.81 V) and at 1.98 V on 1/3 (0.66 V) than at 1.8 V on 1/2 (0.90 V). Where a row is given at tt alone, the specification states it at the typical corner only.

## Efficiency

![Efficiency against load, model, tt](efficiency_load.png)

The plots in this datasheet were drawn for the previous revision's design and were not redrawn for this one.

The plot is drawn by `make datasheet-plots` from `make model-sweep` (build/model/efficiency_load.csv): the real-number model at 1.8 V with tt parameters from its own block runs on the extracted stage. The model agrees with the transistors within 3.13 points at 0.55 V and 50 uA (model_agreement, tt), and reads high, because its gate block runs carry no top-level wire.

The transistor-level figures at the specification's points are in the table above. At light load the energy that the comparator, the kit cells and the logic take in every clock dominates, so the efficiency falls with the load on every ratio. The loss at the points of the table splits as follows (efficiency benches, extracted, single runs of this revision's design, uW):

| term | 0.55 V, 100 uA, 1/2, tt | 0.35 V, 50 uA, 1/4, tt | 0.35 V, 50 uA, 1/4, ff |
|---|---|---|---|
| ideal stage (load times ratio times VIN) | 90.00 | 22.50 | 24.75 |
| plate parasitics | 1.01 | 1.26 | 1.17 |
| stage leakage | 0.02 | 0.01 | 0.01 |
| switch gate charge | 0.54 | 0.72 | 0.69 |
| drivers | 0.62 | 0.48 | 0.57 |
| kit cells (clock, receivers, output buffers) | 0.93 | 0.75 | 1.19 |
| comparator | 1.80 | 1.58 | 2.73 |
| top-level wiring | 1.05 | 1.10 | 1.12 |
| logic, dynamic | 4.23 | 7.12 | 7.77 |
| logic, leakage | 0.00 | 0.00 | 1.18 |
| measured input | 100.47 | 35.22 | 40.72 |
| output | 55.07 | 17.62 | 17.73 |

The ideal stage is the input of a lossless stage at the ratio, so its gap to the output is the loss that the ratio itself sets, which is why the ratio should be the lowest that carries the load. The terms add up within 1.1% of the measured input. Of the rest, the logic is the largest term at every point, and at 0.35 V it takes 40 to 50% of the output. The wiring is 0.26 pJ per fired phase on 1/2 and 0.34 pJ on 1/4 at 1.8 V (doc/floorplan.md).

## Start-up, load step and line

The converter starts from VOUT = 0 when EN rises, or at the first clock after RST_N rises with EN tied high. The first clock fires at the light-load level, the second jumps to the rated level, and the level climbs from there while the loop fires in every clock. VOUT reaches VREF - 8 mV at 0.55 V and 50 uA in 1.80 us at tt, 2.44 us at ss and 1.36 us at ff.

![Start-up at 0.55 V and 50 uA, tt](startup_tt.png)

Start-up bench at tt_27C_1v80, extracted stage, drawn by `make datasheet-plots`.

A step of the load from 5 to 100 uA at 0.55 V, with 100 mV peak-to-peak of 2 MHz ripple on VIN at the same time, moves VOUT by at most 25.4 mV (tt), 23.5 mV (ss) and 23.4 mV (ff). The loop answers within one clock, and the throttle jumps to the rated level at the second fired clock. Swept over eight step times across a clock period and a burst on the nominal die, which the trim search gives code 0, the worst is 25.6 mV at ss and 27.5 mV at ff (`make step-sweep`).

![Load step and line ripple at 0.55 V, tt](line_load_step_tt.png)

line_load_step bench at tt_27C_1v80, extracted stage, drawn by `make datasheet-plots`. The load steps from 5 to 100 uA at 4.03 us.

## Offset trim

The comparator's offset before trim at 0.55 V has a mean of -5.1 mV and a standard deviation of 4.2 mV over the eight mismatch samples of `make comparator` at 27 C and 1.8 V (schematic), with the largest at -10.7 mV. Eight samples give the standard deviation to within about a quarter of its value. After trim the worst threshold at tt is 1.0 mV at 0.35 V, 0.7 mV at 0.55 V and 1.95 mV at 1.0 V from VREF, because the offset moves a little with the common mode. With the code held at ff the worst is 1.95 mV, and at ss it is 3.67 mV at 1.0 V on one die and 3.20 mV on another, which is over the 3 mV that the error budget gives the trim. The DAC step is about 1.29 mV at 1.8 V, so the 6-bit code covers about -41 to +40 mV.

Trim each part once, at 27 C and 1.8 V:
1. Hold EN low, drive VREF to 0.55 V and force VOUT to VREF plus 0.6 mV, half a nominal DAC step.
2. Search TRIM by successive approximation on its offset-binary form (TRIM + 32, which is TRIM with its sign bit inverted), from the top bit down, keeping each bit while CMP stays low. The first trial is TRIM = 0, and the search ends at the largest code that leaves CMP low. Hold each trial code for three clocks and read CMP in the third.
3. Store the code and hold it for every VREF, supply and temperature.

That code puts the threshold within half a step of VREF. Forcing VOUT to VREF itself would leave it 0 to 1 step below.

The DAC step is a ratio of MOM to MIM capacitance times the supply, and the step follows the capacitor corner and the supply (1.39 mV at 0.55 V at ss and 1.14 mV at ff), so the held code moves the threshold by up to a tenth of its offset at the corners.

## Timing

The logic samples EN, RATIO and the comparator's decision at the rising edge of CLK. The table gives the timing at the logic's ports for an input that changes at the clock edge. It comes from one OpenSTA session on the routed netlist and SPEF of `make flow`, with flow/fr_control.sdc (5% derate) and the input delays of these pins set to zero, at each corner's Liberty. That session is not a make target and CI does not repeat it, while the `flow` bench in CI checks the worst slack of the same netlist at both corners. The macro's receivers (a clkbuf_1 on CLK and a buf_1 on each data pin) are not in these figures, and the window recommended below leaves margin for them.

| constraint | ss_n40C_1v60 | ff_100C_1v95 |
|---|---|---|
| setup of EN and RATIO to CLK rising | 2.9 ns | 0.8 ns |
| hold of EN and RATIO after CLK rising | -0.6 ns | -0.2 ns |
| recovery of RST_N rising to CLK rising | 2.3 ns | 1.0 ns |
| removal of RST_N rising after CLK rising | -0.4 ns | -0.3 ns |

Hold EN and RATIO stable from 5 ns before each rising edge of CLK until 1 ns after it, and raise RST_N at least 5 ns before a rising edge. A RATIO change takes effect only while EN is low, at the first rising edge that sees it. CMP follows the decision of each rising edge within the comparator's decision time (5.3 ns at tt, 10.2 ns at ss at 0.35 V) and holds it until the next rising edge.

## Layout

The power stage is drawn by a Magic script from the kit's device generators (`make layout`) and is DRC- and LVS-clean in `signoff run signoff/fr_power_stage.toml`. It measures 575.6 x 424.7 um (244,420 um2). C1 and C2 are each 88 cap_mim_m3_1 units of 30 x 30 um, side by side, with the switches of the top plates below the arrays and those of the bottom plates above them, so nothing is drawn under the plates. VIN, VOUT and VSS run as met3 rails along the two rows of switches and are joined on met4 left of C1. The 25 gate pins are labelled on met1 beside their switches, so each driver is placed next to its switch. The floorplan of the whole macro, with the length and wire load of every top-level net, is in [floorplan.md](floorplan.md).

![fr_power_stage layout](fr_power_stage_layout.png)

The logic is placed and routed by the kit's stock OpenROAD flow (`make flow`) on a die of 50.1 x 50.1 um, with 1,166 um2 of cells at 59% utilisation and no detailed-route violation. The comparator, the drivers and the macro's top level are not drawn yet, so the macro's outline and its pin placement are not fixed. The stage takes most of the area: the logic's die is 2,509 um2, and the comparator's 2.2 pF of sampling capacitance and the 25 drivers, which are not drawn, are small against 0.24 mm2.

## Figures not met

The figures below miss the specification's limits in the last whole run, and stand in the project's pending list (signoff/pending) with their reasons.

| figure | limit | result | reason |
|---|---|---|---|
| efficiency at 0.55 V, 100 uA | 55% | 54.87% at tt | The logic (4.1 uW) and the comparator (1.8 uW) take about twice their budgets of 2.0 and 1.0 uW, and the top-level wiring adds 1.05 uW. |
| efficiency at 0.35 V, 50 uA | 45% | 43.67% at ff | The logic takes 8.8 uW there, 1.2 uW of it the leakage of the 100 C Liberty, against 17.7 uW of output. |
| 1/4 less 1/3 at 0.35 V, 50 uA | 10 points | 9.07 points | 1/4 fires more clocks than 1/3 for the same charge, and each fired clock costs logic power over its budget. |
| peak efficiency (stretch) | 75% | not measured | At 1.0 V and 100 uA on 2/3 the post script found fewer than two whole cycles in its window. |

The output error after trim is met, with 0.7 mV to spare at ff and 0.35 V at the rated load. The comparator's trimmed threshold at ss and 1.0 V is 3.67 mV on one of eight dies, over the trim's 3 mV budget. On 1/2 and 1/4 at ss a light-load burst at 5 uA can still fire a phase at the rated code, which the model shows with the mean within 4.3 mV of VREF.

The comparator gives no decision at 0 V common mode at ss with 1 mV of overdrive. VOUT passes through that range only in the first clocks of a start-up, when the overdrive is the whole of VREF, so the start-up decides at every corner. The drivers' dead time at ff is 1.19 ns (`benches/review.toml` driver bench, schematic).
