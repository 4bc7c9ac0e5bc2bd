# funnel-rail design notes

Each design failure met on the way is kept here with its cause and fix. Figures name the run that gave them. Unless a note says otherwise they come from the schematic (transistor level, estimated wire loads, no extraction).

## Power stage and drivers

**The throttle segments were 12 to 14% off binary.** The first sizes scaled the width alone, but the small segments use L = 0.5 um and the large ones L = 0.15 um, whose conductance does not scale with W/L in the same way. The segments were resized against the on-resistance sweep (`make ron`), and every weight is now within 9% of binary at all three corners.

**The met3 bottom-plate model could not be used.** The kit's field-capacitance model mcm3f has no parameters in the combined library, so the plates carry a plain capacitor of 16.1 fF a unit (12.4 aF/um2 and 41 aF/um from the Magic tech file). It is an estimate of a parasitic until the layout is extracted.

**A long-channel delay stage cost too much gate energy.** The break-before-make delay of each driver now comes from a res_high_po resistor (W 0.35 um) discharging a small node, which costs almost no switched charge. Its first length of 240 um gave 2.2 ns of dead time at ff against 1.5 ns, so it was cut to 190 um (2.27 ns at ss, 1.62 ns at ff in `benches/driver.sp`).

**The PMOS halves are useless at 0.55 V.** The on-resistance sweep gives about 855 kohm for the PMOS halves of S3 to S6 at 0.55 V at ss, -40 C, 1.62 V, where the NMOS halves are near 200 ohm. On ratio 1/2 they would only add gate energy, so the sequencer toggles the NMOS halves alone on 1/2. The PMOS halves toggle on 2/3 only.

**The driver bench measured no gate energy from a ramp.** A timed ramp source gives back on its falling edge what it gave on the rising one. The energy is now taken as the gate charge drawn times VIN, which is what a driver pays.

**The drivers and the throttle leaked microamps at ff, 85 C.** A standard PMOS at L 0.15 um leaks about 57 nA/um there. The 25 drivers drew 1.44 uA and the throttle segments up to 308 nA from VIN, against an output of 17.5 uW at 0.35 V. Every short-channel PMOS of the drivers and of the throttle is now sky130_fd_pr__pfet_01v8_hvt, widened to keep its conductance, which gives 19 nA for all drivers and under 1 nA from VIN in the stage (`benches/driver.sp`, `benches/stage_ron.sp` at ff_85C_1v98).

**Ratio 2/3 missed its output impedance at ss.** The open-loop stage gave 692 ohm at 1.0 V and 1.62 V against about 615 ohm. Widening the lvt PMOS halves S3P, S5P and S6P from 24 to 36 um gave 596 ohm and left the other ratios alone. Doubling S1 and S2 instead gave 588 ohm but cost gate energy on every ratio and doubled the light-load packet.

**S9N and S10 cost most of the gate energy on 1/4.** They were halved (S9N 20 um, S10 16 um), which keeps the 1/4 impedance at ss at 754 ohm against 846 ohm needed. Going further to 12 um on S10 left phase 2 unsettled (831 ohm). The gate energy on 1/4 at tt is 0.76 pJ a cycle, still above the 0.6 pJ the budget leaves.

## Power stage layout

The stage is drawn by `layout/fr_power_stage.tcl` from the kit's Magic generators, and `make layout` writes build/layout/fr_power_stage.gds. C1 and C2 are each one generated array of 30 x 30 um cap_mim_m3_1 units, 8 columns by 11 rows, placed side by side with a 24 um gap. The generator joins the top plates of each column with a met4 strip down its middle and the bottom plates with a met4 strip on its right edge. The script extends the top-plate strips to a met4 bus below each array (A1, A2) and the bottom-plate strips to a met4 bus above it (B1, B2). The switches of the top plates therefore sit below the arrays and those of the bottom plates above them, and nothing is drawn under the plates. A2 also runs up the gap on met4 to a landing above the right end of C1, where S9 reaches it.

Each switch is one generated device with the schematic's W, L and finger count and its own guard ring. Its source and drain strips are carried on met2 to one bar on the plate side and one on the rail side. Short met3 straps join the bars to the plate bus and to the met3 rails (VOUT, VIN, VSS) that run along each row, and the rails of the two rows are joined on met4 left of C1. The 25 gate pins are labelled on met1 beside their devices, VIN, VOUT and VSS on the lower rails, and the plate nets a1, b1, a2 and b2 on their buses, so a testbench can probe them on the extracted netlist.

![fr_power_stage layout, build/layout/fr_power_stage.gds](fr_power_stage_layout.png)

The picture is made by `layout/plot.py` after `make layout`. The lvs check of `signoff run signoff/fr_power_stage.toml` gives an area of 244,420 um2 (575.6 x 424.7 um).

### Extracted capacitance

The table compares the extracted layout (`signoff extract signoff/fr_power_stage.toml`, capacitance only) with the estimates that the schematic carried before the layout was drawn and with the budget of the plan. The column of every other net leaves out the flying capacitor itself. Wire resistance is not extracted, so no run here includes it.

| net | to VSS | to every other net | schematic estimate | budget |
|---|---|---|---|---|
| B1 | 1.239 pF | 1.266 pF | 1.515 pF (11 x 128.6 fF + 100 fF) | 1.6 pF (1% of C) |
| B2 | 1.232 pF | 1.246 pF | 1.515 pF | 1.6 pF |
| A1 | 83.6 fF | 112.7 fF | 150 fF | 0.2 pF |
| A2 | 123.6 fF | 151.6 fF | 150 fF | 0.2 pF |

A2 carries more than A1 because of its route up the gap. Note that the extraction also puts 7.09 pF between A1 and B1, and the same between A2 and B2, beside the 88 MIM devices of each capacitor. That is about 80 fF a unit, or 4.4% of C, from the met4 strips and plates over the met3 bottom plates. Whether part of it repeats the perimeter term of the kit's MIM model was not checked.

### Stage at rated load

`benches/stage_load.sp` runs the stage open loop through its drivers at code 63, every phase of the ratio at 8 MHz, at 1.3 times the rated load, and prints the mean of VOUT less VREF (limit: at least 0). These figures come from the extracted layout in the whole `signoff run signoff/fr_power_stage.toml`, which passed.

| VREF | ratio | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|
| 0.35 V | 1/4 | 61.5 mV | 10.8 mV | 103.9 mV |
| 0.55 V | 1/2, and 1/3 at 1.98 V | 267.2 mV | 104.6 mV | 51.6 mV |
| 1.0 V | 2/3 | 139.0 mV | 5.9 mV | 259.3 mV |

The schematic, which has no plate or wire capacitance now, gives figures within 3 mV of these in the same bench (`signoff sim signoff/fr_power_stage.toml stage_load --schematic` at each corner): 60.9, 268.2 and 140.1 mV at tt, 11.5, 107.2 and 7.6 mV at ss, and 102.9, 52.4 and 260.4 mV at ff. The least margin is on 2/3 at ss_n40C_1v62, so a weaker input switch shows there first. The first two planted faults of this configuration are caught in the same run, and all three in `signoff run signoff/fr_power_stage.toml --only faults`.

| fault | slip | caught by |
|---|---|---|
| tests/faults/s9_strap_on_b1.patch | the plate strap of S9N lands on the B1 bus instead of the A2 landing | lvs, unmatched nets a2 and b1 |
| tests/faults/long_weight32_segment.patch | the weight-32 throttle segment of S1 and S2 drawn at L 0.5 um in the schematic and the layout, so LVS still matches | stage_rated_load, -9.2 mV at ss_n40C_1v62 and 1.0 V |
| tests/faults/narrow_s10.patch | S10 drawn at W 4 um, the width of one of its four fingers, in place of 16 um, in the schematic and the layout | stage_rated_load, -23.7 mV at ss_n40C_1v62 and 0.35 V |

**Via1 on the device strips broke the enclosure rules.** The generated source and drain strips are 0.23 um of met1, narrower than a via1 contact (0.26 um), and the first contacts reached the strip ends. Magic reported 180 met1 and met2 overlap errors and KLayout 15 m2.5 errors. Each strip is now widened to 0.26 um under its contact, the contact stops 60 nm short of the strip ends, and the met2 strap covers the whole strip.

## Comparator

fr_comparator is a StrongARM latch on a native nfet_03v3_nvt pair. Both inputs are sampled onto about 1.09 pF (GP and GM) while CLK is low, and the decision is taken at the rising edge. The offset DAC and the hysteresis are MOM units (cap_vpp_01p8x01p8_m1m2_noshield, 0.78 fF) on GP and GM, whose plates are pulled from VDD to VSS after the sampling switches open, so the step is a capacitor ratio times VDD. The latch outputs drive two strobes through equal inverters, and a NOR latch holds the decision in LOW until the next edge.

| port | direction | function |
|---|---|---|
| INP, INM | analog input | VOUT and VREF |
| CLK | input | decides at the rising edge |
| D0 to D6 | input | offset code, two's complement, a positive code raises the threshold |
| HYST | input | high: threshold VREF + H while LOW is high and VREF - H while LOW is low. Low: no hysteresis |
| LOW | output | high when INP was below the threshold at the last decision |
| BELOW | output | rises when the decision is INP below the threshold, two NOR delays ahead of LOW, and falls while CLK is low |
| ABOVE | output | rises when the decision is INP above the threshold, and falls while CLK is low |
| VDD, VSS | supply | VIN and ground |

The macro ties HYST to the buffered EN pin, so the trim search (EN low) sees the offset code alone, and the logic drives D0 to D6 with the sign-extended TRIM. Each of LOW, BELOW and ABOVE drives one kit buf_1 and 3 fF of wire, and LOW also drives the CMP pin's buf_2 through its buf_1. The testbenches load the outputs the same way.

### Timing

Three inverters make the clock phases. CLKB opens the native sampling switches, and CLKD opens the lvt PMOS switches, ends the precharge and drops the DAC rails. LATE, one gate later, turns on the tail, so the pair integrates only once the plates have moved. Both strobes are low at every rising edge of CLK. BELOW sets LOW through LOWB, so it leads LOW by two NOR delays, and ABOVE clears LOW through one NOR. A decision taken within a fraction of a millivolt could raise both strobes for a while, so the logic qualifies a fire by ABOVE being low. With 0.1 mV of overdrive at ss_n40C_1v62 the lesser strobe rises only 3 mV and LOW settles 8.2 ns after CLK (table below).

The positive DAC rail (RAILP) falls only while D6 is low and one of D0 to D5 is high, and the negative rail (RAILN) only while D6 is high, so at code 0 neither moves. The enable of RAILP comes from static gates on the code (hvt PMOS, L 0.5 um NMOS). Each hysteresis pair of units is driven by its own NAND of CLKD, HYST and LOW (or LOWB), so no rail moves while HYST is low.

### Figures

Figures from `signoff sim benches/review.toml comparator --corner CORNER` (benches/comparator.sp, schematic). Each threshold is V(INP) - VREF found by bisection to 0.08 mV in runs of two clock periods, and the step is the difference between codes 16 and -16 over 32. The decision time runs from CLK to LOW at half supply with 1 mV of overdrive, and the input sits on the other side at the edge before, so LOW changes at the timed edge. The strobe lead runs from BELOW to LOW at half supply, the least over the three common modes. Power is the average of the comparator's own supply over 8 whole periods at 0.55 V and code 0, with the input stepping 10 mV either side of the threshold so that LOW toggles in every period. Kickback is read on INM, which sits behind the 1 kohm source and 2 pF of VREF, in the same runs.

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| DAC step at 0.35 / 0.55 / 1.0 V | 1.284 / 1.282 / 1.270 mV | 1.252 / 1.252 / 1.247 mV | 1.253 / 1.246 / 1.224 mV |
| DAC step spread over the common mode | 1.15% | 0.39% | 2.36% |
| TRIM range (32 codes either side at 0.55 V) | +-41.0 mV | +-40.1 mV | +-39.9 mV |
| hysteresis H, HYST high (after LOW high / low) | +2.58 / -2.66 mV | +2.50 / -2.58 mV | +2.50 / -2.58 mV |
| threshold shift with HYST low | 0.04 mV | 0.04 mV | 0.04 mV |
| decision, CLK to LOW at 1 mV overdrive, 0.35 / 0.55 / 1.0 V | 6.3 / 4.8 / 4.2 ns | 9.0 / 6.8 / 6.9 ns | 5.1 / 3.9 / 3.1 ns |
| BELOW ahead of LOW, least | 353 ps | 730 ps | 227 ps |
| decision at 0.1 mV overdrive, 0.55 V | 5.6 ns | 8.2 ns | 4.2 ns |
| lesser strobe at 0.1 mV, peak / time above half supply | 4 mV / 0.00 ns | 3 mV / 0.00 ns | 20 mV / 0.00 ns |
| kickback on VREF, peak / mean shift | 0.26 / 0.000 mV | 0.22 / 0.000 mV | 0.27 / 0.000 mV |
| power, decision toggling, HYST low / high | 1.54 / 1.77 uW | 1.20 / 1.40 uW | 2.26 / 2.50 uW |

The step's spread over the common mode is 1.15% at tt and 2.36% at ff, against 0.57% and 1.05% for the previous netlist. A code of 15 therefore moves the threshold by about 0.4 mV between 0.35 and 1.0 V at ff. The cause was not traced in a waveform. The mean shift of VREF is below the bench's printed resolution at every corner. The model's deck (benches/model_comparator.sp through `run_comparator` of benches/model_blocks.py, tt, schematic, its own kit cells) gives `cmp_delay` 4.32 ns from CLK to LOW at 1 mV of overdrive, `cmp_strobe_lead` 346 ps, a step of 1.284 mV, a hysteresis of 2.58 mV and 0.166 pJ a clock (0.180 pJ with HYST high).

### Charge per clock

`signoff sim benches/review.toml comparator_charge --corner tt_27C_1v80` (benches/comparator_charge.py, schematic) splits the comparator's supply. Each node's pull-up devices (or the gate that drives it) get their own 0 V source from VDD in a copy of the cell, and the run takes eight periods at 0.55 V with HYST high and the input stepping 5 mV either side of the code's threshold, so that the decision alternates and the fire duty is one half. Energy is the node's supply charge times VDD per clock, and its capacitance is that charge over the node's rises and swing. The static gates, the plate holds and leakage are what remains on the common VDD, given in the last row but one. The same script with the device names of the previous netlist gave its columns, so the two netlists are compared on the same bench, window and loads.

The previous netlist, with RDY and the hysteresis rail:

| node | capacitance | swing | rises per clock | code 0 | code 15 |
|---|---|---|---|---|---|
| CLKD | 9.8 fF | 1.81 V | 1.00 | 31.9 fJ | 32.0 fJ |
| DM | 7.5 fF | 1.90 V | 1.00 | 25.7 fJ | 25.3 fJ |
| DP | 7.5 fF | 1.90 V | 1.00 | 25.7 fJ | 26.2 fJ |
| RAILP | 7.6 fF | 1.85 V | 1.00 | 25.4 fJ | 92.2 fJ |
| RAILH | 7.1 fF | 1.85 V | 1.00 | 23.5 fJ | 23.5 fJ |
| RDY | 6.8 fF | 1.84 V | 1.00 | 22.5 fJ | 22.8 fJ |
| LOW | 12.0 fF | 1.85 V | 0.50 | 20.0 fJ | 20.4 fJ |
| CLKB | 5.2 fF | 1.86 V | 1.00 | 17.4 fJ | 17.4 fJ |
| OUTP | 7.9 fF | 1.97 V | 0.50 | 14.0 fJ | 14.1 fJ |
| OUTM | 7.9 fF | 1.97 V | 0.50 | 14.0 fJ | 14.0 fJ |
| LOWB | 7.6 fF | 1.86 V | 0.50 | 12.8 fJ | 12.6 fJ |
| TAILG | 3.4 fF | 1.87 V | 1.00 | 11.4 fJ | 11.4 fJ |
| LATE | 2.6 fF | 1.94 V | 1.00 | 9.2 fJ | 9.2 fJ |
| ABOVE | 4.8 fF | 1.93 V | 0.50 | 8.3 fJ | 8.3 fJ |
| BELOW | 4.7 fF | 1.93 V | 0.50 | 8.3 fJ | 8.3 fJ |
| BHP | 2.4 fF | 1.84 V | 1.00 | 8.0 fJ | 8.1 fJ |
| BHM | 2.0 fF | 1.89 V | 1.00 | 6.7 fJ | 7.1 fJ |
| READYA | 3.0 fF | 1.96 V | 0.50 | 5.4 fJ | 5.3 fJ |
| READYB | 3.1 fF | 1.87 V | 0.50 | 5.2 fJ | 5.0 fJ |
| RAILN |  | 0.06 V | 0 | 0.1 fJ | 0.1 fJ |
| static gates, plate holds and leakage | | | | 7.4 fJ | 6.4 fJ |
| total from VDD | | | | 302.8 fJ | 369.7 fJ |

The first cut of this netlist, with the latch NMOS at W 0.42 um and otherwise as described above:

| node | capacitance | swing | rises per clock | code 0 | code 15 |
|---|---|---|---|---|---|
| CLKD | 9.2 fF | 1.84 V | 1.00 | 30.6 fJ | 32.8 fJ |
| DM | 7.3 fF | 1.89 V | 1.00 | 24.8 fJ | 24.2 fJ |
| DP | 7.3 fF | 1.90 V | 1.00 | 24.8 fJ | 25.1 fJ |
| LOW | 10.1 fF | 1.82 V | 0.50 | 16.6 fJ | 16.3 fJ |
| CLKB | 4.1 fF | 1.91 V | 1.00 | 13.9 fJ | 13.9 fJ |
| BHP | 4.0 fF | 1.88 V | 1.00 | 13.6 fJ | 12.8 fJ |
| ABOVE | | | 0.50 | 13.2 fJ | 13.2 fJ |
| BELOW | 8.0 fF | 1.83 V | 0.50 | 13.2 fJ | 13.1 fJ |
| BHM | 3.8 fF | 1.88 V | 1.00 | 12.8 fJ | 12.9 fJ |
| OUTP | 6.6 fF | 1.90 V | 0.50 | 11.2 fJ | 11.3 fJ |
| OUTM | 6.6 fF | 1.90 V | 0.50 | 11.2 fJ | 11.1 fJ |
| LATE | 2.7 fF | 1.95 V | 1.00 | 9.3 fJ | 9.4 fJ |
| LOWB | 5.3 fF | 1.85 V | 0.50 | 8.9 fJ | 8.6 fJ |
| TAILG | 2.1 fF | 2.01 V | 1.00 | 7.7 fJ | 7.8 fJ |
| RAILN |  | 0.06 V | 0 | 0.1 fJ | 0.1 fJ |
| RAILP |  | 0.06 V | 0 | 0.1 fJ | 92.1 fJ |
| static gates, plate holds and leakage | | | | 4.8 fJ | 5.9 fJ |
| total from VDD | | | | 216.9 fJ | 310.8 fJ |

That run read the swing of ABOVE from a scratch vector of the same name, so its capacitance is left out, while its energy, taken from the split supply, is right. The script now names its scratch vectors apart from the fixture's nets.

In the previous netlist a selected unit cost 36 nW, because RAILP moved at code 0 anyway and the code added only its plates. In the present one RAILP moves only with a code, so its own 28 fF (the rail, the 12 pass-gate diffusions on it and its driver) is charged to the first selected unit, and code 15 costs about 50 nW a unit on average.

### Trim

Eight mismatch samples (seeds 1 to 8, the corner's _mm models, schematic) are each trimmed at 0.55 V, 27 C and 1.8 V as the product does (`signoff sim benches/review.toml comparator_trim --corner CORNER --samples 8`, benches/comparator_trim.sp). VOUT is held 0.64 mV above VREF, half a nominal step, and the search tries each bit of the offset-binary code (TRIM + 32) from the top bit down, starting at TRIM = 0, and keeps the largest code that leaves LOW low, with HYST low. The die is then taken to the corner's temperature and supply with the code held, and its threshold found at the three common modes. The search runs on the corner's own process models at 27 C and 1.8 V, so a die's code can differ by one between the corner runs. `python3 benches/comparator_samples.py FOLDER` prints the tables.

| sample | offset before trim at tt, 0.35 / 0.55 / 1.0 V | code at tt / ss / ff | after trim, tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|---|---|
| 1 | -10.39 / -10.70 / -12.11 mV | 8 / 8 / 9 | -0.08 / -0.39 / -1.80 mV | -0.39 / -0.70 / -3.67 mV | 0.86 / 0.39 / -1.33 mV |
| 2 | -1.48 / -1.64 / -2.58 mV | 1 / 1 / 2 | -0.23 / -0.39 / -1.33 mV | -0.08 / -0.23 / -1.95 mV | 0.70 / 0.70 / -0.08 mV |
| 3 | -9.61 / -9.61 / -9.77 mV | 8 / 7 / 9 | 0.55 / 0.55 / 0.55 mV | -0.86 / -0.86 / -0.86 mV | 1.48 / 1.33 / 1.02 mV |
| 4 | -6.33 / -6.48 / -7.11 mV | 5 / 5 / 6 | 0.23 / -0.08 / -0.70 mV | -0.23 / -0.39 / -1.95 mV | 1.33 / 1.17 / 0.55 mV |
| 5 | 1.33 / 1.02 / 0.08 mV | -1 / -1 / -1 | 0.08 / -0.23 / -1.48 mV | 0.23 / -0.08 / -2.27 mV | 0.08 / -0.08 / -1.17 mV |
| 6 | -4.14 / -3.98 / -3.52 mV | 3 / 3 / 3 | -0.23 / -0.08 / 0.39 mV | -0.39 / -0.23 / 0.70 mV | -0.23 / -0.23 / 0.23 mV |
| 7 | -2.27 / -1.95 / -0.08 mV | 2 / 1 / 2 | 0.23 / 0.55 / 2.42 mV | -1.17 / -0.70 / 3.05 mV | 0.39 / 0.55 / 1.95 mV |
| 8 | -7.73 / -7.73 / -7.73 mV | 6 / 5 / 7 | 0.08 / 0.08 / -0.08 mV | -1.33 / -1.33 / -1.33 mV | 0.86 / 0.86 / 0.86 mV |

The offset before trim at 0.55 V is 4.16 mV sigma at tt (mean -5.14 mV). After trim the threshold at 0.55 V and tt is within 0.43 of the die's own step of VREF on every sample, so the search lands within half a step as intended. The worst threshold after trim at 1.0 V is +2.42 mV (sample 7) at tt, -3.67 mV (sample 1) at ss and +1.95 mV (sample 7) at ff, and at 0.35 V it is +0.55 mV (sample 3), -1.33 mV (sample 8) and +1.48 mV (sample 3). At ss_n40C_1v62 and 1.0 V common mode two samples miss the 3 mV of the error budget (-3.67 and +3.05 mV), so the comparator_trimmed row of benches/review.toml is not met there. The previous netlist, whose latch PMOS were W 0.84 um, reached 2.77 mV on its own eight dies at that corner. The latch PMOS at W 0.42 um most likely cost the margin, but no run with them back at W 0.84 um was made, and the dies of the two netlists are not the same draws.

### Input range and start-up

`signoff sim benches/review.toml comparator_range --corner CORNER` (benches/comparator_range.sp, schematic, code 0, HYST low) times the decision on its strobe at the third edge with 1 mV of overdrive at both ends of the common-mode range, and with VOUT at 0 and VREF at 0.35 V (start-up).

| case | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| start-up, VOUT 0 V, VREF 0.35 V | 3.8 ns | 5.7 ns | 3.1 ns |
| 0 V common mode, VOUT above | 21.6 ns | no decision (wrong) | 12.8 ns |
| 0 V common mode, VOUT below | 21.6 ns | no decision | 12.8 ns |
| 1.05 V common mode, VOUT above | 3.7 ns | 6.2 ns | 2.8 ns |
| 1.05 V common mode, VOUT below | 3.7 ns | 6.2 ns | 2.8 ns |

At ss_n40C_1v62 the pair gives no decision at 0 V common mode with 1 mV of overdrive, as in the previous netlist, so that case stays a listed miss and the range deck reports it as a failure there. VOUT passes through that range only in the first clocks of a start-up, when the overdrive is the whole of VREF, and the start-up case decides at every corner. At tt the 0 V case takes 21.6 ns, just over 20 ns, where the previous netlist took 24 ns. Between 0.35 and 1.05 V every decision at 1 mV of overdrive is taken within 9 ns at every corner.

### Power budget

The specification's comparator budget is 1.0 uW at the 0.55 V, 100 uA point at tt and code 0, plus 20 nW for each selected unit, and 1.5 uW at ff_85C_1v98. The present comparator takes 1.77 uW at tt with HYST high (1.54 uW with HYST low), 1.40 uW at ss_n40C_1v62 and 2.50 uW at ff_85C_1v98, leakage included (comparator bench, schematic, code 0), against 2.40, 1.87 and 3.53 uW for the previous netlist on the same bench. With the previous netlist the whole circuit's efficiency_055 run at tt gave 2.39 uW on its comparator branch, so the block figure stands for the whole-circuit one within 0.5%.

The figure is not met. The attempts of this revision continue the numbering of the earlier ones below:

7. Strobes in place of RDY, RAILP idle at code 0, each hysteresis pair on its own NAND, all four latch devices at W 0.42 um, and the tail taken from a slow inverter of CLKB with LATE removed: 1.65 uW at code 0 with HYST high (the charge bench's operating point, tt, schematic, one run outside the benches). Not kept, because the step at 1.0 V fell by 6% (the tail record below).
8. The same with LATE back, which is the first cut of this revision: 1.73 uW (comparator_charge, tt, code 0), of which 217 fJ a clock against 303 fJ for the previous netlist. Not kept, because the trimmed threshold at ss and 1.0 V reached 4.9 mV (the latch record below).
9. The latch NMOS back at W 0.84 um, the design in place: 1.77 uW at tt with HYST high and 2.50 uW at ff_85C_1v98 against 1.5 uW (comparator bench, schematic). It falls short for the reasons below, and its trimmed threshold at ss and 1.0 V still misses on two of eight dies (see Trim).

The terms that remain are structural. CLKD carries 9 fF of gates (the four precharge PMOS, the two PMOS switches, the rail and hysteresis drivers and LATE), DP and DM are precharged and discharged in every clock (7 fF each), the strobes, LOW and LOWB with their receivers take about 50 fJ, and with the decision alternating the hysteresis pair is charged on both sides in every clock, because LOW changes while CLKD is still high. A 1.0 uW comparator (125 fJ a clock) needs a latch whose internal nodes are not precharged in every clock and a hysteresis select that holds through the evaluation, each with a mismatch run at the three corners. The cost of a code is not met either. RAILP and its 12 pass-gate diffusions (28 fF) move once any positive bit is selected, so code 15 adds about 50 nW a unit against the 20 nW of the budget, and a rail for each bit would be needed to bring a code's cost down to its own units.

**The trimmed threshold at ss and 1.0 V is 3.67 mV on one die.** With the latch NMOS back at W 0.84 um the threshold after trim at ss_n40C_1v62 and 1.0 V was still -3.67 mV on sample 1 and +3.20 mV on sample 7 (comparator_trim, eight samples, schematic). The latch PMOS back at W 0.84 um gave the same -3.67 and +3.20 mV, and is kept for the PMOS's matching at a cost of 0.03 uW. The tail's pull-up at L 4, 6 and 8 um gave -3.52, -3.52 and -3.67 mV on sample 1, and L 2 um with the LATE inverter at its old size -3.67 mV, so the tail is not the cause, and L 1 um is kept. On sample 1 the code of 8 moves the threshold by 8.3 mV at 1.0 V against 10.0 mV at 0.55 V, so at ss the DAC's step at 1.0 V common mode is about a fifth smaller than at 0.55 V. Which change of this revision caused it was not found. The previous netlist met 3 mV there with 2.8 mV at worst. The figure stays over its budget, and output_accuracy holds (5.05 mV at worst over the eight dies at ss and 1.0 V in `make weak-light`).

**The tail turned on ahead of the DAC plates.** With LATE removed and the tail switch driven by a slow inverter of CLKB, the tail conducted one gate before the rails fell. The pair then integrated part of the period on the gates as sampled, and the step at tt fell from 1.235 mV at 0.35 V to 1.211 mV at 0.55 V and 1.162 mV at 1.0 V (comparator bench, tt_27C_1v80, schematic). LATE is back, as a minimum inverter that loads only the tail gate's inverter, and the tail waits for it. A softer tail then made the step worse, not better, because the tail starts to conduct in weak inversion while its gate is still rising. On the nominal schematic at tt, bisected to 0.06 mV, the step at 0.35 and 1.0 V was 1.272 and 1.251 mV with a tail pull-up of L 4 um, 1.261 and 1.200 mV with L 8 um, and 1.286 and 1.276 mV with L 1 um, which is kept.

**The smaller latch lost the trim at ss and 1.0 V.** With all four latch devices (XM3 to XM6) at W 0.42 um, the trimmed threshold at ss_n40C_1v62 and 1.0 V common mode was -4.92 mV on sample 1, where the search window ended, and +4.61 mV on sample 7 (comparator_trim, eight samples, schematic). At tt and ff the worst was 2.42 and 1.80 mV, within the 3 mV. The widening runs of the earlier netlist had shown that an imbalance of the latch NMOS counts most at ss and 1.0 V, while the latch PMOS count about an eighth as much. The latch NMOS are back at W 0.84 um, and the latch PMOS stay at W 0.42 um.

**The device currents overstated the charge of each node.** Integrating the drain current that ngspice reports for each PMOS (`@m...[id]`) gave node rows that added up to 14 to 18% more than the comparator's supply charge. In a test of two inverters, the reported current of a 4 um PMOS integrated to 22% more than the current through a 0 V source in series with its source. The split therefore puts each group behind its own 0 V source, and its rows add up to the supply within the static gates' share.

### Earlier netlists

The figures and records below were taken on the netlist that this revision replaced. It raised RDY behind the SR latch in place of the strobes, moved its hysteresis units from a rail of their own (RAILH) through pass gates, let RAILP fall in every clock whenever D6 was low, and had latch devices (XM3 to XM6) of W 0.84 um. `make comparator` then ran benches/comparator.sh around benches/comparator.sp, and the trim rounded each die's offset over its own step.

Figures from `make comparator` (benches/comparator.sh around benches/comparator.sp), schematic, with the lvt latch NMOS and RDY behind the SR latch. Each threshold is V(INP) - VREF found by bisection to 0.08 mV in runs of two clock periods, and the step is the difference between codes 16 and -16 over 32, so the step is resolved to 0.005 mV and its spread to about 0.4%. The decision time runs from CLK to RDY at half supply with 1 mV of overdrive, and the input sits on the other side at the edge before, so LOW changes at the timed edge. The ready margin runs from LOW within 10% of its new level to RDY at half supply, the least over the three common modes. Power is the average of the comparator's own supply over 8 whole periods at 0.55 V and code 0, with the input stepping 10 mV either side of the threshold so that LOW toggles in every period.

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| DAC step at 0.35 / 0.55 / 1.0 V | 1.289 / 1.287 / 1.282 mV | 1.159 / 1.159 / 1.159 mV | 1.402 / 1.397 / 1.387 mV |
| DAC step spread over the common mode | 0.57% | 0.00% | 1.05% |
| DAC range (64 steps at 0.55 V) | +-82.3 mV | +-74.2 mV | +-89.4 mV |
| hysteresis H, HYST high (after LOW high / low) | +2.58 / -2.66 mV | +2.27 / -2.34 mV | +2.81 / -2.89 mV |
| threshold shift with HYST low | 0.04 mV | 0.04 mV | 0.00 mV |
| decision at 1 mV overdrive, 0.35 / 0.55 / 1.0 V | 6.9 / 5.3 / 4.8 ns | 10.2 / 8.0 / 8.1 ns | 5.6 / 4.3 / 3.5 ns |
| ready margin, LOW rising / falling | 75 / 238 ps | 193 / 497 ps | 32 / 142 ps |
| power, decision toggling, HYST low / high | 2.08 / 2.40 uW | 1.62 / 1.87 uW | 3.09 / 3.53 uW |

Eight mismatch samples (tt_mm, seeds 1 to 8, 27 C, 1.8 V, schematic) are each trimmed at 0.55 V by rounding the offset over the sample's own step, with the code held to the 6-bit TRIM range. Seed 1 run twice gives the same thresholds.

| sample | offset before trim at 0.35 / 0.55 / 1.0 V | trim code | residual after trim at 0.35 / 0.55 / 1.0 V |
|---|---|---|---|
| 1 | -1.91 / -1.60 / -0.43 mV | 1 | -0.62 / -0.31 / 0.86 mV |
| 2 | 0.27 / 0.35 / 0.66 mV | 0 | 0.27 / 0.35 / 0.66 mV |
| 3 | 0.74 / 0.82 / 0.90 mV | -1 | -0.55 / -0.47 / -0.39 mV |
| 4 | -6.76 / -7.07 / -8.01 mV | 5 | -0.31 / -0.62 / -1.56 mV |
| 5 | -12.07 / -11.91 / -10.98 mV | 9 | -0.47 / -0.31 / 0.62 mV |
| 6 | -1.45 / -1.37 / -1.37 mV | 1 | -0.16 / -0.08 / -0.08 mV |
| 7 | 4.49 / 4.88 / 6.13 mV | -4 | -0.70 / -0.23 / 0.94 mV |
| 8 | 7.46 / 7.70 / 8.79 mV | -6 | -0.31 / 0.00 / 1.09 mV |

The offset before trim at 0.55 V is 6.2 mV sigma (mean -1.0 mV). The worst residual is 0.7 mV at 0.35 V and 1.6 mV at 1.0 V (sample 4), within the 3 mV of the error budget. Each sample's step at 0.55 V is 1.284 to 1.289 mV. These samples are drawn on the netlist with the lvt latch NMOS described below, so they are not the same dies as the eight of the earlier netlists, whose worst residual at 1.0 V was 3.2 mV.

**The trimmed threshold moves at ss_n40C_1v62 and 1.0 V.** `bash benches/comparator.sh --mismatch-only --held ss_n40C_1v62` (or `--held-only` in place of `--mismatch-only` to reuse the samples of the last run) holds each sample's trim code and takes its threshold at ss_n40C_1v62 (ss_mm models, -40 C, 1.62 V, schematic) at the three common modes. ss_mm loads the same model files as tt_mm apart from the corner's parameters, so a seed is taken to draw the same mismatch at both corners. The thresholds at 0.35 and 0.55 V, which stay within 1.2 mV of each sample's residual at tt, fit that.

The table gives the first run, on the netlist with the latch NMOS on standard-Vt devices, and the held threshold of the present netlist (lvt latch NMOS, its own draw of the same seeds) in the last column.

| sample | trim code | residual at tt_27C_1v80, 0.35 / 0.55 / 1.0 V | threshold at ss_n40C_1v62, 0.35 / 0.55 / 1.0 V | present netlist: code, threshold at ss_n40C_1v62 |
|---|---|---|---|---|
| 1 | 1 | -0.31 / 0.08 / 2.81 mV | -0.43 / -0.04 / 9.10 mV | 1, -0.82 / -0.59 / 1.60 mV |
| 2 | 0 | 0.20 / 0.20 / 0.35 mV | 0.12 / 0.12 / 0.74 mV | 0, 0.27 / 0.35 / 0.82 mV |
| 3 | -1 | -0.62 / -0.55 / -0.55 mV | -0.43 / -0.43 / -0.51 mV | -1, -0.43 / -0.43 / -0.20 mV |
| 4 | 7 | 1.09 / 0.62 / -3.20 mV | 0.35 / -0.20 / -13.09 mV | 5, -0.90 / -1.05 / -2.77 mV |
| 5 | 10 | 0.39 / 0.55 / 1.64 mV | -0.82 / -0.74 / 3.71 mV | 9, -1.68 / -1.45 / 0.43 mV |
| 6 | 2 | 0.47 / 0.31 / -0.70 mV | 0.27 / 0.12 / -3.24 mV | 1, -0.27 / -0.20 / -0.12 mV |
| 7 | -3 | 0.16 / 0.31 / 1.48 mV | 0.43 / 0.59 / 5.12 mV | -4, -0.12 / 0.12 / 2.54 mV |
| 8 | -5 | -0.08 / -0.08 / 0.08 mV | 0.59 / 0.59 / 1.52 mV | -6, 0.43 / 0.66 / 2.70 mV |

On the first netlist, at 0.35 and 0.55 V the held code stays within 1.2 mV, about what the step's scaling with the supply gives (0.125 mV a code). At 1.0 V the threshold moves by up to 9.9 mV (sample 4), and in each sample by 3.3 to 4 times what its offset moved from 0.55 to 1.0 V at tt. That part of the offset is the imbalance at OUTP and OUTM divided by the pair's gain, and the one-device-at-a-time widening shows that the division is weaker at ss_n40C_1v62 and 1.0 V. Each device was made 5% wider on the nominal schematic of the present netlist:

| device widened 5% | tt_27C_1v80, 0.35 / 0.55 / 1.0 V | ss_n40C_1v62, 0.35 / 0.55 / 1.0 V |
|---|---|---|
| input device XM1 | -1.99 / -2.15 / -2.23 mV | -1.84 / -1.91 / -1.84 mV |
| latch NMOS XM3 | +0.27 / +0.35 / +0.82 mV | +0.20 / +0.27 / +1.60 mV |
| OUTP precharge XM7 | +0.12 / +0.20 / +0.35 mV | +0.12 / +0.20 / +0.90 mV |
| latch PMOS XM5 | -0.04 / -0.04 / -0.12 mV | -0.04 / -0.04 / -0.20 mV |

Without a widened device the threshold sits within 0.04 mV of VREF at both corners.

The pair's own imbalance moves the threshold by about the same amount at both corners, while imbalance at OUTP and OUTM (the latch NMOS and the precharge of OUTP and OUTM) counts two to two and a half times as much at ss and 1.0 V as at tt, and its rise from 0.55 to 1.0 V is three to five times larger, which matches the held samples. **The pair lost its gain at ss and 1.0 V common mode.** The latch NMOS (XM3, XM4) conduct only once DP and DM have fallen a threshold below VDD. At ss, -40 C and 1.62 V that threshold is about 0.7 V, so DP and DM fall to about 0.9 V, while the tail of the native pair sits about 0.15 V below a 1.0 V input. The pair then integrates with almost no drain-source voltage, in triode, and the latch's own mismatch decides. Regulation runs of one nominal die at ss_n40C_1v62 and 1.0 V with the comparator's internal nodes saved showed the effect in the loop as well. With the same sampled difference on the gates the decision moved by about 6.6 mV between bursts, as the latch's state from the clocks before shifted it. The latch NMOS are now lvt devices of the same size, whose threshold of about 0.45 V at that corner stops DP and DM about 0.25 V higher, so the pair stays in saturation. Power and the DAC step are unchanged (efficiency_055 at tt reads 2.28 uW of comparator power either way), the worst residual at 1.0 V at tt falls from 3.2 to 1.6 mV, and the worst held threshold at ss and 1.0 V falls from 13.1 to 2.8 mV (last column above). In the loop (`signoff sim signoff/funnel_rail.toml regulation --at vref=1.0 --samples 4`, extracted stage, with the 2/3 light-load level and climb of the logic section in place), regulation at tt_27C_1v80 on the sign-off run's four dies gave 3.3, 7.3, 2.5 and 1.7 mV with the standard-Vt latch NMOS and 0.7, 2.2, 2.3 and 0.9 mV with the lvt ones. At ss_n40C_1v62 the lvt latch gave 4.7, 3.6, 9.0 and 7.0 mV, where the whole sign-off run before both changes gave 10.0, 23.7, no figure and 1.8 mV. The 9.0 mV die is the light-load case that the open rows section describes.

`signoff` seeds its own mismatch samples, so these eight samples are not the dies that regulated 10.0 and 23.7 mV away from VREF = 1.0 V at ss_n40C_1v62 in the sign-off run. They show that the comparator alone can move a die's threshold by about 10 mV there.

The ends of the input range are checked by `benches/comparator_range.sp`, which `make comparator` runs at each corner. At ss_n40C_1v62 the pair gives no decision at 0 V common mode with 1 mV of overdrive, so `make comparator` fails there and the case stays in as a listed miss. The same deck with its cases moved gave 56 ns at 0.05 V, 33 ns at 0.1 V and 17 ns at 0.2 V at that corner, on the netlist before RDY moved behind the SR latch. At 1.05 V it decides in 8.6 ns, and with VOUT at 0 and VREF at 0.35 V (start-up) in 7.0 ns. At tt and ff it decides at 0 V in 24 and 14 ns.

**The DAC step followed the common mode.** An offset made by unbalancing the currents of the input pair scales with the pair's overdrive, which follows VOUT. The DAC is capacitive instead, so the step is a capacitor ratio times VDD. It still scales with the supply (1.164 mV at ss_n40C_1v62 and 1.402 mV at ff_85C_1v98 against 1.289 mV at tt), so a code found at 1.8 V moves the threshold by about 10% of its value at 1.62 or 1.98 V, for example 1.8 mV at code 14. Holding it would need a reference for the plate swing, which the comparator does not have.

**Negative DAC steps were short.** The negative set rose on a PMOS-driven rail that had not settled at ss and -40 C when the tail turned on (14.7 mV against 22.9 mV for 16 codes). Both sets now fall, the negative one on GM.

**The offset followed the common mode by several millivolts.** The tail kick landed on 3.8 pF at GP but on 2 pF behind 1 kohm at INM (+3.3, +3.5 and -6.7 mV at 0.35, 0.55 and 1.0 V at tt). INM is now sampled onto the same capacitance as INP.

**The latch steered the next decision.** OUTP and OUTM fed NAND latch inputs directly, so the stored state loaded one side and gave about 7 mV of history-dependent offset. Equal isolation inverters now sit in front of a NOR latch.

**The residual after trim reached 13 mV at 1.0 V.** With a strong tail the native pair's gain fell to about 1 at 1.0 V, so the latch's own mismatch was barely divided down. A weak tail (W 0.42, L 2) brought the worst of eight samples to 3.9 mV.

**The comparator took 2.8 uW.** The supply current was split by giving each group of devices its own source in a copy of the cell, with the decision toggling at tt (8 periods at 0.55 V, code 0, schematic):

| group | first cut | RDY on OUTP and OUTM, HYST low | now, HYST low | now, HYST high |
|---|---|---|---|---|
| clock inverters (CLKB, CLKD, LATE) | 1.08, with the tail gate and its delay line | 0.49 | 0.50 | 0.51 |
| tail gate | | 0.09 | 0.09 | 0.09 |
| DAC rails (RAILD, now RAILP, RAILN, RAILH) | 0.43 | 0.20 | 0.20 | 0.40 |
| DAC selects and plate holds | 0.01 | 0.00 | 0.00 | 0.12 |
| sampling switches | 0.00 | 0.00 | 0.00 | 0.00 |
| latch core | 0.74 | 0.66 | 0.63 | 0.64 |
| output inverters | 0.13 | 0.09 | 0.13 | 0.13 |
| SR latch | 0.19 | 0.21 | 0.26 | 0.26 |
| ready gates | 0.19 | 0.19 | 0.27 | 0.27 |
| total (uW) | 2.77 | 1.95 | 2.08 | 2.41 |

In the present latch core the precharge of DP and DM takes 0.42 uW, that of OUTP and OUTM 0.15 uW and the latch PMOS 0.06 uW. Of the clock, CLKD takes 0.26 uW, CLKB 0.16 uW and LATE 0.07 uW. The split runs put each group's VDD connections behind its own 0 V source in a copy of the cell, and their totals match `make comparator` at tt within 0.01 uW.

The clock inverters drove 3.8 pF worth of sampling switches, a poly delay line and a tail gate of W 0.42 um and L 2 um (about 15 fF together). The rail moved 26 switch diffusions every period whatever the code, and a selected unit cost 68 nW at 8 MHz, so a die trimmed to code 16 drew 1.2 uW more than one at code 0. The changes were:
- MOM units of 0.78 fF on 1.09 pF in place of MIM units of 2.645 fF on 3.8 pF, which cuts the energy of a selected unit by 3.4 (20 nW a code) and lets the sampling switches shrink to minimum;
- one rail for each set of plates (RAILP, RAILN, RAILH), each gated by its enable, so at most two of them move;
- a tail made of a minimum switch above a long device whose gate sits on VDD, so TAILG carries one minimum gate and needs no delay line.

**The DAC step fell at 1.0 V common mode.** With minimum rail drivers the step was 1.22 mV at 0.35 V and 0.98 mV at 1.0 V (22%). The gates had moved by only 86% of the step 0.4 ns after the rail fell, and at 1.0 V the native pair is strong enough to decide on a partial step. A soft tail turn-on (a long PMOS with its gate on VSS in the pull-up of the tail gate) brought this to 3.5%, and doubling the rail pull-downs and the switches of the two large bits to 0.6%.

**The hysteresis moved into the comparator.** It was applied by the logic through the offset code, which moved seven buffers and the DAC select gates on VIN at every change of decision. Two units on each gate now follow RAILH, selected by LOW and LOWB directly. While HYST is low RAILH stays high, so the threshold holds within the 0.04 mV resolution of the bench whatever LOW was. With the decision toggling in every period, the two units swap while RAILH is low, so the hysteresis costs about 0.3 uW.

**The bench lost its negative codes.** ngspice's compose reads "16 -16" as one difference, so the code list held zeros and the thresholds at codes 16 and -16 equalled the one at code 0. Negative values in the bench stand in parentheses.

**The offset still moves with the common mode.** Without mismatch the threshold sits within 0.04 mV of VREF at all three common modes. To find what moves it, one device at a time was made 5% wider on the nominal schematic at tt, and the threshold taken at 0.35 and 1.0 V. These runs used the netlist before the rail drivers were doubled and the static gates moved to hvt, which leaves the code 0 threshold alone:

| device widened | 0.35 V | 1.0 V |
|---|---|---|
| input device XM1 | -1.99 mV | -2.23 mV |
| latch NMOS XM3 | +0.27 mV | +0.74 mV |
| OUTP precharge XM7 | +0.27 mV | +0.66 mV |
| DP precharge XM9 | +0.20 mV | +0.20 mV |
| latch PMOS XM5 | -0.04 mV | -0.12 mV |
| sampling NMOS XMSN (10%) | +0.12 mV | +0.04 mV |
| GP capacitor XCS (1.8%) | +0.04 mV | -0.04 mV |

The pair's own imbalance barely depends on the common mode, and neither do the sampling switches or the capacitors. Imbalance at OUTP and OUTM (the latch NMOS and the precharge devices) is divided by the pair's gain, and its effect grows by about 2.5 times from 0.35 to 1.0 V. A weaker tail (L 12 against L 6 on the static tail device) did not change the XM3 figure, so the tail current is not what sets that gain. This part of the offset is what a trim at 0.55 V leaves at 1.0 V.

With the present netlist the worst of eight samples is 3.2 mV at 1.0 V (3.9 mV for the first cut), and seven of eight are within 3 mV. The samples are not the first cut's dies, because the mismatch draws follow the order of the devices in the netlist.

**The comparator leaked about 2 uW at ff and 85 C.** The same split at ff_85C_1v98 gave 0.97 uW in the static DAC select gates alone, most of it leakage of standard PMOS at L 0.15 um. The select gates now use hvt PMOS and L 0.5 um NMOS, and the hold devices hvt PMOS (0.09 uW), and the output inverters, SR latch and ready gate use hvt PMOS (from 1.38 to 1.02 uW together). The whole comparator draws 3.08 uW at ff against 5.5 uW for the first cut.

**RDY rose ahead of LOW.** RDY was a NAND of OUTP and OUTM, while LOW is an inverter and the SR latch further on, so in the closed-loop run at tt LOW settled 40 to 90 ps after RDY rose and `fired` in fr_decide followed the previous decision for that time. The gate-level replay put about 0.6 uW of the logic's power on these pulses. RDY is now a NAND of two NANDs, one of ABOVE with LOWB and one of BELOW with LOW, with hvt PMOS like the other output gates, so it rises only once the SR latch has flipped. ABOVE and BELOW are both low while CLK is low, so RDY is too, and the bench checks that it stays under 10% of VDD there. If both rise together in a slow decision, LOW and LOWB are both low and RDY stays low. The margin is least when LOW rises, because LOW is then the last node to move. When LOW falls, RDY waits for LOWB through the stacked PMOS of the SR latch, which gives the larger margin and most of the added decision time (up to 0.4 ns at tt and 0.7 ns at ss against the previous netlist, whose figures were taken without LOW changing). With the SR latch's stacked PMOS at 0.84 um, LOW reached 90% of VDD 11 ps after RDY crossed half supply at ff_85C_1v98, although it had crossed half supply itself before. Those PMOS are now 1.26 um, which gives the ready margins in the corner table. The extra gate, its loads on ABOVE, BELOW, LOW and LOWB, its 1 fF of wire and the wider SR latch cost 0.13 uW at tt.

**The 1.0 uW budget is not met.** The comparator takes 2.08 uW at tt with HYST low and 2.41 uW with HYST high, against 2.77 uW for the first cut and 1.95 and 2.28 uW before RDY moved behind the SR latch. The attempts were:
1. MOM units, one gated rail for each set, and a tail switch over a static long device: 2.77 to 1.98 uW at tt with HYST low (split runs of the intermediate netlist). By the unit's energy a die at code 16 now adds about 0.3 uW, where it added 1.2 uW.
2. Changes measured for power on the intermediate netlist and not kept: input pair W 4 to 2 um saves 0.15 uW, no precharge on DP and DM 0.10 uW, latch devices at W 0.42 um 0.07 uW, no PMOS sampling switches 0.01 uW. Each changes the pair's gain or the latch's matching, and so the offset and its common-mode dependence, and none of them has had a mismatch run.
3. The soft tail turn-on, the doubled rail drivers and the hvt output gates together left the figure at 1.95 uW (`make comparator`, tt).
4. RDY behind the SR latch, with the SR latch's PMOS at 1.26 um: 1.95 to 2.08 uW (split copy, tt, HYST low). Kept, because it removes the race with LOW.
5. Minimum PMOS (0.42 um in place of 0.84 um) in the three clock inverters: 2.05 to 1.99 uW on top of 4 with the SR latch still at 0.84 um, the clock inverters taking 0.44 against 0.50 uW. At tt the decision time rose by 0.03 to 0.06 ns and the step held within the bench's resolution, but in the comparator bench at ff_85C_1v98 the step's spread over the common mode rose to 2.10% (1.404, 1.399 and 1.375 mV at 0.35, 0.55 and 1.0 V) against 1.40% without the change. The rails and the tail both follow CLKD, so its slower edge most likely shortens the plates' settling before the pair decides, but no waveform was checked. Not kept.
6. The input pair as two fingers on one drain (drain area 0.58 in place of 1.16 um2) and no precharge on DP and DM, together with 5. The split copy gave 0.04 uW less for the fingers alone and 0.11 uW less for the missing precharge alone. The mismatch run (tt_mm) was stopped after seeds 1 and 2. Sample 1 left 4.14 mV after trim at 1.0 V (2.81 mV with the present netlist) and the step of both samples at 0.55 V was 1.22 mV against 1.289 and 1.287 mV, so the step lost about 5%. Not kept, and the two changes were not run apart. Without the precharge, widening XM3 by 5% on the nominal schematic moved the threshold by +0.08 and +0.55 mV at 0.35 and 1.0 V against +0.27 and +0.82 mV with it, so the latch NMOS alone is not what lost the figure. The shorter integration deciding on a partly settled DAC step, as in the note on the step at 1.0 V, fits the short step but was not checked in a waveform.

The loads set a floor. RDY and LOW each drive a kit buf_1 (2.1 fF) plus 3 fF of wire, RDY toggles in every period, and LOW with LOWB in every period when the decision toggles, so the output gates take about 0.65 uW at tt with the ready gates behind the SR latch. The pair's gate-source capacitance charges the tail node to about 0.7 V in every precharge, about a third of the latch's charge. A 1.0 uW comparator would leave about 0.35 uW (13 fF switched at 1.8 V) for the clock, the rails, the tail and the latch together. Getting there needs a smaller pair with its offset recovered elsewhere, or a latch that does not precharge the pair's drains, and a mismatch run for each.

## Logic

**The pointer skipped phase 1 after reset.** The next-pointer logic advanced whenever the shared load enable was high, and the unloaded state raised it. The pointer now advances only on a fired period.

**The first edge after EN rose counted a phase that never ran.** The comparator keeps deciding while EN is low, so at the first rising edge after EN rose, `fired` took the latched decision of a period in which every switch was open. The pointer skipped phase 1, the burst counter reached two, and the third period ran at the rated level. In the regulation runs at tt this showed as a 16 to 23 mV jump right after enable, and it also broke the rule that EN rising starts at phase 1. EN low now parks the burst counter and the idle count in the unloaded mark, as reset does, so no phase fires until the first clock edge after EN rises and that edge counts nothing. The rule that replaced the burst counter keeps this mark in its level register (level 15). The logic testbench raises EN in the middle of a period with a decision latched and checks both. EN is a synchronous pin, with setup to the rising edge of CLK.

**A slow clock edge stepped the registers twice.** An adc_bridge with two thresholds sends an unknown between them, and Icarus counts 0 to X and X to 1 as two rising edges. Every bridge now has a single threshold at half the supply.

**An unknown level was hidden by the throttle decode.** With rst_n starting at 0, Icarus saw no falling edge and the level register stayed unknown, while the decode's default branch turned it into code 63. The testbench now asserts reset with an edge. In cosimulation d_cosim drives every input from unknown to 0, which is an edge.

**The logic took 9.5 uW at half duty against a 2.0 uW budget.** OpenSTA at fire and comparator toggle rates of 0.5 gave 9.49 uW for the first netlist. The history register was clocked in three periods of four, the ratio flops were clocked with the pointer, and synthesis built `rdy | ~clk` ahead of the decision, so three cells toggled in every idle period. The history was split into a burst-length register and an idle counter on its own clock gate, the ratio moved to the level's gate, the pointer moved to Gray order, and the fire and drive stages were kept as hand-placed modules. The same estimate then gave 7.26 uW at 0.5 and 0.73 uW idle. The budget at rated load is still not met, and the efficiency rows carry the difference.

**A two-rate activity model overstated the logic's power by a quarter.** OpenSTA treats clk and rdy as independent and spreads activity evenly over the flops. The logic's power is now taken from a gate-level replay of the run's own logic inputs (`benches/logic_replay.py`): the synthesised netlist runs in Icarus with the transitions recorded at the receivers, and OpenSTA reads its VCD. On the efficiency_035 run at tt this gave 3.96 uW where the two-rate model gave 5.26 uW.

**Yosys could not read PDK_ROOT, mapped isolation cells, and split the clock gates.** The Makefile links the Liberty into the run folder, the lpflow cells are excluded from mapping, and the kit's clock gates are placed in the RTL.

**The rated throttle level could not carry the rated load at ss, and doubling up to code 63 broke the packet at tt.** In the first whole sign-off run the third fired phase of a burst jumped to the ratio's rated level and went no further. At ss_n40C_1v62 that level could not carry 100 uA, so regulation at 0.55 and 1.0 V fired in every period, the start-up at 0.55 V stalled near 0.45 V and line_load_step fell 94.4 mV. A burst that kept doubling up to code 63 would instead fire 32 to 55 pC at tt. The throttle level now persists across bursts and is steered by the run of fired and idle periods:

- After a fired period that follows two fired periods and closed S1 or S2 (any phase on 1/4), the level climbs one step, up to level 14 (code 63).
- After the second fired period of a burst that starts at the light-load level, the level goes straight to the rated level.
- After an idle period that follows an idle period, the level falls one step, down to the light-load level.
- Reset and EN low park the level at 15, which blocks every phase. The first clock with EN high loads RATIO and sets the light-load level.

Bursts of one and two phases with single idle clocks between them therefore hold the level. That is a duty of 1/2 to 2/3, so the level settles where the packet is 1.5 to 2 times the load's charge per clock (19 to 25 pC at 100 uA) at every corner where the stage can reach it, and at code 63 where it cannot. The second rule is what meets a load step. The first counts only phases that use the throttle, because a climb after any other phase only skips a level, except on 1/4, where one phase in three would climb too slowly. The strongest code the rule can select is 63.

| ratio | light-load level (code) | rated level (code) | strongest level (code) |
|---|---|---|---|
| 1/4 | 2 (3) | 12 (32) | 14 (63) |
| 1/3 | 2 (3) | 11 (24) | 14 (63) |
| 1/2 | 1 (2) | 7 (12) | 14 (63) |
| 2/3 | 2 (3) | 9 (16) | 14 (63) |

Levels 0 to 14 are the codes 1, 2, 3, 4, 6, 8, 10, 12, 14, 16, 20, 24, 32, 48 and 63. The rule was reached in six attempts, each run on the schematic with the logic cosimulated, on the nominal die and without mismatch (`signoff sim signoff/funnel_rail.toml BENCH --corner C --samples 0`, with `--at vref=V` for regulation). Packets below are the regulation bench's charge per fired phase.

1. A second fired period in a row climbed one step and a second idle period in a row fell one, in half-octave steps (codes 1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48 and 63), with no jump. At ss the stage carried the load: regulation at 0.55 V gave 25.0 pC at a duty of 0.52 and a mean of -0.6 mV at 100 uA, regulation at 1.0 V reached code 63 with 17.0 pC at a duty of 0.78 and a mean of -5.6 mV, and the start-up settled in 1.82 us. line_load_step at ss fell 31.3 mV. The climb from the light-load level began only at the third phase, and 1/2 throttles only phases 1 and 3, so the first four phases after the step ran at codes 4, 4, 6 and 6.
2. The first climb of a burst went straight to the rated level, which brought line_load_step at ss to 26.1 mV. Regulation at 0.55 V at tt gave 25 pC at a duty of 0.52 and -1.6 mV at 100 uA, but 7.7 pC at 5 uA on code 4, and the replayed logic power on efficiency_055 at tt was 7.39 uW. 1/2 settled in bursts of two phases with two idle clocks between them, each of which climbed and fell once, so the level register was clocked in 59 of 64 clocks.
3. A dead band: only a third fired period in a row climbed, and only the second fired period at the light-load level still jumped to the rated level. Levels were made finer between codes 8 and 24, and the light-load level on 1/2 became code 2. Regulation at 0.55 V at tt gave 21.9 pC at a duty of 0.59 and -0.6 mV at 100 uA and 4.0 pC at 5 uA, and efficiency_055 at tt rose to 52.0% with the logic at 6.98 uW. Regulation at 1.0 V gave 6.4 pC at 5 uA at tt on code 4, and +6.9 mV at 5 uA at ss, where bursts of four phases at the light-load level reached the rated level in their fourth phase.
4. The climb after the third fired period counted only phases that close S1 or S2, and the light-load level on 2/3 became code 2. Regulation at 1.0 V gave 2.8 pC at 5 uA at tt and +3.8 mV at 5 uA at ss, and line_load_step stayed at 27.5 mV at tt and ss. At ff the packet at 5 uA was 6.1 pC on 2/3 (code 2) and 6.3 pC on 1/3 (code 4), where the second phase of 1/3 gave 9.7 pC.
5. The light-load levels of 1/3 and 2/3 became codes 2 and 1. Regulation at 0.55 V at ff (1/3) and at 1.0 V at tt (2/3) then gave no figure. The first burst after enable reached a third phase at the light-load level, that phase ran at the rated level, and the charge it left in the flying capacitors came out 3 to 6 us later in one phase of 25 to 28 pC, so fewer than two bursts started in the light-load window. Regulation at 0.35 V on 1/4 ran at a duty of 0.80 with 8.3 pC at 50 uA at tt and 0.75 at ss, because only one phase in three counted toward a climb while every second idle period fell.
6. The 1/3 light-load level became code 3, 2/3 went back to code 2, and every phase of 1/4 counts toward a climb. This is the rule now in place, and its runs are in the table below.

The runs of the rule now in place (schematic, nominal die, logic cosimulated with the DAC hysteresis still in it) give the following. Means are VOUT less VREF, and packets are the regulation bench's charge per fired phase.

| regulation | corner | mean at 5 uA | packet at 5 uA | mean at rated | duty at rated | packet at rated |
|---|---|---|---|---|---|---|
| 0.35 V, 1/4 | tt_27C_1v80 | -1.2 mV | 4.6 pC | -1.4 mV | 0.62 | 10.5 pC |
| 0.35 V, 1/4 | ss_n40C_1v62 | +2.8 mV | 6.6 pC | -2.0 mV | 0.67 | 9.7 pC |
| 0.35 V, 1/4 | ff_85C_1v98 | +1.3 mV | 6.9 pC | +2.7 mV | 0.38 | 17.4 pC |
| 0.55 V, 1/2 | tt_27C_1v80 | -0.7 mV | 4.0 pC | -1.4 mV | 0.65 | 19.9 pC |
| 0.55 V, 1/2 | ss_n40C_1v62 | +3.4 mV | 8.1 pC | -1.9 mV | 0.63 | 20.6 pC |
| 0.55 V, 1/3 | ff_85C_1v98 | +0.9 mV | 4.8 pC | -1.6 mV | 0.64 | 20.1 pC |
| 1.0 V, 2/3 | tt_27C_1v80 | -0.6 mV | 2.8 pC | -1.4 mV | 0.68 | 19.1 pC |
| 1.0 V, 2/3 | ss_n40C_1v62 | +3.8 mV | 3.6 pC | -4.1 mV | 0.81 | 16.1 pC |
| 1.0 V, 2/3 | ff_85C_1v98 | +0.0 mV | 6.1 pC | -1.9 mV | 0.62 | 21.1 pC |

| bench | corner | figures |
|---|---|---|
| startup | tt_27C_1v80 | settles in 1.65 us, mean -0.5 mV, ripple 19.3 mV |
| startup | ss_n40C_1v62 | settles in 2.31 us, mean -1.7 mV, ripple 18.6 mV |
| startup | ff_85C_1v98 | settles in 1.41 us, mean -1.3 mV, ripple 19.7 mV |
| line_load_step | tt_27C_1v80 | 27.5 mV (lowest -16.7 mV) |
| line_load_step | ss_n40C_1v62 | 27.5 mV (lowest -27.5 mV) |
| line_load_step | ff_85C_1v98 | 20.5 mV (lowest -20.3 mV) |

Four cases stay short. At 5 uA on 1/2 at ss the light-load level (code 2) gives about 1.3 pC, so bursts there reach a third phase, which runs at the rated level. The packet at 5 uA is then 8.1 pC against the 5 pC budget, although the mean stays within 3.4 mV. The light-load level cannot be raised, because code 3 already gives about 5 pC at tt. On 1/4 the packet at 5 uA on code 3 is 6.9 pC at ff, where the third phase delivers twice the charge of the first, and 6.6 pC at ss, where light-load bursts reach the rated level as on 1/2. On 2/3 it is 6.1 pC at ff on code 2, and code 1 failed at tt (attempt 5). On 1/4 at 50 uA the largest packet, that of the third phase, is about 1.5 times the bench's charge per fired phase, so about 16 pC at tt, under the 18 pC of the budget. line_load_step keeps only 2.5 mV of margin at tt, where the highest point is an overshoot of +27.5 mV whose cause has not been traced in a waveform, and at ss, where it is the trough before the jump. `make step-sweep` has not been run with this rule.

**Light-load bursts on 2/3 jumped to the rated level, and the climb on 2/3 was too slow at ss.** In the whole sign-off run no regulation run at tt and 1.0 V gave a figure. The light-load packet on 2/3 at code 2 was about 2.5 pC, half the 5.2 mV hysteresis band on 1 nF, so every light-load burst needed a third phase, and the rule ran that phase at the rated level. The run then sat 27 mV high and idled for 6 us, and fewer than two bursts started in the light-load window. At ss the same runs showed a second cause. A step to 100 uA found the level at the light-load floor, and because only phase 1 of 2/3 counted toward a climb, the level took about 10 clocks to reach code 63 while the stage, which carries only about 1.2 times the rated load there, fell behind. VOUT dropped 56 mV and the loop fired in every clock for 3.1 us, past the start of the rated-load window. The light-load level on 2/3 is now code 3, so that one or two phases clear the hysteresis band at tt, and every phase of 2/3 now counts toward a climb, as on 1/4. Regulation at 1.0 V on the nominal die (`signoff sim signoff/funnel_rail.toml regulation --corner C --at vref=1.0 --samples 0`, stage extracted, other blocks schematic) gave:

| change | corner | mean at 5 uA | packet at 5 uA | mean at rated | duty at rated | packet at rated | lowest VOUT after the step |
|---|---|---|---|---|---|---|---|
| before | tt_27C_1v80 | no figure | | | | | |
| light-load level code 3 | tt_27C_1v80 | +0.5 mV | 4.8 pC | -0.9 mV | 0.65 | 20.2 pC | -36.0 mV |
| light-load level code 3 | ss_n40C_1v62 | +3.9 mV | 3.9 pC | -6.5 mV | 1.00 | 14.6 pC | -56.2 mV |
| light-load level code 3 | ff_85C_1v98 | +1.7 mV | 9.7 pC | 0.0 mV | 0.60 | 21.9 pC | -16.5 mV |
| and the climb on every 2/3 phase | tt_27C_1v80 | +0.5 mV | 4.8 pC | -1.6 mV | 0.59 | 22.5 pC | -35.9 mV |
| and the climb on every 2/3 phase | ss_n40C_1v62 | +3.9 mV | 3.9 pC | -5.9 mV | 0.86 | 16.7 pC | -42.8 mV |

With the faster climb the loop at ss fires in every clock for 2.1 us after the step instead of 3.1 us. The light-load packet at ff (9.7 pC) is above the plan's 5 pC budget, but a one-phase burst leaves the mean at about half the packet less the hysteresis, so it costs 1.7 mV of the 8 mV row. The mean at rated load at ss is taken over steady bursts that fire in about six clocks of seven. The stage there lifts VOUT by only 2 to 5 mV in a clock, while one idle clock drops it by 12.5 mV, so the mean sits below VREF. The comparator adds to this at ss and 1.0 V, as its section describes.

**The logic still takes about three times its power budget at rated load.** The rule has to know whether the last period fired, and at rated load the decision changes in most clocks, so that register and its clock gate work in most clocks. The pointer and the second history bit move in every fired period, every clock edge reaches three clock gates and the fire gate, and until the last revision the DAC's hysteresis bits flipped with every decision. OpenSTA on the replay of efficiency_055 at tt (schematic, the rule above, hysteresis still in the logic) splits the power as follows.

| part | power |
|---|---|
| clock gates (three) | 1.41 uW |
| pointer and second history flops | 0.87 uW |
| last-decision flop | 0.41 uW |
| level and ratio flops | 0.46 uW |
| fire gate | 0.47 uW |
| DAC hysteresis path | 0.56 uW |
| other gates (next state, phase decode, switch enables) | 2.47 uW |
| total | 6.64 uW |

The logic has 10 flops (pointer 2, ratio 2, level 4, history 2) behind three clock gates. Two changes took what they could. The next level is computed from the registers alone, and only a small kept module (`fr_decide`) sees the decision and the history, which took a replayed half-duty pattern from 6.8 to 5.8 uW. The second history bit moved onto the pointer's clock gate. A last-decision flop on the free-running clock measured 4.7 uW on the same pattern and 0.84 uW idle. It was left out at first because state registers are clock-gated, and it is now used, as described below.

With the hysteresis still in the logic, efficiency_055 at tt printed 6.74 uW of logic power at rated load (52.3%, packet 20.5 pC, fire rate 0.62), and noload at tt and 0.55 V printed 0.72 uW. The idle budget of 0.9 uW is met, and the 2.0 uW at rated load is not. The DAC now takes TRIM alone, sign-extended, because the comparator carries the hysteresis, so until that comparator is in place the closed loop runs without hysteresis. In that state the same runs printed 5.66 uW at rated load (53.9%, packet 22.1 pC, fire rate 0.58) and 0.72 uW idle. Of the 5.60 uW that the replay gives, the three clock gates take 1.47 uW, the pointer and second history flops 0.79 uW, the last-decision flop 0.52 uW, the fire gate 0.45 uW, the level and ratio flops 0.16 uW and the other gates 2.21 uW. The rule's other figures above were all taken with the hysteresis in the logic.

**Two enables worked in nearly every period for no saving.** At rated load the last decision changes in most periods, so its clock gate passed nearly every edge and cost more than the edges it blocked. The last-decision flop is now clocked directly by CLK, and its clock gate and the XOR that formed its enable are gone. It is the only state register without a clock gate, and the reason is given beside it in `rtl/fr_burst.sv`. The level enable had a cost of its own. Until the comparator decides, `cmp` repeats the last decision, which the last-decision flop has just taken, so after every edge that ends an idle period the enable reads as a fall for about 5 ns. No edge passes, because the clock gate latches its enable only while CLK is low, but the pulse ran through five gates. The history now prepares a climb enable and a fall enable, and the decision selects one of them in a single kit cell (a2bb2o_1) that drives the gate's enable. The behaviour is unchanged, and the logic testbench also passes on the synthesised netlist.

The replay of efficiency_055 at tt over 2 to 10 us gives the figures below, which is why the first row differs from the 5.60 uW above. The recorded run has no idle window, so the idle figure is the replay of a clock with EN high and no decision (the pattern of `tests/test_logic_replay.py`).

| netlist | rated load | idle |
|---|---|---|
| three clock gates | 5.90 uW | 0.73 uW |
| last-decision flop clocked directly | 4.97 uW | 0.84 uW |
| level enable selected in one cell | 4.81 uW | 0.84 uW |

The logic keeps 10 flops, now behind two clock gates. The split of its power by part, for the netlist now in place, closes this section. The idle budget is still met, with less margin, and the 2.0 uW at rated load is not. About 0.6 uW of what remains is a pulse on `fire` at the start of every idle period that follows a fired one. In the recorded run `cmp` settles 40 to 90 ps after `rdy` rises, so for that time `fire` follows the previous decision and the pointed switch enables pulse with it. With `rdy` delayed by 150 ps the same replay gives 4.18 uW. The comparator now raises RDY behind its SR latch, which removes the pulse (see the next paragraph).

**The switch enables pulse for under 0.1 ns after a fired period.** RDY is one NAND after the latch outputs, and LOW is an inverter and an SR latch further on, so in the efficiency run at tt the decision settles 40 to 90 ps after RDY rises. In a period that follows a fired one and does not fire, the fire gate follows the old decision for that long, and the enables of the pointed phase pulse with it. The gate-level replay puts about 0.6 uW of the logic's power on these pulses. No switch was seen to close in the closed-loop runs. The comparator now raises RDY only once LOW and LOWB hold the new decision, which removes the race (see the comparator's section). With the netlist below, whose fire gate sees RDY only through a NAND with the decision, the pulse had already fallen to about 0.04 uW of the replayed power, and the efficiency_055 run at tt with the new comparator replays to the same 3.91 uW.

**The decision reached the fire gate and the pointer enable through inverters inside kit cells.** The fire gate (a2bb2o_1) took the clock on an inverting input and the decision in both polarities, from an AND and an inverter, and the pointer enable (o21bai_1) inverted the decision once more inside. Every change of decision and every edge of `fire` therefore moved a second stage in each of them. The decision is now taken once in a NAND (nand2_1), and an inverter (inv_1) gives the other polarity. Each reader takes the polarity that enters its first stage. The pointer enable and the fire gate take the inverted decision, and the last-decision flop and a NAND with RDY take the other. The fire gate is an OAI (o21ai_0) on the inverted decision, the clock and that NAND. Between bursts the inverted decision holds the OAI low and the NAND with RDY stays high, so neither the clock nor RDY moves a node of the logic. Fire still falls at the rising edge, one gate after the clock.

The behaviour is unchanged. `tests/logic/fr_control_tb.sv` passes on the RTL and, through `tests/logic/gate_level.sh`, on the synthesised netlists of its three parameter sets. A random comparison of every output against the previous RTL, sampled every nanosecond with RDY and the decision in either order, found no difference in 200,000 periods of each parameter set on the RTL and in 100,000 periods of the new netlist.

The figures below are the replay of the efficiency_055 run at tt_27C_1v80 (power stage extracted from its layout, the other blocks from their schematics, nominal die, logic cosimulated) over its whole-burst window of 3.15 to 9.15 us, where the fire rate is 0.51. For the second column every RDY crossing of the digitised stimulus, rising and falling, is moved 150 ps later before the replay, so that the decision has settled when RDY rises. Idle is the pattern of `tests/test_logic_replay.py`, a clock with EN high and no decision. The comparator raises RDY in every clock even without load, so the same pattern with RDY pulsing in every period is given as well.

| netlist | rated load | rated load, RDY 150 ps later | idle | idle, RDY pulsing |
|---|---|---|---|---|
| level enable selected in one cell (145 cells) | 4.14 uW | 4.09 uW | 0.84 uW | 0.84 uW |
| decision taken once in a NAND (140 cells) | 3.96 uW | 3.92 uW | 0.75 uW | 0.76 uW |

A transistor-level run of the two decision and fire clusters, built from the kit's cell netlists at tt and 1.8 V with the decision alternating and 16 fF (ten and2_0 inputs) on `fire`, gives 0.57 uW for the new cluster against 0.72 uW for the old one. With RDY pulsing and no decision, both stay under 0.01 uW. Run again with the new logic (`signoff sim signoff/funnel_rail.toml efficiency_055 --corner tt_27C_1v80`, same views), efficiency_055 writes the same waveforms as with the previous logic, byte for byte, and gives 55.03% with 3.96 uW of logic power, where the previous logic gave 54.94% with 4.14 uW. The row is met with 0.03 points to spare.

The change was reached in the following attempts, each replayed as above (rated load with the recorded RDY and with RDY 150 ps later, then idle without and with RDY pulsing).

1. The pointer clock gate was built from a kit latch (dlrtn_1) and an AND, and a second latch (dlrtp_1) after the first replaced the last-decision flop, with the gate's latch as its master. This gave 4.22 and 4.18 uW, idle 0.75 and 0.75 uW. The two latches cost more than the clock gate and the flop whenever the decision changes, so the change was not kept.
2. The fire gate became an a21oi_1 with the clock on a plain input and RDY and the decision inverted in front of it. This gave 4.10 and 4.06 uW, idle 0.76 and 0.89 uW. The RDY inverter toggles in every clock, idle included.
3. The fire gate became an o21a_1 behind an inverted clock. This gave 4.10 and 4.05 uW, idle 0.88 and 0.88 uW, and was not kept.
4. The decision was taken in one NAND, with the a21oi_1 fire gate of attempt 2. This gave 4.01 and 3.97 uW, idle 0.76 and 0.89 uW, and was not kept because of the same RDY inverter.
5. Attempt 4 with the a2bb2o_1 fire gate kept gave 4.12 and 4.07 uW, idle 0.84 uW, a saving under 0.05 uW.
6. Attempt 4 with the last-decision flop as a dfsbp_1, whose two outputs remove two inverters, gave 3.89 and 3.85 uW, idle 0.76 and 0.88 uW. The kit's Liberty gives its two-output flops (dfrbp_1, dfsbp_1, dfxbp_1) 0.22 uW with the data toggling in every clock at 8 MHz, against 0.49 uW for dfrtp_1 and less than the 0.33 uW it gives them with the data still. A transistor-level run of the kit's cell netlists at tt and 1.8 V gives the opposite order, 0.39 uW for dfrbp_1 and 0.41 uW for dfsbp_1 against 0.33 uW for dfrtp_1 with the data toggling, and 0.14 uW for each with the data still. The saving exists only in the Liberty, so the flop was not used.
7. The NAND decision with the NAND and OAI fire gate gave 3.99 and 3.95 uW, idle 0.75 and 0.76 uW.
8. Attempt 7 with the pointer enable on the inverted decision gave 3.96 and 3.92 uW, idle 0.75 and 0.76 uW. This is the netlist now in place.
9. The level enable was selected by an o22ai_1 on both decision polarities in place of the a2bb2o_1 on `cmp`. This gave 3.95 and 3.91 uW, a saving under 0.05 uW, and part of it only moves load from the `cmp` input, which the replay does not count, onto nets it does count. It was not kept.

The same replay splits the power of the netlist now in place as follows.

| part | rated load | rated load, RDY 150 ps later |
|---|---|---|
| clock gates (two) | 0.85 uW | 0.85 uW |
| pointer and second history flops | 0.69 uW | 0.69 uW |
| last-decision flop | 0.63 uW | 0.63 uW |
| level and ratio flops | 0.00 uW | 0.00 uW |
| fire gate (NAND and OAI) | 0.33 uW | 0.31 uW |
| other gates | 1.46 uW | 1.44 uW |
| total | 3.96 uW | 3.92 uW |

The level does not move in this window, so its flops take nothing. The logic keeps 10 flops (pointer 2, ratio 2, level 4, history 2) and two clock gates in 140 cells. The 2.0 uW budget at rated load is still not met. About half of what remains is clocking that the rule needs, namely the two clock gates and the last-decision flop on every edge and three flops in every fired period. Note that the Liberty puts the clock of a dfrtp_1 at 0.33 uW at 8 MHz, where the transistor-level run above gives 0.14 uW, so the replayed figures overstate the clocking.

### Logic off the free-running clock

The logic now runs from the comparator's outputs. The comparator gives LOW, the held decision of its SR latch (high to fire), and two strobes, BELOW for a decision to fire and ABOVE for an idle one, each of which rises ahead of LOW and falls just after CLK falls. Both strobes are low at every rising edge of CLK. The logic's input vector is 14 bits wide.

| ctl_in | signal | use |
|---|---|---|
| 0 | clk | fire gate only, beside the inverted BELOW |
| 1, 2 | rst_n, en | asynchronous clear of every count, the pointer and the arming flop, and the gate of the ratio latches |
| 3 | low | fire gate, idle strobe |
| 4 | below | fire gate, arming flop |
| 5 | above | fire gate, idle strobe |
| 7:6 | ratio | ratio latches, open while EN is low or in reset |
| 13:8 | trim | DAC code |

Fire is `armed & LOW & !ABOVE & (BELOW | !CLK)`, built as a nand2, an inverter and one a211oi. It rises when BELOW rises, about 10 ns after VOUT was sampled, and falls at the next rising edge. ABOVE blocks both terms of the gate, not only the clock-high term, so that fire and ABOVE are never high together. The counts below merge fire and ABOVE onto the same flops through a22o gates, and an overlap would let an enable move while its clock is high. ABOVE enters the last gate directly and BELOW through an inverter, so when a slow decision raises both strobes together ABOVE wins and no phase starts while CLK is high. A decision whose LOW then settles high fires in the low half once the strobes have fallen, and the pointer steps once.

| register | cells | clock | moves |
|---|---|---|---|
| pointer (2 bits, Gray) | dfrtn_1 | fire through an and2 per bit, on the bits that change | on fire's falling edge at the end of a fired period |
| once, twice (run of fired periods) | dfrtn_1 | fire or the idle strobe through an a22o, only when the bit changes | once toggles whenever the decision changes |
| height (4 bits, the level above the light-load level) | dfrtn_1 | fire when the level climbs, the idle strobe when it falls, through an a22o | on a climb or a fall |
| armed | dfrtp_1 | BELOW | set by the first decision to fire after EN rises |
| ratio (2 bits) | dlxtn_1 | transparent while EN is low or in reset | none while running |

The idle strobe is `ABOVE & !LOW` (an and2b), so a slow decision that settles high is counted as fired and not also as idle. The level is kept as a height above the ratio's light-load level, so EN low and reset clear it to the light-load level without a clock edge, and the burst rule of the section above is kept. The rule's conditions all stand in `rtl/fr_burst.sv` under "Choose the next level". The arming flop keeps a decision held from EN low from firing in the low half of the clock in which EN rises, so the first phase after EN still starts at a decision. No kit cell except the fire gate sees CLK.

The top level (`cells/funnel_rail.spice`) must change with the comparator. It needs a kit buf_1 receiver on each of BELOW and ABOVE (`below_buf`, `above_buf`, in place of `rdy_buf`), each loaded with its routed net as the other receivers are. The receiver bridge then takes `clk_core rst_n_buf en_buf low_buf below_buf above_buf ratio0_buf ratio1_buf` and `trim0_buf` to `trim5_buf`, and `Acontrol` takes `d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ratio1 d_ratio0 d_above d_below d_low d_en d_rst_n d_clk`, MSB first.

The logic's power comes from the model's activity. `make logic-power` (`benches/logic_model_power.py`) runs `model/fr_model_tb.sv` around the RTL at each budget point from VOUT = VREF over 2 to 10 us with the model's tt defaults, writes the 14 inputs as the replay reads them (`+logic_trace`), and replays them on the routed netlist with its SPEF in OpenSTA with the kit's tt_025C_1v80 Liberty (`benches/logic_replay.py`). The nets behind the inputs are left out, as in the efficiency benches, because the macro's netlist loads its receivers with them.

| point | fire rate in the model | logic, routed netlist and SPEF | budget |
|---|---|---|---|
| 0.55 V, 100 uA, 1/2, 1.8 V | 0.484 | 4.49 uW | 2.0 uW |
| 0.35 V, 50 uA, 1/4, 1.8 V | 0.547 | 6.67 uW | 4.5 uW |
| no load, 1.0 V, 2/3 | 0 | 0.42 uW | 0.9 uW |
| no load, 0.55 V, 1/2 | 0 | 0.42 uW | 0.9 uW |

The idle budget is met, and both rated-load budgets are missed. At 0.55 V the replay splits as follows: the once flop 0.84 uW, the fire gate 0.58 uW (0.50 uW of it the fire net), the once gate 0.30 uW, the idle strobe gate 0.24 uW, the inverter of once 0.23 uW, the pointer flops 0.35 uW, the arming flop 0.17 uW, and the other gates about 1.8 uW. At rated load the decision changes in about every other period, so the record of the last decision toggles at that rate whatever clocks it, and fire and its fanout move in every fired period. At 0.35 V on 1/4 every phase counts toward a climb, so the level register moves often as well (1.6 uW in the height flops and the level gate). The earlier figures (4.53 and 7.1 uW) came from transistor runs of the old logic at other fire rates, so they do not compare like for like.

The attempts, each replayed as above:

1. The structure above with the level's step selected on once gave 5.01 uW at 0.55 V, 6.88 uW at 0.35 V and 0.50 uW idle. once toggles in most periods at rated load, and the whole step of the height toggled with it.
2. The step selected on the climb enable, which is low at every fall, gave 4.49, 6.67 and 0.42 uW.
3. The arming flop clocked by BELOW only until it is armed, through an and2b on its own output: 4.14 uW at 0.55 V, 6.64 uW at 0.35 V and 0.43 uW idle, with the light-load rule of the section below (jump on 1/4, 1/3 and 1/2 from any level below the rated level), so the 0.35 V figure also carries the level's larger moves on 1/4. The self-timed pulse was checked on the kit's transistor netlists of the and2b_1 and dfrtp_1 behind a buf_1 at ss, -40 C and 1.62 V: 0.56 ns wide at half supply against the Liberty's 0.34 ns minimum, and the flop set. This is the netlist in place. The rated-load budgets stay missed by a factor of two, because the record of the last decision and fire's fanout move in most periods, and at 0.35 V the height of the level moves on most bursts.

A logic that reads the previous decision from LOW at the strobe's rising edge, where LOW still holds it for a gate, would replace the toggling once flop and its gate (about 1.1 uW at 0.55 V) by flops clocked on each strobe that rarely toggle (about 0.5 uW by the Liberty's clock energy). Its climb enable would then change within a gate of fire's rise, which the count gates' a22o cannot take, so it needs a second register stage or a level update at the strobe, and it was not built. One more cell could still be cut: the idle strobe gate (0.24 uW at rated load, 0.40 uW idle), which could move into the three count gates. It would not close the gap to 2.0 uW.

**A slow decision stepped the level past zero.** With fire's clock-low term free of ABOVE, a slow decision that settled high raised fire while ABOVE was still high. The fall of ABOVE then cleared once while fire was high, the level gate fell with it, and the height stepped down from 0 to 15 (code 63). ABOVE now blocks both terms of fire, and the idle strobe excludes a LOW that settled high. The directed testbench keeps the case.

**Both strobes together gave a runt on fire in the gate-level test.** ABOVE went through an and3b and BELOW through an inverter, so when both rose at once the inverter won and fire pulsed for a gate delay, which stepped the pointer. ABOVE now enters the fire gate directly. A BELOW that leads ABOVE by more than the fire gate's delay still gives a runt phase and a pointer step, so the comparator must raise the two strobes of a slow decision within about a gate of each other.

**An unknown reset toggled the pointer forever in the RTL reset test.** With rst_n unknown, each toggle of a pointer bit changed its own gate's enable, and Icarus took every 0 to x and x to 0 of the gated clock as an edge. An unknown reset now gives an unknown bit in the RTL.

**The arming flop's tie cell left a net without parasitics.** The flop's data was a conb_1 tie, whose net the SPEF does not annotate, and the replay refuses an unannotated driver. The flop now takes run_n, which is high whenever it is clocked.

### Light-load rule

The accuracy row samples 5 uA and the rated load, and a light-load phase can carry less than the comparator's band. The rule was therefore worked on the model first, over the whole load range. Each point below is one model run (`model/fr_model_tb.sv` with the packet probe, started at VOUT = VREF, 5 to 40 us, 5 to 80 us below 3 uA) at the table point of each ratio, with the parameters of the block runs at each sign-off corner (`signoff sim benches/review.toml model_parameters --corner C`). `make load-sweep` runs the same sweep (`benches/load_sweep.py`), and it counts a point as a miss when its mean is more than 6 mV from VREF, or when a load of 5 uA or less fires a phase at the rated code or above. The load step is the model with 100 mV of 2 MHz ripple and a 5 to 100 uA step placed at eight times over a microsecond, on 1/2 at tt and ss and on 1/3 at ff.

| rule | worst mean, 1 uA to rated, three corners | rated phases at 5 uA or less | worst load step |
|---|---|---|---|
| the rule before this revision | +10.7 mV (2/3 at 50 uA, ff) | 1/4, 1/2 and 2/3 at ss | -31.6 mV (tt) |
| every light-load level one higher | +7.8 mV (2/3 at 37.5 uA, ff) | 1/4, 1/2 and 2/3 at ss | -26.7 mV (tt) |
| the same, and the jump from the light-load level at the third fired period on 2/3 and the fourth on 1/4 | +5.9 mV (1/2 at 25 uA, tt) | 1/2 at ss | -26.7 mV (tt) |
| the same, the jump on 1/2 and 1/3 only | +5.9 mV (1/2 at 25 uA, tt) | 1/2 at ss | -26.7 mV (tt) |
| the jump on 1/4, 1/3 and 1/2 from any level below the rated level, none on 2/3, the rule in place | +5.9 mV (1/2 at 37.5 uA, ff) | 1/4 and 1/2 at ss | -29.8 mV (ss) |

The levels are the light-load level of each ratio, codes 4 on 1/4, 1/3 and 2/3 and 3 on 1/2. A jump that waits for the fourth fired period is no jump at all, because the climb of one level from the third fired period comes first, so the third and fourth rows drop the jump and climb one level at a time. The first four rows were run on the logic of the previous revision with the rule changed, and the last on the logic of this revision with this revision's comparator parameters (`make load-sweep`).

Without its jump 1/4 lost its efficiency at 0.35 V. On transistors efficiency_035 at ff_85C_1v98 fell to 41.29%, with 11 pC packets at a fire rate of 0.58, because the level then settles where bursts of one and two phases hold it. With the jump back on 1/4 the same run gives 43.55% with 19.4 pC packets at a fire rate of 0.33 (efficiency_035, ff_85C_1v98, extracted stage), and 50.04% at tt. The model gave 42.7% and 49.2% at ff for the two rules. The jump on 1/4 costs a rated phase in light-load bursts at ss (code 48 at 5 uA in the model, with the mean 1.5 mV from VREF), and the efficiency row is binding where the light-load rule is a design rule, so the jump stays on 1/4. On 2/3 no efficiency row applies, and the climb of one level at a time stays. On 1/2 and 1/3 the jump comes from any level below the rated level (review case F4), which moved no figure of the model.

Three rules that were tried on the model and not kept:

1. A fall of one level for each idle run, in place of one for each idle period after the first: the load step improved to -16.8 mV, because the level stays high at 5 uA, but 2/3 at 1 uA sat +8.2 mV high and 1/4 and 2/3 missed at several mid loads, because after a jump the level needs many bursts to come down.
2. No jump at all, and a climb of two levels for every fired period from the second: the worst mean fell to +5.2 mV, but the load step reached -38.5 mV.
3. A light-load level that adapts, raised by one when a burst at it reaches the jump and lowered by one after a single-phase burst: -34.3 mV at ss on the load step, with no better mean.

Raising the light-load level of 1/2 to code 4 as well removed the last rated phase at 5 uA at ss (+0.45 mV there) and gave +5.1 mV at worst over the load range, but the load step at ss grew to -30.8 mV. At 5 uA the level then sits at its light-load level, where the step has to start from, while with code 3 a three-phase light-load burst at ss leaves the level raised for a few clocks. On 1/2 at ss_n40C_1v62 a light-load burst at 5 uA therefore still fires its third phase at the rated code (12) in the model, and with the jump on 1/4 so does a light-load burst on 1/4 at ss, so the rule is not met on those two ratios at the slow corner. The packet at ff grows with the higher light-load levels: 7.5 pC on 1/4 (phase 3 15 pC) and 16 pC on 2/3 (phase 1) at 5 uA, against the 5 pC budget, with the mean within 3.6 mV of VREF there.

### Flow and logic benches

The logic is placed and routed by the kit's stock OpenROAD flow (`make flow`, which runs `flow/run.sh` into build/flow). The flow takes the netlist that `make synth` writes, so the hand-placed kit cells reach the layout, and the gate-level testbench and the power replay check the very cells that are routed. It repairs at the slow (ss_n40C_1v60) and fast (ff_100C_1v95) corners with a 0.1 ns hold margin, and `benches/logic_flow.py` then times the routed netlist with its OpenRCX SPEF in OpenSTA, one corner at a time, with 5% early and late derates from `flow/fr_control.sdc`. The figures below are from `python3 benches/logic_flow.py` after `make flow` on the logic off the free-running clock.

| figure | value |
|---|---|
| detailed-route violations | 0 |
| worst slack at ss_n40C_1v60 | 0.674 ns (hold), setup 32.0 ns |
| worst slack at ff_100C_1v95 | 0.187 ns (hold), setup 35.6 ns |
| cells | 132 from synthesis, no hold buffers, no clock buffers, no port buffers |

**The tree builder buffered the switch enables as clock nets.** The fire gate takes CLK so that fire falls at the rising edge, and the tree builder follows every timing arc from the clock and ignores set_sense. The first run built trees on fire and on every switch enable, with 56 clkbuf_16 and 13 delay buffers, and then needed 20 hold buffers. That SDC cut the clock arc of the fire gate. The SDC now cuts no arc through the fire gate. Fire is a clock generated from CLK at the fire gate's output, BELOW and ABOVE are clocks at their ports, and the tree builder skips every clock net (`flow/pre_cts.tcl`). Its exceptions each carry their reason in the SDC: fire and ABOVE are logically exclusive, LOW may settle while ABOVE is high at the idle strobe gate, and the release of RST_N and EN is not timed against BELOW or for removal against fire.

**A clock tree cost more than it gave.** In the earlier logic, with the arc cut, the tree builder still placed 27 clock buffers and 15 delay buffers that balance the gated flops against the flop on CLK. CLK drives two clock gates, one flop and the fire gate, and each gate drives three or six flops within 60 um, so no tree is built (`flow/pre_cts.tcl` skips the clock nets) and the macro's clkbuf_1 on CLK is the root. Hold is met by 7 dlygate4sd3_1 on RST_N, EN and RATIO, which hold still while the loop runs.

**The timing-driven placer kept buffers on busy nets.** Its trial repairs left a buf_4 on fire, which moves in every fired period. The placer now works for wire length alone (GPL_TIMING_DRIVEN = 0), and the core is filled to 50% so that the wires stay short. repair_design still sizes the fire gate up from o21ai_0 to o21ai_1, because fire drives ten gates.

The logic's power in the efficiency and no-load figures now comes from the routed netlist and its SPEF (`benches/logic_replay.py`). OpenSTA charges a net to the cell that drives it, so the nets behind the inputs, which the macro's buf_1 and clkbuf_1 drive, are added as C V^2 / 2 per transition of the replay. The earlier figure left these out, and the ngspice runs do not see them either, because the bridges load the kit buffers with nothing. On the efficiency_055 run at tt_27C_1v80 (`signoff sim signoff/funnel_rail.toml efficiency_055 --corner tt_27C_1v80 --out build/logic_runs/eff055`, stage extracted, other blocks schematic, window 3.15 to 9.15 us) the parts are as follows.

| part | power |
|---|---|
| cells of the synthesised netlist, as before | 3.912 uW |
| pin capacitance behind the inputs, left out before | 0.481 uW |
| cells that the flow adds or resizes (7 hold buffers, the o21ai_1) | 0.048 uW |
| wires between cells | 0.511 uW |
| wires behind the inputs | 0.121 uW |
| total | 5.073 uW |

The fill and tap cells hold no switching node. With the routed figure, efficiency_055 at tt falls from 55.025% to 54.392%, because the row kept only 0.025 points over its 55% limit. Both figures come from the same waveforms, because the logic did not change. Of the 1.16 uW, 0.63 uW is wire and 0.48 uW is pin charge that was always drawn and never counted.

**The clock's load was counted twice, and the outputs' loads not at all.** The macro's netlist already loaded the clkbuf_1 on CLK with 10 fF for the logic's clock pins, so the replay's term for the clock net (15.9 fF, 0.41 uW) counted most of it a second time. The logic's outputs, on the other hand, each drive a kit buf_1 whose input the bridges charge from nothing. The charge of every net now has one owner. Each receiver in `cells/funnel_rail.spice` is loaded with its routed net, pins and wire as the replay lists them (`logic_replay_input` lines), so the cosimulation draws that charge from the cells' branch, and the replay adds the buf_1 input as the load of every output and leaves the input nets out. The loads are typed into the netlist, so they must be copied again when the flow's layout changes.

The same efficiency_055 run at tt_27C_1v80 with these loads (`signoff sim signoff/funnel_rail.toml efficiency_055 --corner tt_27C_1v80`, stage extracted, other blocks schematic) gives 54.51%, with 4.53 uW of logic and 1.24 uW in the kit cells' branch, where the cells took 0.87 uW before. efficiency_035 gives 50.48% at tt and 45.60% at ff_85C_1v98 (7.09 and 7.55 uW of logic), so that row keeps 0.6 points.

A denser core (75% utilisation, placement density 0.90, in a copy of the flow) gave 5.27 uW where the 50% core gives 5.07 uW in the replay with the input nets counted, because the input nets grew from 0.12 to 0.25 uW of wire while the wires between cells shrank by less. The 50% core is kept.

The reset test (`benches/logic_reset.py`, `tests/logic/fr_control_reset_tb.sv`) holds RST_N low for three clocks from an unknown start while every data input moves between 0, 1 and x, releases it with known inputs in each of the eight EN and RATIO settings, and then counts every output bit that is unknown in the next 25 periods, with the decision random. It runs on the RTL and on the synthesised netlist with the kit's Verilog models, and prints the larger count as `unknown_outputs`. Both give 0. The netlist view matters: with the planted fault (`tests/faults/pointer_without_reset.patch`, the pointer bits without their reset) the RTL still gives 0 and the netlist gives 24, in a patched copy with `make synth` and `python3 benches/logic_reset.py`.

The logic bench (`benches/logic_bench.py`, `tests/logic/fr_logic_bench.sv`) runs the RTL around the real-number model `model/fr_analog.sv` at tt in Icarus. A reference of the burst and throttle rules, written in the testbench, predicts the switch enables and the DAC code of every period and compares them late in the period. The named checks are listed below. The run `python3 benches/logic_bench.py` on the logic off the free-running clock gives 60 checks and 0 failures.

| check | expected |
|---|---|
| regulation at 5 uA and at rated load on 1/4 (0.35 V), 1/2 and 1/3 (0.55 V) and 2/3 (1.0 V) | mean VOUT within 6 mV of VREF |
| climb at rated load | the loop fires in fewer than 90% of clocks, and the level reaches the rated level when the step finds it at the light-load level |
| third fired period of a burst from the light-load level | the rated code |
| burst that does not end | code 63 |
| single-phase bursts with one idle clock | level held |
| single-phase bursts with two idle clocks | one level down each |
| two-phase burst, then 5 and then 16 idle clocks | four levels down, then the light-load level |
| hysteresis at 5 uA on 1/2 | decision band of at least 4.7 mV |
| TRIM at -32 and +31 | mean VOUT moved by 1.287 mV a code, within 6 mV |
| EN low, EN high and RATIO | every switch opens at once, no phase before the next edge, the first phase is phase 1 at the light-load code, RATIO is ignored while EN is high |
| reset with EN tied high | the first clock loads RATIO, then the loop regulates |
| EN low in a fired period at rated load | every switch opens at once, the counts and the level clear, the first phase after EN is phase 1 at the light-load code and the second stays there |
| slow decisions that raise both strobes | no switch closes while CLK is high, and the reference follows every period |
| fall at 5 uA after rated load, on every ratio | the level reaches the light-load level, and the level's clock takes no fall there |

The model puts the mean at 5 uA at +0.68 mV on 1/4, +0.61 mV on 1/2, +1.52 mV on 1/3 and +1.31 mV on 2/3 (the run `signoff sim signoff/funnel_rail.toml logic_bench --corner tt_27C_1v80 --out build/fidelity/logic_bench`), and the transistor runs give up to +3.9 mV, so the bench allows 6 mV. Its rule sequences drive the decision from the testbench and the regulation checks take it from the model. The bench takes 12.5 s, the reset test 1.1 s and the timing of the routed netlist 2.1 s. The flow takes about 80 s of wall time and 90 s of CPU time on two threads, of which detailed routing takes 16 s. Two runs wrote the same netlist and the same SPEF apart from its date line.

**The climb check asked for a level that the rule does not promise.** The check at each rated-load step demanded that the level reach the ratio's rated level. The rule jumps to the rated level only from the light-load level. From any other level it climbs one step after each run of three fired throttled periods, and only while the load is not carried. At 5 uA a burst of two phases jumps the level to the rated level at its second fired period, and the level then falls one step in each idle clock that follows an idle clock, so for a few clocks after every such burst it stands between the two. When the step came in that span the loop carried the load a few levels below the rated one, and the check failed although every period followed the rule. With the model measured at each supply and the old check, the bench failed it on 1/4 (fire rate 0.58, highest level 8, rated 12), on 1/2 (fire rate 0.67, highest level 6, rated 7) and on 1/3 (fire rate 0.67, highest level 9, rated 11), and the corrected check shows that these steps found the level at 8, 6 and 4. With the model before that change the first two failed in the same way. The check now records the level at the step. It asks for a fire rate under 0.9 in every case and for the rated level when the step finds the light-load level, which is what the rule promises. The step-by-step climb from a higher level is already compared in every period by the reference in the testbench. After the fix the same run gives 44 checks and 0 failures, and the 2/3 step, which finds the light-load level, reaches level 13.

## Cosimulation and benches

**A time step capped at 0.2 ns made a 3 us run take two minutes.** ngspice takes the smaller of the print step and a fiftieth of the run as its largest step. The closed-loop decks now give a 1 ns print step and a 10 ns largest step, and a 12 us start-up run at tt takes about 2.5 CPU minutes.

**A second analysis or a second Icarus model in one ngspice process fails.** libvvp runs one simulation per process ("This VVP simulation has already run and can not be reused"), so a second `tran` or a second d_cosim instance of Icarus gets no outputs. A Verilator model beside the Icarus one crashed ngspice. The trim search therefore runs in the control script of one transient (`stop when`, `alter` on the TRIM sources, `resume`), and the regulation run is a second ngspice process on the same die.

**Two macros in one deck left the second without logic.** The first quarter_gain deck put ratio 1/4 and ratio 1/3 side by side, and the second d_cosim instance reported "mismatched XSPICE/co-simulator input counts: 13/0". quarter_gain is now a command bench that runs each ratio in its own ngspice process.

**Efficiency over burst starts counted stored charge.** The efficiency window ran from the first to the last burst start, and a burst can start at any phase of the ratio. On 1/4 only phase 1 draws from VIN, so a window that opened after a phase 1 and closed after a phase 3 missed up to one ninth of the input charge in an 8 us run. efficiency_035 at tt read 51.6% this way and 49.2% over whole ratio cycles. The window now runs between bursts that open with phase 1 (S1 turning on), where the flying capacitors have run whole cycles and VOUT sits at the bottom of its ripple.

**The CI log lost everything before synthesis.** The Yosys script printed its cell count with `tee -o /dev/stdout`, which opens standard output afresh and truncates a log that it is redirected to. The count now goes only to build/logic/fr_control_cells.txt, and the Makefile prints that file.

**The command bench's netlist held only the listed cells.** fr_driver_p lives in the same file as fr_driver, but signoff takes each listed cell with its own subcircuits only, so fr_driver_p is listed as a cell of its own.

**A deck parameter could not be read in the control section.** `let headroom_mv = (vmean - vref) * 1000` failed in the first stage_load run, because a `.param` is not a vector. `.csparam target = {vref}` passes the value to the control section.

**The rated packet at the full throttle code gave 66 mV of ripple.** With every ratio's rated level at code 63, the start-up run at 0.55 V and 50 uA on 1/2 showed 66 mV peak to peak and a mean 6.7 mV high. The rated level is now set for each ratio (code 8 on 1/4 and 1/2, code 32 on 1/3 and 2/3), which gave 36 mV and 0.2 mV in the same run.

**A deck's own temperature line overrode the corner.** `signoff sim` puts the corner's `.temp` ahead of the deck, and ngspice takes the last one, so the comparator's range deck and the drivers' deck ran at 27 C at every corner the first time they ran through `benches/review.toml`. Both decks no longer carry a `.temp` line, and `benches/comparator.sh`, which set the temperature by rewriting that line, no longer runs the range deck (`make comparator` runs it through `signoff sim`).

**The throttle sweep printed the wrong codes.** `benches/throttle_sweep.py` labelled each level with two to the power of the level (32, 64, 128, 512 and 4096) in place of its code (8, 10, 12, 16 and 32). The figures were right and only the labels were wrong. The labels now come from the level table, and `tests/test_throttle_sweep.py` checks them against the table in `rtl/fr_burst.sv`.

**The held-trim run stopped after the mismatch samples.** In `benches/comparator.sh`, `wait -n` under `set -e` ended the script when the first background run returned, before the held runs were launched. The wait now collects each status without ending the script.

**The netlist testbench carried its own copy of the levels.** The stand-in that picks a synthesised netlist for `tests/logic/fr_control_tb.sv` repeated the logic's level parameters, because the testbench reads the product's levels from it, and fr_burst repeated them too. The copies had already drifted (the 2/3 light-load level was still code 2 in both) without changing the result, because only fr_control's values reach the netlist and the testbench reads only the 1/2 levels. The levels now live in one package (`rtl/fr_levels.sv`) that all three take their defaults from, and the synthesised netlist is unchanged.

**A pending row under which nothing failed stopped the whole run.** In the first whole run of this revision every output_accuracy run met its limit, so signoff failed the pending row for output_accuracy itself, and `make signoff` stopped before the drawn stage's sign-off. The row was removed and the whole run made again.

## Loss table

The efficiency benches split the input power by supply branch. The macro core (`funnel_rail_core`) has one supply pin for the stage, the drivers, the kit cells and the comparator, and the bench harness puts an ammeter on each. The post script (`benches/efficiency.py --table`) adds the logic's OpenSTA power and predicts the stage branch as the ideal stage (load current times ratio times VIN), the switching loss of the plate parasitics (each plate capacitance times the sum of the squares of its rises, from the simulated node voltages) and the leakage (the stage branch while EN is low). The gate charge is the part of the drivers' branch that the switch gates take, from the gate area of each switch and its simulated gate swing. The wiring is the part of each branch that its top-level wires take, each wire's capacitance from cells/funnel_rail.spice times the squares of its rises (doc/floorplan.md). The logic's power is split into its dynamic part and its leakage. The terms are taken over whole ratio cycles.

First-cut blocks, schematic with estimated plate and wire capacitance, uW:

| term | efficiency_055, tt | efficiency_035, tt | efficiency_035, ff |
|---|---|---|---|
| ideal stage | 90.00 | 22.50 | 24.75 |
| plate parasitics | 1.68 | 1.53 | 1.28 |
| stage leakage | 0.01 | 0.00 | 0.00 |
| gate charge | 0.70 | 0.76 | 0.66 |
| drivers | 0.73 | 0.52 | 0.51 |
| kit cells | 1.32 | 1.19 | 1.62 |
| comparator | 3.64 | 3.54 | 6.24 |
| logic (OpenSTA) | 7.11 | 6.67 | 6.87 |
| sum of terms | 105.19 | 36.71 | 41.93 |
| measured input | 105.89 | 35.83 | 42.59 |
| output | 54.95 | 17.63 | 17.77 |
| efficiency | 51.9% | 49.2% | 41.7% |

The terms add up within 0.7% and 1.6% of the measured input at 0.55 V and at ff, and within 2.5% at 0.35 V at tt, where the plate estimate is high because part of the plate charge on 1/4 is recovered through the other capacitor. The logic and the comparator are the largest losses at every point, so they were cut first. The plate parasitics follow next, and they fall with the packet size because they are paid once per ratio cycle.

The same table from the whole `.ci/run` of the present design (extracted stage, lvt latch NMOS, RDY behind the SR latch, decision in one NAND), uW:

| term | efficiency_055, tt | efficiency_035, tt | efficiency_035, ff |
|---|---|---|---|
| ideal stage | 90.00 | 22.50 | 24.75 |
| plate parasitics | 1.03 | 1.58 | 1.18 |
| stage leakage | 0.02 | 0.01 | 0.01 |
| gate charge | 0.54 | 0.99 | 0.77 |
| drivers | 0.63 | 0.71 | 0.64 |
| kit cells | 0.87 | 0.79 | 1.09 |
| comparator | 2.40 | 2.11 | 3.25 |
| logic (OpenSTA) | 3.91 | 6.19 | 7.05 |
| sum of terms | 99.40 | 34.89 | 38.74 |
| measured input | 99.86 | 33.92 | 38.80 |
| output | 54.95 | 17.56 | 17.73 |
| efficiency | 55.025% | 51.77% | 45.71% |

The terms add up within 0.5% and 0.1% of the measured input at 0.55 V and at ff, and within 2.9% at 0.35 V at tt, where the plate estimate is high for the reason above. The logic is still the largest loss, and at 0.35 V it takes about a third of the output, because 1/4 fires more clocks for the same charge.

### Every loss at its own corner

The tables above took the logic's power from the tt_025C_1v80 Liberty at every corner, put no wire on any top-level net and drove RATIO and TRIM from ideal sources. The runs below count each of these. The replay reads the Liberty nearest the run's process (ss_n40C_1v60, tt_025C_1v80, ff_100C_1v95), and scales the dynamic part by the square of the run's supply over the Liberty's and the leakage by the ratio of the two, because leakage is a current that the supply holds at its Liberty value to first order. Every top-level net carries its floorplan wire (doc/floorplan.md), and every pin is driven through 1 kohm with 1 ns edges. The design is otherwise that of the whole run above, and the stage is extracted from its layout. Each figure is one `signoff sim signoff/funnel_rail.toml BENCH --corner CORNER` run, in uW:

| term | efficiency_055, tt | efficiency_035, tt | efficiency_035, ff |
|---|---|---|---|
| ideal stage | 90.00 | 22.50 | 24.75 |
| plate parasitics | 1.01 | 1.67 | 1.23 |
| stage leakage | 0.02 | 0.01 | 0.01 |
| gate charge | 0.54 | 0.99 | 0.73 |
| drivers | 0.62 | 0.70 | 0.60 |
| kit cells | 1.23 | 1.07 | 1.44 |
| comparator | 2.41 | 2.25 | 3.31 |
| wiring | 1.05 | 1.48 | 1.17 |
| logic, dynamic | 4.53 | 6.98 | 7.96 |
| logic, leakage | 0.00 | 0.00 | 1.36 |
| sum of terms | 101.39 | 37.65 | 42.56 |
| measured input | 101.77 | 35.61 | 41.82 |
| output | 54.95 | 17.56 | 17.74 |
| efficiency | 53.99% | 49.31% | 42.42% |

The same count at every corner:

| run | efficiency | logic, dynamic | logic, leakage | wiring | wiring per fired phase |
|---|---|---|---|---|---|
| efficiency_055, tt_27C_1v80 (1/2) | 53.99% | 4.53 uW | 0.0005 uW | 1.05 uW | 0.262 pJ |
| efficiency_055, ss_n40C_1v62 (1/2) | 59.99% | 4.40 uW | 0.0001 uW | 0.99 uW | 0.199 pJ |
| efficiency_055, ff_85C_1v98 (1/3) | 58.49% | 9.23 uW | 1.40 uW | 2.58 uW | 0.510 pJ |
| efficiency_035, tt_27C_1v80 | 49.31% | 6.98 uW | 0.0004 uW | 1.48 uW | 0.328 pJ |
| efficiency_035, ss_n40C_1v62 | 52.53% | 5.35 uW | 0.0001 uW | 1.42 uW | 0.282 pJ |
| efficiency_035, ff_85C_1v98 | 42.42% | 7.96 uW | 1.36 uW | 1.17 uW | 0.426 pJ |

The no-load supply current (noload, logic included, no phase fired in the window) is below:

| corner | 0.35 V | 0.55 V | 1.0 V | logic at 1.0 V, dynamic and leakage |
|---|---|---|---|---|
| tt_27C_1v80 | 1.967 uA | 2.002 uA | 2.067 uA | 0.761 and 0.0005 uW |
| ss_n40C_1v62 | 1.711 uA | 1.743 uA | 1.863 uA | 0.685 and 0.0001 uW |
| ff_85C_1v98 | 3.293 uA | 3.275 uA | 3.350 uA | 0.931 and 1.383 uW |

The specification's no-load row is judged at tt, where 2.07 uA replaces the 2.01 uA of the whole run above, and holds.

Other rows of the same count, each one run at one corner:

| row | run | figure | last whole run | status |
|---|---|---|---|---|
| quarter_over_third | quarter_gain, tt_27C_1v80 | 9.91 points (49.31% against 39.40%) | 10.2 points | missed |
| line_load_step | line_load_step, ss_n40C_1v62 | 26.88 mV | | met |
| line_load_step | line_load_step, ff_85C_1v98 | 21.39 mV | 28.7 mV | met |
| model_agreement | model_agreement, tt_27C_1v80 | 1.67 points (model 48.06%, transistors 46.40%) | 0.74 points | met |

quarter_over_third misses by 0.09 points. The wires cost 1/4 more than 1/3 at the same load, because 1/4 fires 58% of the clocks with 11 pC packets where 1/3 fires 33% with 19 pC, and every phase of 1/4 toggles one or two enables of the upper row (S6N and S9N, S6N and S7, then S8) beside one of the lower row. model_agreement moves from 0.74 to 1.67 points because the transistors now pay for the wires and the model's block runs do not.

**efficiency_035 misses at ff under this count.** The last whole sign-off run gave 45.6% there and the count now gives 42.42%, against the specification's 45%. Replaying the same run's logic inputs through the tt Liberty gives 7.58 uW and 44.26%, so the ff Liberty costs 1.74 uW and 1.8 points (1.36 uW of it leakage), and the wires cost 1.17 uW and about 1.3 points. The leakage is read at 100 C against the corner's 85 C, so it is high by the leakage's rise over those 15 C. efficiency_055 at tt falls from the last whole run's 54.51% to 53.99%, about 0.95 uW more input, which the wires' 1.05 uW accounts for, and it still misses.

The terms add up within 0.4% and 1.8% of the measured input at 0.55 V and at ff, and within 5.7% at 0.35 V at tt, where the plate estimate is high because part of the plate charge on 1/4 is recovered through the other capacitor. The switched wiring meets its budget of 0.3 pJ per fired phase at 1.8 V on 1/2 and misses it on 1/4 (0.328 pJ at tt, 0.348 and 0.352 pJ at ss and ff scaled to 1.8 V) and on 1/3 (0.422 pJ scaled to 1.8 V), because the upper row's enables run about 500 um. doc/floorplan.md gives the placements that were weighed against it.

**Attempts at the wiring budget.**
1. The logic and the comparator below the lower row, under the gap (the floorplan in place): 0.262 pJ per fired phase on 1/2 at tt and 0.328 pJ on 1/4 at tt, from the runs above.
2. A channel of 110 um between the arrays with the logic and the comparator in it (`layout/fr_power_stage.tcl` with the gap widened, the A2 riser kept at C1's edge and both rows' switches moved toward the channel). The stage gave SIGNOFF PASS in `signoff run signoff/fr_power_stage.toml`, with stage_rated_load at 5.912 mV at ss and 1.0 V and every other figure within 0.1 mV of the stage in place, and its extraction gave A1 107.3 fF, A2 159.3 fF, B1 1263.0 fF and B2 1246.2 fF to every other net. With the channel's lengths on the switching of the runs above, the wiring came to 1.23 against 1.01 uW at efficiency_055 tt and 1.25 against 1.40 uW at efficiency_035 tt. Both rows are about 200 um from the logic there, so every lower-row enable and the CMP pin's wire grow by about as much as the upper row's shrink. The stage was kept as drawn, which is 15% smaller.
3. Every switch in one row, with both plate buses at the lower edge, was estimated and not drawn: with each enable at the lower row's distance, the same runs' wiring falls to about 0.5 uW at efficiency_055 tt and efficiency_035 tt and ff, 0.11 to 0.17 pJ per fired phase. The two met4 plate buses then cross at every column, so the top-plate bus must pass over the bottom-plate strips on met5, and S9 and S10 need new jogs between the buses. That would take about 0.7 uW off the input of efficiency_035 at ff, for about 43.1% in place of 42.4%, which still misses.

### Loss table of this revision

The table below is the design of this revision under the same count: the comparator with BELOW and ABOVE strobes and idle DAC rails, the logic off the free-running clock, and the light-load levels one level higher with the jump kept on 1/4, 1/3 and 1/2. Each column is one `signoff sim signoff/funnel_rail.toml BENCH --corner CORNER` run (stage extracted, other blocks schematic, logic from the routed netlist and its SPEF at the corner's Liberty), in uW. The whole run's figures are in the README.

| term | efficiency_055, tt | efficiency_035, tt | efficiency_035, ff |
|---|---|---|---|
| ideal stage | 90.00 | 22.50 | 24.75 |
| plate parasitics | 1.01 | 1.26 | 1.17 |
| stage leakage | 0.02 | 0.01 | 0.01 |
| gate charge | 0.54 | 0.72 | 0.69 |
| drivers | 0.62 | 0.48 | 0.57 |
| kit cells | 0.93 | 0.75 | 1.19 |
| comparator | 1.80 | 1.58 | 2.73 |
| wiring | 1.05 | 1.10 | 1.12 |
| logic, dynamic | 4.23 | 7.12 | 7.77 |
| logic, leakage | 0.00 | 0.00 | 1.18 |
| sum of terms | 100.20 | 35.52 | 41.17 |
| measured input | 100.47 | 35.22 | 40.72 |
| output | 55.07 | 17.62 | 17.73 |
| efficiency | 54.81% | 50.04% | 43.55% |

The terms add up within 0.3%, 0.8% and 1.1% of the measured input. The logic is the largest loss at every point, and at 0.35 V on 1/4 it takes 40% of the output at tt and half of it at ff, where its Liberty adds 1.2 uW of leakage. The height of the level register moves on most bursts there, because the jump raises it by eight or nine levels and each idle period after the first lowers it by one, and its four flops with their gate take about 2.1 uW at ff (replay of the ff run, per cell). The comparator is the second loss, and the wiring, kit cells and drivers follow at about 1 uW each.

## Crossings

`make crossings` runs the stage's own bench and the whole circuit's start-up at the crossings that the specification's ranges allow: ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, and each of the two extreme corners with the passives of the other (`benches/review.toml`).

stage_load headroom in mV, extracted stage, at code 63 and 1.3 times rated load:

| corner | 0.35 V (1/4) | 0.55 V | 1.0 V (2/3) |
|---|---|---|---|
| ss_n40C_1v98 | 110.7 | 44.5 (1/3) | 264.4 |
| ff_85C_1v62 | 11.9 | 163.9 (1/2) | 11.8 |
| ss_n40C_1v62_low_rc | 5.2 | 104.5 (1/2) | 0.2 |
| ff_85C_1v98_high_rc | 111.1 | 58.6 (1/3) | 266.5 |

The stage carries 1.3 times the rated load at every crossing. Slow transistors with low capacitors are the tightest case, with 0.2 mV to spare at 1.0 V, because the smaller MIM capacitance raises the slow-switching impedance at the corner where the switches are weakest.

Start-up of the whole circuit at 0.55 V and 50 uA (`make crossings`, extracted stage, nominal die, the persistent-level rule with the decision taken in one NAND):

| crossing | settles in | mean after arrival | ripple |
|---|---|---|---|
| ss_n40C_1v98 | 1.82 us | -0.31 mV | 22.0 mV |
| ff_85C_1v62 | 2.09 us | -0.25 mV | 18.2 mV |
| ss_n40C_1v62_low_rc | 2.43 us | -0.66 mV | 16.8 mV |
| ff_85C_1v98_high_rc | 1.29 us | -0.60 mV | 26.8 mV |

The comparator's range deck (`benches/comparator_range.sp`, schematic, 1 mV overdrive) gives its decision time at the start-up case (VOUT at 0 V, VREF at 0.35 V), at 0 V common mode and at 1.05 V:

| corner | start-up | 0 V | 1.05 V |
|---|---|---|---|
| tt_27C_1v80 | 4.5 ns | 27 ns | 4.9 ns |
| ss_n40C_1v62 | 7.2 ns | no decision | 8.5 ns |
| ff_85C_1v98 | 3.6 ns | 15.7 ns | 3.6 ns |
| ss_n40C_1v98 | 5.2 ns | no decision | 3.9 ns |
| ff_85C_1v62 | 4.0 ns | 16.3 ns | 7.0 ns |
| ss_n40C_1v62_low_rc | 7.2 ns | no decision | 8.5 ns |
| ff_85C_1v98_high_rc | 3.6 ns | 15.7 ns | 3.6 ns |

At both slow crossings, as at ss_n40C_1v62, the native pair gives no decision at 0 V common mode with 1 mV of overdrive. VOUT passes through that range only in the first clocks of a start-up, when the overdrive is the whole of VREF, so the start-up case decides in every corner and every start-up run arrives. The miss stays listed in the comparator's notes.

The drivers' deck (`benches/driver.sp`, schematic, the 25 drivers on the schematic switch gates) gives the shortest dead time between a switch turning off and the next turning on:

| corner | dead time | turn-on delay | turn-off delay |
|---|---|---|---|
| tt_27C_1v80 | 1.67 ns | 2.05 to 2.13 ns | 0.37 ns |
| ss_n40C_1v62 | 2.56 ns | 3.14 to 3.25 ns | 0.58 ns |
| ff_85C_1v98 | 1.19 ns | 1.50 to 1.58 ns | 0.31 ns |
| ss_n40C_1v98 | 2.00 ns | 2.35 to 2.42 ns | 0.35 ns |
| ff_85C_1v62 | 1.35 ns | 1.76 to 1.86 ns | 0.40 ns |
| ss_n40C_1v62_low_rc | 1.66 ns | 2.24 to 2.35 ns | 0.58 ns |
| ff_85C_1v98_high_rc | 1.86 ns | 2.17 to 2.25 ns | 0.31 ns |

Break-before-make holds at every corner. The dead time at ff (1.19 ns) is shorter than the 1.5 ns the plan aimed at, because the delay is set by a res_high_po resistor that is low at that corner. The 1.62 ns quoted earlier for ff came from a run with typical resistors.

## Open rows and their attempts

Figures in this section come from transistor-level runs with the logic cosimulated. Runs before the stage was drawn used the schematic stage with estimated plate and wire capacitors, and later runs use the stage extracted from its layout, with every other block from its schematic. "Run" names the bench and corner.

**output_accuracy (limit 8 mV, every corner, four mismatch dies), met in the last whole run.**
1. First whole sign-off run (schematic stage, one rated throttle code per ratio): 28 of 36 runs gave a figure. The worst were 8.2 mV at tt and 1.0 V at rated load and 9.5 mV at ff and 0.35 V at 5 uA, and at ss the rated code could not carry 100 uA at 0.55 and 1.0 V.
2. The persistent throttle level, the comparator with its hysteresis inside, and the extracted stage (whole sign-off run): 31 of 36 runs gave a figure and 29 were within 5.2 mV. At ss and 1.0 V two dies were 10.0 and 23.7 mV off and one gave no figure, and at tt and 1.0 V no die gave a figure because every light-load burst on 2/3 reached the rated level.
3. The 2/3 light-load level at code 3 and a climb on every 2/3 phase (logic section): at tt and 1.0 V the four dies gave 3.3, 7.3, 2.5 and 1.7 mV (regulation, `--at vref=1.0 --samples 4`). The 7.3 mV die, and the ss dies of attempt 2, followed the comparator's offset at 1.0 V common mode.
4. The comparator's latch NMOS on lvt devices (comparator section): at tt and 1.0 V 0.7, 2.2, 2.3 and 0.9 mV, and at ss and 1.0 V 4.7, 3.6, 9.0 and 7.0 mV. The 9.0 mV die is +9.0 mV at 5 uA.
5. RDY behind the comparator's SR latch, the design in place: at ss and 1.0 V 2.8, 5.0, 17.2 and 6.5 mV. The third die idles for 18 clocks after the run starts, then fires five phases, the third of them at the rated level, and VOUT overshoots to +27.7 mV and decays for 20 clocks. The light-load window holds too few bursts to average that out.

6. The logic's input nets loaded in the macro's netlist from the routed layout (logic section, flow and logic benches), with no change to the comparator, the stage or the rule: every one of the 36 runs gave a figure and all are within 5.25 mV in the whole sign-off run of this revision, so the row is met. At ss and 1.0 V the four dies give 3.6, 5.2, 5.0 and 4.6 mV, and the die that missed by 17.2 mV in attempt 5 gives 5.0 mV, with a light-load packet of 2.9 pC at a duty of 0.22. Its light-load bursts no longer reached the rated level in the window. The loads moved the clock and decision edges that the logic sees by a few tens of picoseconds, and the burst pattern of that die with them, but the waveforms of the two runs were not compared, so the link is not shown.

The row is met, but the case of review finding B2 is still in the design at the weak corner. On 2/3 at ss, -40 C and 1.62 V the light-load level (code 3) gives 2 to 4 pC, under the 4.6 mV hysteresis band on 1 nF, so a light-load burst can need three phases, and the rule runs the third at the rated level. The ss dies at 1.0 V sit 3.6 to 5.2 mV high at 5 uA, and a die whose bursts reach the rated level in the window can miss, as attempt 5 showed. A fixed light-load code cannot serve both ends, because the same code gives 9.7 pC at ff. A light-load level that adapts, or a jump from the light-load level that stops short of the rated level on 2/3, would remove the case, and either needs the whole accuracy run again.

**efficiency_055 (limit 55%, every corner).**
1. First cut, rated code 8 on 1/2, vectorless logic estimate: 53.3% at tt (efficiency_055, tt). The logic took 7.2 uW, against a 2.0 uW budget.
2. Rated code 16 on 1/2: 51.0% at tt. The larger packets raised the charge-sharing loss more than they saved in fired periods, so code 8 was kept.
3. hvt drivers, the capacitive-DAC comparator and the replayed logic power: 50.5% at tt, 58.3% at ff (1/3 at 1.98 V), no value at ss. Without the logic the figure was 54%, so the row needed both a cheaper logic and a cheaper comparator.
4. The throttle held at one code on 1/2 (`make throttle-sweep`, tt, first-cut logic): code 8 gave 17.2 pC and 51.9%, code 16 31.5 pC and 55.2%, code 32 54.8 pC and 53.3%.
5. The stage extracted from its layout: 50.7% at tt, against 52.8% for the schematic stage without its estimated capacitors, so the extracted capacitance and junction geometry cost 4.6 uW.
6. The persistent throttle level, the comparator with MOM units and its hysteresis inside, and a logic with the last-decision flop on the clock and 10 flops: 54.33% at tt in the whole sign-off run, and 54.94% with the final logic of that revision replayed on the same run.
7. The decision taken once in a NAND and the fire gate as an OAI (logic section): 55.03% at tt, with 3.96 uW of logic. The row is met from here on.
8. The lvt latch NMOS and RDY behind the SR latch (comparator section): 55.025% at tt (efficiency_055, tt), with 2.40 uW of comparator power and 3.91 uW of logic. The RDY change costs 0.12 uW and removes a race, and the lvt latch costs nothing.

9. The logic's power from the routed netlist and its SPEF, with the nets behind its inputs added (logic section, flow and logic benches): 54.39% at tt on the waveforms of attempt 8, with 5.07 uW of logic. Of the 1.16 uW more, 0.63 uW is wire and 0.48 uW is pin charge that the earlier figure never counted.
10. Each logic net counted once, with the receivers loaded by their routed nets in the macro's netlist and the outputs by a buf_1 input in the replay: 54.51% at tt (efficiency_055, tt), with 4.53 uW of logic and 1.24 uW in the kit cells.
11. A denser core for the logic (75% utilisation): 0.2 uW more than the 50% core in the replay, because the input nets grew. Not kept.
12. The honest count (logic at its corner's Liberty, a wire on every top-level net, real sources on every pin), before any design change: 53.99% at tt (efficiency_055, tt, the section "Every loss at its own corner"). Met at ss (59.99%) and ff (58.49%).
13. The comparator with BELOW and ABOVE strobes, idle DAC rails and smaller latch PMOS, and the logic off the free-running clock: 54.78% at tt (efficiency_055, tt), with 1.80 uW of comparator and 4.29 uW of logic. The comparator saved 0.6 uW against its 1.4 uW gap, and the logic's record of the last decision still toggles in most periods at rated load, so the logic saved almost nothing.
14. The jump from any level below the rated level on 1/2 and 1/3 (review case F4), and the light-load levels one higher: 54.81% at tt (efficiency_055, tt). The rated-load pattern did not change. The row misses by 0.19 points, about 0.35 uW of input power, with the comparator 0.8 uW and the logic 2.2 uW over their budgets.

The row misses by 0.49 points at tt, about 0.9 uW of input power. The routed wires and the pin charge are real costs, so the row was met only while they were left out. The comparator (2.39 against 1.0 uW) and the logic (4.53 against 2.0 uW) remain the two terms over their budgets. The logic spends about half of its power on clocking that the burst rule needs in every clock (two clock gates and the last-decision flop), and the Liberty puts a flop's clocking at about twice what its transistor netlist draws. Meeting the row needs a logic that clocks fewer cells in every period, or a comparator nearer its 1.0 uW budget, and a whole rerun of regulation for either.

**efficiency_035 (limit 45%).**
1. Rated code 8 on 1/4: 49.2% at tt, and 45.3% in the quarter_gain run.
2. Rated code 32 on 1/4: 51.9% at tt. Larger packets mean fewer fired periods, each of which costs logic, gate and bottom-plate energy.
3. With the first cut's final cells: 51.6% at tt, 54.4% at ss, 41.7% at ff. At ff the logic (6.9 uW) and the comparator (5.5 uW) together were more than a third of the 17.5 uW output.
4. The cheaper comparator and logic of the following revision and the extracted stage: 47.1% at ff in the whole sign-off run, which meets the row.
5. The design of the previous revision (lvt latch NMOS, RDY behind the SR latch, the decision in one NAND): 45.7% at ff in the whole sign-off run, 51.8% at tt and 56.1% at ss. At ff the loss table of that run gives 24.75 uW for the ideal stage, 7.05 uW for the logic, 3.25 uW for the comparator, 1.18 uW for the plate parasitics and 2.50 uW for the gates, drivers and kit cells, against 17.7 uW of output. The logic fires 37% of the clocks there with 17.3 pC packets. Replaying the same run's logic inputs through the netlist of the earlier revision gives 6.03 uW at 1.8 V against 5.77 uW for the present one, so the drop from attempt 4 comes from the burst pattern of this run and the comparator, not from the logic's netlist. The row holds with 0.7 points to spare.
6. The honest count of the section "Every loss at its own corner": 42.42% at ff (efficiency_035, ff). The ff Liberty adds 1.36 uW of leakage at 100 C, 15 C above the corner, and the wires 1.17 uW, which took 1.8 and 1.3 points. The row, met under the old count, misses.
7. The comparator and logic of this revision with 1/4 climbing one level at a time: 41.29% at ff (efficiency_035, ff). The level settled where the packet is 11 pC, at a fire rate of 0.58, and the logic took 9.8 uW.
8. The jump to the rated level kept on 1/4: 43.55% at ff and 50.04% at tt (efficiency_035). The logic takes 7.77 uW of dynamic and 1.18 uW of leakage power at ff, half of the output, and the row misses by 1.45 points, about 1.3 uW.

**quarter_over_third (limit 10 points).**
1. With rated code 8 on 1/4 the gain was 0.7 points (quarter_gain, tt).
2. With code 32 on 1/4 and code 32 on 1/3 it is 11.0 points (51.6% against 40.6%), which met the row, and the whole sign-off run with the extracted stage gave 10.3 points, and 10.2 points in the previous revision's whole run.
3. The honest count of the section "Every loss at its own corner": 9.91 points (quarter_gain, tt). The wiring and the logic's input nets cost 1/4 more than 1/3, because 1/4 fires more clocks for the same charge.
4. The comparator and logic of this revision, with the jump kept on 1/4: 8.98 points (quarter_gain, tt), 50.04% on 1/4 against 41.06% on 1/3. Both ratios gained from the cheaper comparator, and 1/3 gained more, because at 0.35 V its packets (21.9 pC) are larger and its fire rate lower (0.29 against 0.41). 1/3 also regulates 9.4 mV above VREF there, which raises its output power by 2.7%. The row misses by 1.0 point. The logic's cost per fired clock is what separates the two ratios, and it is the term over its budget.

## CPU time

One regulation run at ss_n40C_1v62 with a mismatch sample (vref 0.35, sample 1) took 53 s for the trim search and 303 s for the 14 us transient, so about 6 CPU minutes against the 2 minutes the plan allows for one closed-loop transient. The whole `signoff run` took 33 minutes on 8 cores and 253 CPU minutes (15207 s user), above the 30-minute aim and under the 60-minute limit. Both were measured on this machine during the first whole run.

The whole `signoff run signoff/fr_power_stage.toml` (DRC, LVS, extraction, stage_load at three corners and three VREF, and both planted faults) took 3 minutes 2 s on this machine and 6.2 CPU minutes (358 s user, 14 s system), of which the DRC took 134 s on one thread. The machine was shared with other runs at the time. One stage_load run takes about 8 s. One efficiency_055 run at tt took 405 CPU seconds with the extracted stage and 371 s with the schematic.

The whole `signoff run signoff/funnel_rail.toml` with the drawn stage extracted, the burst rule of this revision and the second comparator took 40 minutes on 7 cores and 259 CPU minutes. The times below are the wall time of each run from its folder's first and last file, which is close to its CPU time because every ngspice run uses one thread. The machine was shared by up to three other jobs during the run.

| bench | runs | total | longest run |
|---|---|---|---|
| regulation (trim search and transient) | 36 | 185 min | 6.6 min |
| efficiency_055 | 3 | 16.8 min | 6.7 min |
| line_load_step | 3 | 13.7 min | 4.9 min |
| efficiency_035 | 3 | 13.6 min | 5.1 min |
| noload | 3 | 11.4 min | 4.2 min |
| quarter_gain (two processes in turn) | 1 | 10.3 min | 10.3 min |
| startup | 3 | 10.2 min | 3.5 min |
| peak_efficiency | 1 | 4.3 min | 4.3 min |
| fr_power_stage sign-off (DRC, LVS, extraction, nine stage_load runs, two faults) | 1 | 3 min wall, 6 CPU min | DRC 2 min |

A regulation run at ss still takes up to 6.6 minutes against the 2 CPU minutes that the plan allows, so the whole run stays near 40 minutes, under the 45-minute limit and above the 30-minute aim.

The whole `.ci/run` of the present design on a clean clone with an empty HOME took 31 minutes 51 s of wall time and 222 CPU minutes on 8 cores, of which the converter's sign-off took 29.6 minutes and the drawn stage's 2.8 minutes (DRC 86 s, LVS 12 s, extraction 10 s, nine stage_load runs 28 s, two planted faults 32 s). The times below run from the birth of each run's log to the last file it wrote, with one ngspice thread a run.

| bench | runs | total | longest run |
|---|---|---|---|
| regulation (trim search and transient) | 36 | 178.1 min | 5.5 min (tt, 1.0 V) |
| efficiency_035 | 3 | 9.2 min | 3.2 min (ss) |
| efficiency_055 | 3 | 9.1 min | 3.4 min (ff) |
| startup | 3 | 7.6 min | 2.6 min (ff) |
| noload | 3 | 6.9 min | 2.4 min (1.0 V) |
| line_load_step | 3 | 6.2 min | 2.2 min (tt) |
| quarter_gain (two processes in turn) | 1 | 6.0 min | 6.0 min |
| peak_efficiency | 1 | 3.2 min | 3.2 min |

The regulation runs take four fifths of the CPU time, and a run still takes up to 5.5 minutes against the plan's 2. The run sits near the 30-minute aim when the machine has nothing else to do.


The whole `.ci/run` of this revision on a clean clone with an empty HOME took 33 minutes 49 s of wall time and 235 CPU minutes on 8 cores. The converter's sign-off took 30.1 minutes, the drawn stage's 3 minutes (DRC 86 s, LVS 10 s, extraction 8 s, nine stage_load runs 25 s, three planted faults 48 s), and the build, with the logic's flow (about 65 s), the unit tests and the logic tests, the rest. An earlier whole run of the same design, on a machine shared with a two-thread model sweep, took 37 minutes 43 s and 258 CPU minutes and gave the same figures to the last digit. The times below come from the later run, from the birth of each run's log to the last file it wrote, with one ngspice thread a run.

| bench | runs | total | longest run |
|---|---|---|---|
| regulation (trim search and transient) | 36 | 163.6 min | 5.3 min (ff, 0.55 V) |
| efficiency_055 | 3 | 11.5 min | 4.4 min (ff) |
| startup | 3 | 10.7 min | 3.9 min (ss) |
| efficiency_035 | 3 | 10.6 min | 4.0 min (tt) |
| noload | 3 | 9.4 min | 3.6 min (1.0 V) |
| quarter_gain (two processes in turn) | 1 | 7.3 min | 7.3 min |
| line_load_step | 3 | 7.0 min | 2.4 min (ff) |
| model_agreement (two processes at once, so about 1.5 times this in CPU) | 1 | 4.1 min | 4.1 min |
| peak_efficiency | 1 | 3.6 min | 3.6 min |
| logic_bench | 1 | 0.3 min | 0.3 min |
| logic_reset, flow (timing of the routed netlist) | 1 each | under 0.1 min | under 0.1 min |

The regulation runs still take about 70% of the CPU time, and the whole run stays above the 30-minute aim and under the 45-minute limit.

The whole `.ci/run` of this revision on a clean clone with an empty HOME (commit 9244beb) ended with exit 0 after 67 minutes 38 s of wall time. The converter's sign-off gave SIGNOFF OPEN with the three rows of the pending list, its spec group taking 3755 s, and the drawn stage's gave SIGNOFF PASS. The machine was shared during the whole run with the transistor load sweep (six ngspice runs), the datasheet plots (two) and the weak-corner light-load runs (two), all at the lowest priority, so the load was 10 to 13 on 8 cores and the time says nothing of the 30-minute aim or the 45-minute limit. The benches that CI runs are the same ones as in the previous revision, whose whole run took 33 minutes 49 s alone.

## Model

The real-number model (`model/fr_analog.sv`, with `model/funnel_rail.sv` around the real `rtl/fr_control.sv`) runs in Icarus. It holds VOUT on the 1 nF domain and steps it every 0.5 ns. Each closed phase is named from the gate vector, and it moves the current `share x phases x G(code) x (ratio x VIN - VOUT)` into the domain, where G is the stage's conductance at the last throttle code seen on S1 or S2, interpolated in VIN between the supplies at which it was measured, and share is the phase's part of the output charge of a whole cycle (1/4: 1/4, 1/4 and 1/2; 1/3: 1/3 and 2/3; 1/2: 1/4 each; 2/3: 2/3 and 1/3). VIN supplies the ratio times the output charge, the plate charge `C_plate x VOUT` once per cycle and the idle current, and every clock, decision change, fired phase and gate line that closes draws its energy. The comparator decides at each rising edge of CLK against VREF plus its offset, the DAC code times its step and, while EN is high, the hysteresis on the side of the last decision. LOW changes the decision delay (`cmp_delay`) after the edge, the strobe of the decision (BELOW to fire, ABOVE to idle) rises `cmp_strobe_lead` ahead of it (0.3 ns by default, which the comparator's block run is to give), and both strobes fall `cmp_strobe_fall` (0.2 ns) after CLK falls.

The parameters come from block runs at the run's own corner (`benches/model_blocks.py`), written as `name value` lines and read through `+fr_params=FILE`. Without the plusarg the model uses the tt values below.

| block run | deck | parameters |
|---|---|---|
| stage open loop through its drivers, VOUT held at 0.35 V (1/4), 0.55 V (1/3, 1/2) or 1.0 V (2/3), or 50 mV under the ratio's no-load output where that is lower, two cycles to settle and three measured, every code from the light-load level up, at the run's supply and, for `make model-sweep`, also at the other two of 1.62, 1.8 and 1.98 V | benches/model_stage.sp | conductance per ratio, code and supply, plate capacitance per ratio at the run's supply (input charge beyond the ideal ratio's, per cycle and per volt of VOUT) |
| comparator with its clock buffer, receivers and CMP buffer at 0.55 V, thresholds bisected to 0.03 mV | benches/model_comparator.sp | offset, DAC step (code 16), hysteresis, decision delay at 1 mV overdrive, energy per clock and per decision change with HYST low and high, kit cells' energy |
| one 50 ns pulse on each gate line through its kit buffer and driver onto the stage | benches/model_gates.sp | energy per closed interval of each of the 25 lines, idle current |
| OpenSTA replay of the synthesised logic on an idle, an always-fired and an alternating decision (`logic_replay.replay_power`) | benches/model_blocks.py | logic energy per clock, per fired phase and per decision change |

The tt values, from `make model-sweep` (benches/review.toml model_parameters at tt_27C_1v80, stage extracted, other blocks from their schematics):

| parameter | tt value |
|---|---|
| DAC step, offset, hysteresis | 1.2881 mV, 0.016 mV, 2.578 mV |
| decision delay at 1 mV | 5.35 ns |
| comparator energy per clock, HYST low / high | 0.228 / 0.253 pJ |
| kit cells per clock, per decision change | 0.058 / 0.021 pJ |
| logic per clock, per fired phase, per decision change | 0.095 / 0.631 / 0.224 pJ |
| gate line per closed interval | 0.094 pJ (S1 weight 1) to 0.200 pJ (S6P) |
| plate capacitance 1/4, 1/3, 1/2, 2/3 | 2.61, 2.57, 1.63, 1.31 pF per cycle |
| conductance at the light-load / rated / strongest code, 1/4 | 0.401 / 1.592 / 1.710 mS (codes 3, 32, 63) |
| same, 1/3 | 0.233 / 1.520 / 1.974 mS (codes 3, 24, 63) |
| same, 1/2 | 0.098 / 0.596 / 1.987 mS (codes 2, 12, 63) |
| same, 2/3 | 0.209 / 0.977 / 2.033 mS (codes 3, 16, 63) |

A conductance at another supply is named with the supply as the corners write it (`conductance_third_3_at_1v98`). The model interpolates linearly in VIN between the tables of a ratio and holds the nearest table outside them. Between supplies the packet therefore follows the switches' overdrive as well as the headroom, while at one supply it still follows the headroom alone as VOUT moves. The energies are scaled with the square of VIN from the 1.8 V of the block runs. The tt tables at 1.62 and 1.98 V come from the same deck on the extracted stage, run at those supplies with the tt models at 27 C (1/3 at 1.62 V is held at 0.49 V).

### Agreement with the transistors

`benches/model_agreement.py` (bench model_agreement, row model_agreement) makes the block runs of 1/2 at the run's corner, runs the model at 0.55 V and 50 uA on 1/2 at 1.8 V from VOUT = 0.55 V over 2 to 42 us, and runs the macro at the same point (`benches/model_agreement.sp`, efficiency_055's harness and window of 2 to 10 us over whole bursts, logic power from the gate-level replay). At tt_27C_1v80 (`signoff sim signoff/funnel_rail.toml model_agreement --corner tt_27C_1v80 --out build/fidelity/agreement`, stage extracted, other blocks schematic) the model gives 48.061% and the transistors 47.320%, so error_pts is 0.741 against the specification's 4 points. The mean VOUT is 549.31 mV in the model and 549.34 mV on the transistors, and the fire rate 0.663 against 0.686. The conductance tables at other supplies leave the model's figure as it was, because the bench measures 1/2 at the run's own supply only, and the model built before that change gives the same 48.061% from the same parameter file. An earlier run of the bench gave 48.843% and 48.374% (error_pts 0.469), before the logic's power came from the routed netlist with its net loads. The macro runs in a thread beside the block runs, so two ngspice processes run at once. The bench took 4 min 52 s of wall time and 7.8 CPU minutes on a shared machine, and 3 min 9 s and 5.6 CPU minutes in an earlier run on a quieter one, against the 6 minutes aimed at. The macro's transient is the longest part, at about 3 CPU minutes.

### Loss terms against the loss table

The model at tt with the parameters above, run over 2 to 42 us from VOUT = VREF, against the loss table of the present design (extracted stage), uW:

| term | 0.55 V, 100 uA, 1/2, table | model | 0.35 V, 50 uA, 1/4, table | model |
|---|---|---|---|---|
| ideal stage | 90.00 | 90.12 | 22.50 | 22.46 |
| plate parasitics | 1.03 | 1.59 | 1.58 | 2.52 |
| stage leakage | 0.02 | 0.00 | 0.01 | 0.00 |
| gate charge and drivers | 1.17 | 1.40 | 1.70 | 1.93 |
| kit cells | 0.87 | 0.63 | 0.79 | 0.53 |
| comparator | 2.40 | 2.28 | 2.11 | 2.12 |
| logic | 3.91 | 5.06 | 6.19 | 4.39 |
| input | 99.86 | 101.07 | 33.92 | 33.95 |
| efficiency | 55.03% | 54.45% | 51.77% | 51.58% |

The model is 0.58 points low at 0.55 V and 100 uA and 0.19 points low at 0.35 V and 50 uA. The totals agree better than the terms. The plate term of the model is the whole input charge beyond the ideal ratio's in the open-loop stage, so it also holds the junction and shoot-through charge that the table's plate estimate leaves out, and the table's gate charge is itself an estimate from gate area. The logic's three patterns never move the throttle level, so the model misses the level register's clocking when the burst rule climbs and falls (0.35 V on 1/4) and counts too much where the level holds (0.55 V on 1/2).

### Efficiency against load

Model, tt parameters, 1.8 V, 5 to 85 us from VOUT = VREF (`make model-sweep`, build/model/efficiency_load.csv). A star marks a point whose mean VOUT is more than 8 mV from VREF.

| VOUT | ratio | 1 uA | 2 uA | 5 uA | 10 uA | 20 uA | 50 uA | 100 uA |
|---|---|---|---|---|---|---|---|---|
| 0.35 V | 1/4 | 8.4% | 13.9% | 22.6% | 33.7% | 43.8% | 50.2% | 60.0% |
| 0.35 V | 1/3 | 8.4% | 13.7% | 22.0% | 28.9% | 40.8%* | 47.4%* | 45.9% |
| 0.35 V | 1/2 | 7.9% | 12.4% | 18.9% | 23.7% | 30.3% | 34.5%* | 34.2% |
| 0.35 V | 2/3 | 8.6%* | 12.2%* | 18.2%* | 21.8% | 24.1% | 27.2%* | 29.4%* |
| 0.55 V | 1/3 | 12.1% | 19.3% | 29.9% | 36.9% | 39.9% | 57.0% | 63.5% |
| 0.55 V | 1/2 | 12.0% | 18.6% | 27.8% | 39.6% | 46.9% | 48.0% | 54.1% |
| 0.55 V | 2/3 | 12.0% | 18.6% | 27.6% | 32.9% | 36.2% | 42.0%* | 44.5%* |
| 1.00 V | 2/3 | 19.9% | 29.3% | 41.1% | 50.9% | 64.1%* | 65.4% | 71.9% |

At light load the logic's and the comparator's energy per clock dominates, so efficiency falls with load on every ratio. Below 20 uA the light-load packet overshoots on the ratios with the most headroom. At the datasheet's points the model gives 50.2% at 0.35 V and 50 uA on 1/4, 54.1% at 0.55 V and 100 uA on 1/2 and 71.9% at 1.0 V and 100 uA on 2/3. These figures count the logic's energy from the routed netlist and the receivers' loads of the macro's netlist, which lowered them by 0.3 to 1.2 points against the first sweep. On 1/3 at 1.8 V the model reaches 0.55 V at 100 uA with 63.5%, where the datasheet's 1/2 gives 54.1%, because the ratio's no-load output (0.6 V) is closer to VOUT. The specification's table sets 1/2 at 1.8 V, and the transistors have not been run on 1/3 at 1.8 V and 100 uA, so this stays a finding of the model.

### Output range of each ratio

Model, tt parameters with the stage measured at each supply, 5 to 85 us from VOUT = VREF, VREF from 0.35 to 1.0 V in 50 mV steps (`python3 benches/model_sweep.py` on the model's default tables, build/model/ratio_range.csv). Before the stage was measured at each supply, 2/3 regulated from 0.50 to 1.00 V at 1.62 V, and at 0.75 V and from 0.85 to 1.00 V at 1.98 V, and the other rows were the same. A ratio regulates at a VREF when the mean VOUT is within 8 mV at 5 uA and at the rated load (50 uA below 0.45 V, 100 uA above).

| VIN | ratio | regulates at 5 uA and rated load | misses inside that span |
|---|---|---|---|
| 1.62 V | 1/4 | 0.35 V | none |
| 1.62 V | 1/3 | 0.35 to 0.45 V | none |
| 1.62 V | 1/2 | 0.35 to 0.75 V | none |
| 1.62 V | 2/3 | 0.45 to 0.85 V, 0.95 to 1.00 V | +8.3 mV at 0.9 V, 5 uA |
| 1.8 V | 1/4 | 0.35 to 0.40 V | none |
| 1.8 V | 1/3 | 0.40 to 0.55 V | none |
| 1.8 V | 1/2 | 0.40 to 0.85 V | none |
| 1.8 V | 2/3 | 0.65 to 1.00 V | none |
| 1.98 V | 1/4 | 0.35 to 0.40 V | none |
| 1.98 V | 1/3 | 0.45 to 0.60 V | none |
| 1.98 V | 1/2 | 0.45 to 0.90 V | none |
| 1.98 V | 2/3 | 0.85 to 1.00 V | none |

The bottom of each span is set by the light-load packet, which overshoots by more than 8 mV where the headroom is large, and the top by the strongest code, which can no longer carry the rated load. The datasheet's ratio table lies inside these spans at every supply: 0.35 V on 1/4, 0.55 V on 1/2 at 1.62 and 1.8 V and on 1/3 at 1.98 V, and 1.0 V on 2/3.

### A stage fault seen by the model

The circuit fault `tests/faults/narrow_s10.patch` draws the mid-rail switch S10 at W 4 um, the width of one of its four fingers, in place of 16 um. The schematic and the layout carry the same width, so LVS and DRC still pass on the patched copy, and only the stage's figures show the slip. S10 closes on 1/4 alone, in phase 2, so the narrow switch weakens the stage on 1/4 while the other ratios keep their conductance (1/3 at code 63 gives 1.9738 mS clean and 1.9735 mS with the fault).

| figure | run and view | clean | patched copy, S10 at 4 um |
|---|---|---|---|
| stage_load headroom, 0.35 V, ss_n40C_1v62 | `signoff sim signoff/fr_power_stage.toml stage_load --corner ss_n40C_1v62 --at vref=0.35` after `make layout`, extracted stage | 10.8 mV | -23.7 mV |
| same, tt_27C_1v80 | same run at tt_27C_1v80, extracted stage | 61.5 mV | 54.4 mV |
| 1/4 conductance at codes 32 and 63 | `signoff sim benches/review.toml model_parameters --corner tt_27C_1v80`, extracted stage | 1.592 / 1.710 mS | 1.403 / 1.474 mS |
| 1/4 plate capacitance | same run | 2.61 pF | 3.16 pF |
| efficiency, 0.35 V, 50 uA, 1/4, 1.8 V | model on the parameters above, fr_model_tb at the point and window of `make model-sweep` (5 to 85 us from VOUT = VREF) | 51.44% | 50.29% |
| mean VOUT at the same point | same model run | 350.3 mV | 348.8 mV |

The faults check (`signoff run signoff/fr_power_stage.toml --only faults`) catches the slip through stage_rated_load at ss_n40C_1v62 and 0.35 V with the same -23.7 mV. In the model the input power rises from 34.05 to 34.68 uW, almost all of it in the plate term (2.54 to 3.14 uW), which holds the whole input charge beyond the ideal ratio's in the open-loop stage. The lower conductance shows as a fire rate of 0.600 against 0.584.

### Light load

At 5 uA the packet of the light-load code is near the comparator's 5.2 mV band on 1 nF, so the model must get both the packet and the number of phases in a burst right. The model's charge per fired phase, taken as the load over the fire rate over 5 to 45 us from VOUT = VREF with the tt parameters, is listed below against the regulation bench on the transistors (`signoff sim signoff/funnel_rail.toml regulation --corner C --at vref=V --samples 0`, nominal die). The 1/4 and 1/2 figures were run again for this comparison at tt_27C_1v80 (`--out build/fidelity/reg035` and `build/fidelity/reg055`, stage extracted, other blocks schematic, hysteresis in the comparator), and the others come from the Logic section's tables. `make model-packets` runs these points with a probe beside `model/fr_model_tb.sv` (`tests/model/fr_packet_probe.sv`), which prints the fire rate, the mean VOUT, the mean packet of each phase and code and the number of bursts of each length. The model before the change was run with the same probe.

| point | model before | model after | bursts in the model after | transistors |
|---|---|---|---|---|
| 1/4, 0.35 V, 1.8 V | 4.76 pC, +0.38 mV | 4.76 pC, +0.38 mV | phases 1 and 2 (3.65 and 3.54 pC), then phase 3 alone (7.2 pC) | 5.42 pC, +1.85 mV (tt, extracted stage), earlier 4.6 pC, -1.2 mV (tt, schematic) |
| 1/2, 0.55 V, 1.8 V | 4.17 pC, +0.59 mV | 4.17 pC, +0.59 mV | two phases of 4.1 pC | 3.91 pC, +0.67 mV (tt, extracted stage), earlier 4.0 pC, -0.7 mV (tt, schematic) |
| 2/3, 1.0 V, 1.8 V | 5.00 pC, +1.29 mV | 5.00 pC, +1.29 mV | phases 1 and 2 (6.6 and 3.4 pC) | 4.8 pC, +0.5 mV (tt, extracted stage) |
| 1/3, 0.55 V, 1.98 V | 10.52 pC, +7.21 mV | 5.27 pC, +1.53 mV | phases 1 and 2 (3.5 and 6.7 pC) | 4.8 pC, +0.9 mV (ff_85C_1v98, schematic) |

At 1.8 V the model follows the transistors within 7% on 1/2 and 2/3 and gives 12% less than the new run on 1/4. The bench's light-load window of 1.5 to 7 us holds only three to six fired periods at this load, so one period more or less moves its packet by a fifth or more, and the earlier schematic run of 1/4 gave 4% less than the model. The transistors' packets are under the band too, so a burst holds two phases wherever one phase falls short of it, and each such burst jumps the level to the rated level at its second fired period. No light-load phase runs at that level, because the level falls back to the light-load level in the idle clocks before the next burst. The level of 9 on 1/4 and 7 on 1/2 that the logic bench prints at the end of its 5 uA window is a level a few clocks after such a jump.

The packet that was wrong is that of 1/3 at 1.98 V. The stage had been measured at 1.8 V only, and the model scaled its conductance with the headroom alone. The open-loop stage (`benches/model_stage.sp` on the extracted stage at tt, 27 C) gives the conductances below. At the light-load codes the switches' overdrive grows with VIN, so the conductance grows with it.

| ratio, VOUT held | code | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|---|
| 1/4, 0.35 V | 3 | 0.311 mS | 0.401 mS | 0.458 mS |
| 1/4, 0.35 V | 32 | 1.474 mS | 1.592 mS | 1.638 mS |
| 1/3, 0.55 V (0.49 V at 1.62 V) | 3 | 0.170 mS | 0.233 mS | 0.394 mS |
| 1/3, 0.55 V (0.49 V at 1.62 V) | 24 | 1.182 mS | 1.520 mS | 1.713 mS |
| 1/2, 0.55 V | 2 | 0.079 mS | 0.098 mS | 0.114 mS |
| 2/3, 1.0 V | 3 | 0.143 mS | 0.209 mS | 0.241 mS |

With the 1.8 V table the model gave 2.1 pC in phase 1 of 1/3 at 1.98 V and 4.1 pC in phase 2. A burst of the two left VOUT under the upper threshold, so it reached a third phase at the rated level (12.4 pC), and the next burst began with a phase 2 of 24.5 pC. This is the pattern that attempt 5 of the burst rule showed on the transistors, and it put the mean 7.2 mV high. With the conductance measured at each supply, phases 1 and 2 give 3.5 and 6.7 pC and every burst ends after them.

The model still keeps no charge in the flying capacitors. Each phase that does not use the throttle takes the code of the throttled phase before it, so the charge that a burst leaves in the capacitors comes back in the next burst at the right code, and only the drift of VOUT between the two phases changes its size. No transistor run of 1/3 at tt and 1.98 V exists, so the 1/3 row compares with ff.

After the change `make model-test` passes its 16 checks, and the logic bench (`signoff sim signoff/funnel_rail.toml logic_bench --corner tt_27C_1v80 --out build/fidelity/logic_bench`) gives 44 checks and 0 failures with the climb check of the Logic section. Before it the same bench gave 3 failures: 1/3 at 5 uA sat +7.11 mV from VREF, and the climb check failed on 1/4 and 1/2. `python3 -m pytest -q tests` gives 91 passed and 1 failed, and the failure (`test_idle_clock_is_near_the_clock_gates_and_below_busy`, 0.754 uW of idle replay power against 1.16 uW within a factor of 1.5) is the same on the commit before this change.

### Design failures

**The model stopped at its first parameter.** Icarus 13 compiles a `case` on a string but fails at run time with an operand width mismatch, so the parameter names are matched with an `if` chain.

**The first comparator block run took five minutes.** Fifty bisection runs at a 0.1 ns largest step cost 2.6 s each. A 1 ns step made it fast but moved the offset by 1 mV and halved the hysteresis. The run now bisects three thresholds (offset, code 16, and the threshold after a low VOUT with HYST high) to 0.03 mV around their expected values at a 0.2 ns step, which gives 1.2881 mV and 2.578 mV against 1.2866 and 2.617 mV from the ten-step bisection of all five at 0.1 ns.

**Light loads left no whole cycle in the window.** On 2/3 at 0.35 V and 1 uA a burst came less than once in 80 us. Because the model stores no charge in the flying capacitors, its testbench takes the plain window where whole cycles cover less than a quarter of it.

**Conductance tables from a parameter file never replaced the defaults.** Icarus 13 returns 4 for `len()` of an element of a string array, so the test that drops a ratio's default codes once the file names that ratio never matched. The file's codes overwrote the defaults of the same codes, and every block run measures the same codes, so no figure moved. The tables at other supplies made it matter, and the test now builds the prefix as a string of its own.

## Benches outside sign-off

The benches that record design figures outside sign-off are short decks that `signoff sim` runs from `benches/review.toml` at its named corners, so the kit's models, temperature and supply come from the corner and no deck names the kit's install folder. Each make target writes its own folder under build/bench_runs. These decks replaced a generator of the stage and driver decks (benches/stage_benches.py) and two shell scripts that rewrote a deck's corner lines (benches/stage_run.sh with benches/stage_ron.sh, and benches/comparator.sh). The table lists the new benches.

| target | deck | view | what it prints |
|---|---|---|---|
| `make ron` | benches/stage_ron.sp | schematic switch network | throttle segments at VIN, ground switches at VSS, the other switches and pairs against node voltage, off-state leakage in six plate states |
| `make driver` | benches/driver.sp | schematic drivers and switch gates | delays, dead time, edges, energy and leakage of each of the 25 drivers |
| `make open-loop` | benches/stage_open_loop.sp | schematic stage | VOUT, output impedance and energy per cycle at code 63 on each ratio, then the charge of one cycle at codes 63 and 1 |
| `make comparator` | benches/comparator.sp, benches/comparator_trim.sp, benches/comparator_range.sp | schematic comparator | thresholds, DAC step, hysteresis, decision time and power at three common modes, then eight mismatch samples, then the input range |

### Load step, load range and weak-corner light load of this revision

`make step-sweep` moves the 5 to 100 uA step of line_load_step over eight times across a clock period and a burst, on the nominal die, whose trim search with VOUT held 0.6 mV above VREF gives code 0 (regulation at tt_27C_1v80, 0.55 V, `--samples 0`), so the die is trimmed as the product trims it. Stage extracted, other blocks schematic:

| step at | ss_n40C_1v62 (1/2) | ff_85C_1v98 (1/3) |
|---|---|---|
| 4.0000 us | 25.62 mV | 22.10 mV |
| 4.1406 us | 25.08 mV | 23.38 mV |
| 4.2812 us | 24.36 mV | 23.48 mV |
| 4.4219 us | 22.89 mV | 24.52 mV |
| 4.5625 us | 23.16 mV | 27.47 mV |
| 4.7031 us | 22.73 mV | 26.14 mV |
| 4.8438 us | 21.77 mV | 23.89 mV |
| 4.9844 us | 20.75 mV | 23.13 mV |
| worst | 25.62 mV | 27.47 mV |

Both corners are within the 28 mV aim, where the previous revision gave 29.99 and 29.56 mV on an untrimmed die. line_load_step at the three corners gave 23.54 mV at ss, 25.40 mV at tt and 23.40 mV at ff in single runs of the same design (`signoff sim signoff/funnel_rail.toml line_load_step --corner C`).

`make weak-light` runs the regulation bench at ss_n40C_1v62 and 1.0 V on eight mismatch dies, each trimmed by the product's search at 27 C and 1.8 V (stage extracted, other blocks schematic):

| die | trim code | mean at 5 uA | light-load packet | mean at 100 uA |
|---|---|---|---|---|
| 1 | 9 | +0.58 mV | 2.27 pC | -0.05 mV |
| 2 | 7 | +0.97 mV | 2.27 pC | +0.80 mV |
| 3 | -3 | +1.01 mV | 2.27 pC | +0.94 mV |
| 4 | -5 | +5.05 mV | 2.19 pC | +4.26 mV |
| 5 | 0 | +0.05 mV | 2.27 pC | -0.39 mV |
| 6 | 3 | +2.06 mV | 2.13 pC | +1.03 mV |
| 7 | -2 | -1.93 mV | 2.34 pC | -6.49 mV |
| 8 | 0 | +0.48 mV | 2.34 pC | -0.39 mV |

Every die holds within 5.05 mV of VREF at 5 uA, inside the 6 mV aim, and the light-load packet of 2.1 to 2.3 pC stays under the band without a rated phase, because 2/3 climbs one level at a time. Die 7 sits 6.49 mV low at rated load, inside the 8 mV limit and outside the 6 mV aim.

The transistor half of `make load-sweep` (`benches/load_point.sp` through `signoff sim benches/review.toml load_point`, stage extracted, nominal die) was not finished in this revision. Its first run stopped at the first point that printed its mean only in the post script's log, which the runner did not read, and at 1 uA on 2/3 at tt a window of 20 us held fewer than two bursts. The runner now reads both logs, lists a point without a mean as a miss and carries on, and a point at 1 uA runs for 40.5 us. The points that finished, at tt_27C_1v80:

| ratio, VREF | 1 uA | a quarter of rated | a half | three quarters |
|---|---|---|---|---|
| 1/4, 0.35 V (rated 50 uA) | +0.81 mV, 3.0 pC (first run, 20 us window) | +4.59 mV, 9.6 pC | +3.34 mV, 12.3 pC | +2.71 mV, 14.3 pC |
| 1/2, 0.55 V (rated 100 uA) | +0.63 mV, 6.2 pC | +6.31 mV, 14.6 pC | +2.95 mV, 16.7 pC | +0.82 mV, 20.9 pC |
| 2/3, 1.0 V (rated 100 uA) | no mean in 20 us, not finished at 40.5 us | +0.24 mV, 6.9 pC | +0.53 mV, 11.1 pC | not finished |

1/2 at 25 uA sits +6.31 mV from VREF, over the 6 mV aim and inside the 8 mV limit. It is the case of review finding D11: bursts of one or two 14.6 pC phases at a level above the light-load level leave the mean about half a packet above the upper threshold. The model gave +5.7 mV at the same point. The ff points and 1/3 were not run to the end, so the sweep stays open.

### Bench faults of this revision

**The trim search stopped at its first trial edge.** `alter @vtrim$&b[pwl]` read `$&b[` as an index into a vector, and a vector inside alter's list is not expanded either, so ngspice printed an error for every pin and the search ran on with TRIM at 0. The regulation bench failed on the error lines, as it must. Each pin now has its own alter line with scalar levels.

**The cosimulation smoke test kept the expectation of a rule that was dropped.** Its expected words were changed for a 1/4 without the jump and not changed back when the jump returned, so the first whole `.ci/run` of this revision stopped in `make cosim-smoke`. The words now follow the rule in place, and `make unit-test` is run before a whole run.

**The load sweep read only the deck's log.** The load point prints its mean from the post script, whose log the runner did not read, so the first transistor sweep stopped at its first point with a mean. The runner now reads both logs, and a test covers it.

**The datasheet plots stopped on a review row.** `make datasheet-plots` builds the comparator's trim runs through `signoff sim`, which exits non-zero when that bench's own review row misses (3.67 mV against 3 mV at ss), so make stopped before the model sweep and the plots. The plots of this datasheet were not redrawn.

### Figures against the old benches

**On-resistance.** `make ron` gives every resistance and every leakage entry of the old `make ron` unchanged at tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98, for example 331, 432 and 295 ohm for all of S1 at VIN, and 116, 209 and 101 ohm for S3N at 0.55 V. The throttle weights are within 4% of binary at tt and ss and within 10% at ff, where the weight-32 segment reads 0.900 (the note on the throttle segments above says 9%).

**Drivers.** `make driver` gives the old delays, edges and leakage of every driver at all three corners. Its new column is the energy of one on and off cycle, taken as the charge from the driver's own supply times VIN less its leakage.

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| dead time (old) | 1.674 ns (1.674) | 2.563 ns (2.563) | 1.189 ns (1.189) |
| turn-on delay | 2.047 to 2.126 ns | 3.143 to 3.255 ns | 1.498 to 1.575 ns |
| latest turn-off | 0.373 ns | 0.579 ns | 0.309 ns |
| slowest edge (old) | 0.253 ns (0.253) | 0.358 ns (0.358) | 0.252 ns (0.252) |
| energy of one cycle, least to most (G3P) | 81 to 267 fJ | 68 to 201 fJ | 100 to 346 fJ |
| energy of all 25 drivers | 2.90 pJ | 2.36 pJ | 3.61 pJ |
| all drivers at rest (old) | 1.97 nA (2) | 0.20 nA (0.2) | 19.18 nA (19.2) |

**Open-loop stage.** `make open-loop` (schematic stage, ideal gate timing) against the old benches/stage_open_loop.sp at code 63. It now also runs ratio 1/3.

| ratio | figure | tt_27C_1v80 new (old) | ss_n40C_1v62 new (old) | ff_85C_1v98 new (old) |
|---|---|---|---|---|
| 1/4 | VOUT at 50 uA | 419.9 mV (419.9) | 371.0 mV (368.7) | 462.8 mV (466.1) |
| 1/4 | output impedance | 601 ohm (602) | 680 ohm (725) | 644 ohm (579) |
| 1/2 | output impedance | 658 ohm (660) | 1377 ohm (1380) | 547 ohm (518) |
| 2/3 | output impedance | 458 ohm (459) | 543 ohm (565) | 456 ohm (426) |
| 1/4 | efficiency of the stage | 92.4% (92.5) | 90.7% (90.3) | 85.1% (85.8) |
| 1/4 | gate energy per cycle | 0.357 pJ (0.711) | 0.272 pJ (0.495) | 0.460 pJ (0.926) |
| 1/4 | one cycle at code 63, charge per phase | 28.47, -1.18, 22.27 pC (28.47, -1.19, 22.26) | 14.35, -0.21, 12.57 pC (13.42, -0.13, 12.12) | 38.14, -1.67, 29.47 pC (42.24, -2.19, 31.30) |
| 1/2 | one cycle at code 1, charge per phase | 2.47, 5.02, 2.49, 7.54 pC (2.47, 5.01, 2.48, 7.54) | 1.23, 4.12, 1.25, 7.29 pC (1.23, 3.92, 1.24, 6.82) | 3.96, 5.91, 3.98, 7.91 pC (3.95, 6.07, 3.98, 8.28) |

At tt every figure but the gate energy and the bottom-plate estimate is within 0.5% of the old one. At ss and ff the output impedance moves by 4 to 11%, because the old script swapped only the transistor section of the kit's library and ran both corners with typical resistors and capacitors, while the review corners set the MIM capacitors high at ss and low at ff. The 1/4 impedance follows 0.25/(C f), so it falls with the larger capacitors at ss and rises with the smaller ones at ff. The impedance at ff is the difference of VOUT from its ideal value, so a 3.3 mV shift of VOUT moves it by 11%.

**Comparator.** `make comparator` (schematic, bisection to 0.08 mV as before) against the table in the comparator's section, which came from benches/comparator.sh.

| figure | tt_27C_1v80 new (old) | ss_n40C_1v62 new (old) | ff_85C_1v98 new (old) |
|---|---|---|---|
| DAC step at 0.35 / 0.55 / 1.0 V | 1.289 / 1.287 / 1.282 mV (same) | 1.252 / 1.252 / 1.247 mV (1.159 for all three) | 1.260 / 1.253 / 1.246 mV (1.402 / 1.397 / 1.387) |
| DAC step spread | 0.57% (0.57%) | 0.39% (0.00%) | 1.17% (1.05%) |
| hysteresis H, after LOW high / low | +2.58 / -2.66 mV (same) | +2.50 / -2.58 mV (+2.27 / -2.34) | +2.50 / -2.58 mV (+2.81 / -2.89) |
| threshold shift with HYST low | 0.04 mV (0.04) | 0.04 mV (0.04) | 0.00 mV (0.00) |
| decision at 1 mV, 0.35 / 0.55 / 1.0 V | 6.9 / 5.3 / 4.8 ns (same) | 10.2 / 8.0 / 8.1 ns (same) | 5.6 / 4.3 / 3.5 ns (same) |
| ready margin, LOW rising / falling | 75 / 238 ps (same) | 194 / 496 ps (193 / 497) | 31 / 142 ps (32 / 142) |
| power, HYST low / high | 2.08 / 2.40 uW (same) | 1.62 / 1.89 uW (1.62 / 1.87) | 3.09 / 3.53 uW (same) |

The figures at tt and every timing and power figure are unchanged. The DAC step and the hysteresis move by up to 10% at ss and ff, for the same reason as the stage's impedance: comparator.sh ran both corners with typical capacitors. The DAC and hysteresis units are MOM capacitors and the sampling capacitors on GP and GM are MIM, whose corners move them by different amounts, so the step, a ratio of the two times VDD, follows the capacitor corner as well as the supply. With the corners as the review defines them, the two nearly cancel, and the step stays within 1.246 to 1.289 mV over the three corners, where the note on the DAC step expected 10% from the supply alone.

The eight mismatch samples (`make comparator`, comparator_trim bench, schematic, seeds 1 to 8) draw the same dies as the eight of the comparator's section, and each gets the same trim code at tt. Each sample is now trimmed on its own die at 27 C and 1.8 V, as the trim procedure says, and its threshold is then taken with that code at the corner's own temperature and supply. The old held-trim run applied the code found on the tt die to the ss die instead.

| figure | tt_27C_1v80 new (old) | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| offset before trim at 0.55 V, 27 C and 1.8 V | 6.23 mV sigma, mean -1.01 mV (6.2, -1.0) | 6.24 mV sigma | 6.27 mV sigma |
| step at 0.55 V, 27 C and 1.8 V | 1.287 to 1.289 mV (1.284 to 1.289) | 1.387 to 1.389 mV | 1.145 to 1.152 mV |
| trim codes of samples 1 to 8 | 1, 0, -1, 5, 9, 1, -4, -6 (same) | 1, 0, -1, 5, 9, 1, -4, -6 | 1, 0, -1, 6, 10, 1, -5, -7 |
| worst threshold after trim at 0.35 / 0.55 / 1.0 V | -0.66 / -0.59 / -1.60 mV (-0.70 / -0.62 / -1.56) | -0.82 / -0.59 / -2.30 mV | -1.91 / -1.60 / 1.52 mV |

Each offset and residual at tt is within 0.16 mV of the old one, which is two steps of the bisection. The bisection runs of this bench take a largest time step of 0.25 ns, which halves their CPU time, and samples 1 and 2 run with 0.1 ns as well gave thresholds within 0.16 mV of it. At ss and 1.0 V the held thresholds of 1.76 to 2.30 mV on samples 1, 4, 7 and 8 follow the present netlist's column of the held-trim table above (1.60 to 2.77 mV), and every sample stays within the 3 mV of the error budget at all three corners. At ff the same dies trim one code further on samples 4, 5, 7 and 8, because their step at 27 C and 1.8 V is 11% smaller with the low capacitors.

The range deck (`make comparator`, comparator_range bench) decides at 0 V common mode in 23.3 ns at tt and 13.9 ns at ff against the 24 and 14 ns of the comparator's section, and again gives no decision there at ss_n40C_1v62, so `make comparator` ends with that listed miss.

### Faults met on the way

**The old open-loop bench counted gate charge that came back.** It summed only the charge that each gate source gave and none that it took back, and multiplied that by VIN whatever the source's level. While a switch is on, the plates' swing pushes charge through its gate capacitance and back every cycle, so that charge was counted as spent. The new deck drives every gate from one rail at VIN through ideal 100 ohm switches that never conduct together, and takes the rail's net charge times VIN, which is what a driver pays. Counted the old way, the same run gives 0.81 pJ on 1/4 at tt against 0.357 pJ, The 0.76 pJ quoted under the power stage for an earlier netlist was counted the old way.

**The bottom-plate estimate follows the gate edges.** In phase 3 of 1/4 the bottom plate of C1 floats, and the schematic has no capacitance on it, so S7 turning off kicks it to -0.25 V at tt. How far it goes follows the shape of the gate edge, and the old bench's figures imply swings about 0.16 V smaller on C1 and 0.12 V smaller on C2. The estimate from 11 x 128.6 fF times the swing is 2.57 to 4.67 pJ per cycle against 1.88 to 3.96 pJ before. Neither is a loss figure, because the extracted stage carries the real plate capacitance and the efficiency benches take that loss from its simulated node voltages.

**Control-section vectors vanished with each analysis.** ngspice puts a vector made by `let` into the plot that is current, so a loop counter made after an `op` or `dc` is lost once the next analysis starts its own plot, and the first on-resistance sweep ended after one switch. Each loop now destroys its analysis once it has read it, so that the counters stay in the constant plot.

**The comparator's range deck named the kit.** benches/comparator_range.sp carried its own `.lib` line and the kit's standard-cell netlist, with the install folder in both. signoff dropped them, so the figures did not change, and both lines are gone.

**The load-step bench kept no waveform.** benches/line_load_step.sp now writes VOUT and VIN to line_load_step.txt in its run folder for the datasheet plot. Its figures are unchanged.

### CPU time

Each make target ran once on this machine with two ngspice runs at a time, sharing it with other jobs.

| target | wall time | CPU time |
|---|---|---|
| `make ron` | 1.6 s | 2.4 s |
| `make driver` | 2.5 min | 3.7 min |
| `make open-loop` | 52 s | 1.7 min |
| `make comparator` | 42 min | 74 min, of which 24 mismatch runs take about 48 min and the three corner runs about 25 min |
| `make datasheet-plots`, its two runs at tt | 5.2 min | 9.4 min |
| `make datasheet-plots`, the plots alone | 2 s | 2 s |
