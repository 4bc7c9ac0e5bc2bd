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

## Comparator

fr_comparator is a StrongARM latch on a native nfet_03v3_nvt pair. Both inputs are sampled onto about 1.09 pF (GP and GM) while CLK is low, and the decision is taken at the rising edge. The offset DAC and the hysteresis are MOM units (cap_vpp_01p8x01p8_m1m2_noshield, 0.78 fF) on GP and GM, whose plates are pulled from VDD to VSS by a rail after the sampling switches open, so the step is a capacitor ratio times VDD. A NOR latch holds the decision in LOW until the next edge, and RDY rises when the latch has decided.

| port | direction | function |
|---|---|---|
| INP, INM | analog input | VOUT and VREF |
| CLK | input | decides at the rising edge |
| D0 to D6 | input | offset code, two's complement, a positive code raises the threshold |
| HYST | input | high: threshold VREF + H while LOW is high and VREF - H while LOW is low |
| LOW | output | high when INP was below the threshold at the last decision |
| RDY | output | high once the latch has decided, low while CLK is low |
| VDD, VSS | supply | VIN and ground |

The macro ties HYST to the buffered EN pin, so the trim search (EN low) sees the offset code alone, and the logic drives D0 to D6 with the sign-extended TRIM.

Figures from `make comparator` (benches/comparator.sh around benches/comparator.sp), schematic. Each threshold is V(INP) - VREF found by bisection to 0.08 mV in runs of two clock periods, and the step is the difference between codes 16 and -16 over 32. Power is the average of the comparator's own supply over 8 whole periods at 0.55 V and code 0, with the input stepping 10 mV either side of the threshold so that LOW toggles in every period.

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_85C_1v98 |
|---|---|---|---|
| DAC step at 0.35 / 0.55 / 1.0 V | 1.289 / 1.289 / 1.284 mV | 1.164 / 1.164 / 1.159 mV | 1.409 / 1.404 / 1.392 mV |
| DAC range (64 steps at 0.55 V) | +-82.5 mV | +-74.5 mV | +-89.9 mV |
| hysteresis H, HYST high (after LOW high / low) | +2.66 / -2.58 mV | +2.34 / -2.27 mV | +2.81 / -2.81 mV |
| threshold shift with HYST low | 0.04 mV | 0.04 mV | 0 mV |
| decision at 1 mV overdrive, 0.35 / 0.55 / 1.0 V | 7.2 / 5.4 / 4.8 ns | 10.3 / 7.8 / 8.1 ns | 5.9 / 4.4 / 3.6 ns |
| power, decision toggling, HYST low / high | 1.95 / 2.28 uW | 1.51 / 1.77 uW | 3.08 / 3.52 uW |

Eight mismatch samples (tt_mm, seeds 1 to 8, 27 C, 1.8 V, schematic) are each trimmed at 0.55 V by rounding the offset over the sample's own step, with the code held to the 6-bit TRIM range. Seed 1 run twice gives the same thresholds.

| sample | offset before trim at 0.35 / 0.55 / 1.0 V | trim code | residual after trim at 0.35 / 0.55 / 1.0 V |
|---|---|---|---|
| 1 | -1.52 / -1.13 / 1.68 mV | 1 | -0.23 / 0.16 / 2.97 mV |
| 2 | 0.20 / 0.20 / 0.35 mV | 0 | 0.20 / 0.20 / 0.35 mV |
| 3 | 0.66 / 0.74 / 0.74 mV | -1 | -0.62 / -0.62 / -0.55 mV |
| 4 | -7.93 / -8.55 / -12.38 mV | 7 | 1.09 / 0.55 / -3.44 mV |
| 5 | -12.54 / -12.38 / -11.21 mV | 10 | 0.39 / 0.55 / 1.72 mV |
| 6 | -2.07 / -2.30 / -3.40 mV | 2 | 0.47 / 0.23 / -0.78 mV |
| 7 | 4.10 / 4.18 / 5.43 mV | -3 | 0.16 / 0.31 / 1.56 mV |
| 8 | 6.37 / 6.37 / 6.52 mV | -5 | -0.08 / -0.08 / 0.16 mV |

The offset before trim at 0.55 V is 6.2 mV sigma (mean -1.6 mV). The worst residual is 1.1 mV at 0.35 V and 3.4 mV at 1.0 V (sample 4), so the 3 mV aim at 1.0 V is missed by one sample.

The ends of the input range are checked by `benches/comparator_range.sp`, which `make comparator` runs at each corner. At ss_n40C_1v62 the pair gives no decision at 0 V common mode with 1 mV of overdrive, so `make comparator` fails there and the case stays in as a listed miss. The same deck with its cases moved gave 56 ns at 0.05 V, 33 ns at 0.1 V and 17 ns at 0.2 V at that corner. At 1.05 V it decides in 8.4 ns, and with VOUT at 0 and VREF at 0.35 V (start-up) in 7.2 ns. At tt and ff it decides at 0 V in 27 and 15 ns.

**The DAC step followed the common mode.** An offset made by unbalancing the currents of the input pair scales with the pair's overdrive, which follows VOUT. The DAC is capacitive instead, so the step is a capacitor ratio times VDD. It still scales with the supply (1.164 mV at ss_n40C_1v62 and 1.404 mV at ff_85C_1v98 against 1.289 mV at tt), so a code found at 1.8 V moves the threshold by about 10% of its value at 1.62 or 1.98 V, for example 1.8 mV at code 14. Holding it would need a reference for the plate swing, which the comparator does not have.

**Negative DAC steps were short.** The negative set rose on a PMOS-driven rail that had not settled at ss and -40 C when the tail turned on (14.7 mV against 22.9 mV for 16 codes). Both sets now fall, the negative one on GM.

**The offset followed the common mode by several millivolts.** The tail kick landed on 3.8 pF at GP but on 2 pF behind 1 kohm at INM (+3.3, +3.5 and -6.7 mV at 0.35, 0.55 and 1.0 V at tt). INM is now sampled onto the same capacitance as INP.

**The latch steered the next decision.** OUTP and OUTM fed NAND latch inputs directly, so the stored state loaded one side and gave about 7 mV of history-dependent offset. Equal isolation inverters now sit in front of a NOR latch.

**The residual after trim reached 13 mV at 1.0 V.** With a strong tail the native pair's gain fell to about 1 at 1.0 V, so the latch's own mismatch was barely divided down. A weak tail (W 0.42, L 2) brought the worst of eight samples to 3.9 mV.

**The comparator took 2.8 uW.** The supply current was split by giving each group of devices its own source in a copy of the cell, with the decision toggling at tt (8 periods at 0.55 V, code 0, schematic):

| group | first cut | now, HYST low | now, HYST high |
|---|---|---|---|
| clock inverters (CLKB, CLKD, LATE) | 1.08, with the tail gate and its delay line | 0.50 | 0.51 |
| tail gate | | 0.09 | 0.09 |
| DAC rails (RAILD, now RAILP, RAILN, RAILH) | 0.43 | 0.20 | 0.40 |
| DAC selects and plate holds | 0.01 | 0.00 | 0.12 |
| sampling switches | 0.00 | 0.00 | 0.00 |
| latch core | 0.74 | 0.66 | 0.67 |
| output inverters | 0.13 | 0.10 | 0.09 |
| SR latch | 0.19 | 0.21 | 0.21 |
| ready gate | 0.19 | 0.19 | 0.19 |
| total (uW) | 2.77 | 1.95 | 2.27 |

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

With the present netlist the worst of eight samples is 3.4 mV at 1.0 V (3.9 mV for the first cut), and seven of eight are within 3 mV. The samples are not the first cut's dies, because the mismatch draws follow the order of the devices in the netlist.

**The comparator leaked about 2 uW at ff and 85 C.** The same split at ff_85C_1v98 gave 0.97 uW in the static DAC select gates alone, most of it leakage of standard PMOS at L 0.15 um. The select gates now use hvt PMOS and L 0.5 um NMOS, and the hold devices hvt PMOS (0.09 uW), and the output inverters, SR latch and ready gate use hvt PMOS (from 1.38 to 1.02 uW together). The whole comparator draws 3.08 uW at ff against 5.5 uW for the first cut.

**The 1.0 uW budget is not met.** The comparator takes 1.95 uW at tt with HYST low and 2.28 uW with HYST high, against 2.77 uW for the first cut. The attempts were:
1. MOM units, one gated rail for each set, and a tail switch over a static long device: 2.77 to 1.98 uW at tt with HYST low (split runs of the intermediate netlist). By the unit's energy a die at code 16 now adds about 0.3 uW, where it added 1.2 uW.
2. Changes measured for power on the intermediate netlist and not kept: input pair W 4 to 2 um saves 0.15 uW, no precharge on DP and DM 0.10 uW, latch devices at W 0.42 um 0.07 uW, no PMOS sampling switches 0.01 uW. Each changes the pair's gain or the latch's matching, and so the offset and its common-mode dependence, and none of them has had a mismatch run.
3. The soft tail turn-on, the doubled rail drivers and the hvt output gates together left the figure at 1.95 uW (`make comparator`, tt).

The loads set a floor. RDY and LOW each drive a kit buf_1 (2.1 fF) plus 3 fF of wire, RDY toggles in every period, and LOW with LOWB in every period when the decision toggles, so the output gates take about 0.5 uW at tt. The pair's gate-source capacitance charges the tail node to about 0.7 V in every precharge, about a third of the latch's charge. A 1.0 uW comparator would leave about 0.5 uW (19 fF switched at 1.8 V) for the clock, the rails, the tail and the latch together. Getting there needs a smaller pair with its offset recovered elsewhere, or a latch that does not precharge the pair's drains, and a mismatch run for each.

## Logic

**The pointer skipped phase 1 after reset.** The next-pointer logic advanced whenever the shared load enable was high, and the unloaded state raised it. The pointer now advances only on a fired period.

**The first edge after EN rose counted a phase that never ran.** The comparator keeps deciding while EN is low, so at the first rising edge after EN rose, `fired` took the latched decision of a period in which every switch was open. The pointer skipped phase 1, the burst counter reached two, and the third period ran at the rated level. In the regulation runs at tt this showed as a 16 to 23 mV jump right after enable, and it also broke the rule that EN rising starts at phase 1. EN low now parks the burst counter and the idle count in the unloaded mark, as reset does, so no phase fires until the first clock edge after EN rises and that edge counts nothing. The logic testbench raises EN in the middle of a period with a decision latched and checks both. EN is a synchronous pin, with setup to the rising edge of CLK.

**A slow clock edge stepped the registers twice.** An adc_bridge with two thresholds sends an unknown between them, and Icarus counts 0 to X and X to 1 as two rising edges. Every bridge now has a single threshold at half the supply.

**An unknown level was hidden by the throttle decode.** With rst_n starting at 0, Icarus saw no falling edge and the level register stayed unknown, while the decode's default branch turned it into code 63. The testbench now asserts reset with an edge. In cosimulation d_cosim drives every input from unknown to 0, which is an edge.

**The logic took 9.5 uW at half duty against a 2.0 uW budget.** OpenSTA at fire and comparator toggle rates of 0.5 gave 9.49 uW for the first netlist. The history register was clocked in three periods of four, the ratio flops were clocked with the pointer, and synthesis built `rdy | ~clk` ahead of the decision, so three cells toggled in every idle period. The history was split into a burst-length register and an idle counter on its own clock gate, the ratio moved to the level's gate, the pointer moved to Gray order, and the fire and drive stages were kept as hand-placed modules. The same estimate then gave 7.26 uW at 0.5 and 0.73 uW idle. The budget at rated load is still not met, and the efficiency rows carry the difference.

**A two-rate activity model overstated the logic's power by a quarter.** OpenSTA treats clk and rdy as independent and spreads activity evenly over the flops. The logic's power is now taken from a gate-level replay of the run's own logic inputs (`benches/logic_replay.py`): the synthesised netlist runs in Icarus with the transitions recorded at the receivers, and OpenSTA reads its VCD. On the efficiency_035 run at tt this gave 3.96 uW where the two-rate model gave 5.26 uW.

**Yosys could not read PDK_ROOT, mapped isolation cells, and split the clock gates.** The Makefile links the Liberty into the run folder, the lpflow cells are excluded from mapping, and three kit clock gates are placed in the RTL.

## Cosimulation and benches

**A time step capped at 0.2 ns made a 3 us run take two minutes.** ngspice takes the smaller of the print step and a fiftieth of the run as its largest step. The closed-loop decks now give a 1 ns print step and a 10 ns largest step, and a 12 us start-up run at tt takes about 2.5 CPU minutes.

**A second analysis or a second Icarus model in one ngspice process fails.** libvvp runs one simulation per process ("This VVP simulation has already run and can not be reused"), so a second `tran` or a second d_cosim instance of Icarus gets no outputs. A Verilator model beside the Icarus one crashed ngspice. The trim search therefore runs in the control script of one transient (`stop when`, `alter` on the TRIM sources, `resume`), and the regulation run is a second ngspice process on the same die.

**Two macros in one deck left the second without logic.** The first quarter_gain deck put ratio 1/4 and ratio 1/3 side by side, and the second d_cosim instance reported "mismatched XSPICE/co-simulator input counts: 13/0". quarter_gain is now a command bench that runs each ratio in its own ngspice process.

**The CI log lost everything before synthesis.** The Yosys script printed its cell count with `tee -o /dev/stdout`, which opens standard output afresh and truncates a log that it is redirected to. The count now goes only to build/logic/fr_control_cells.txt, and the Makefile prints that file.

**The command bench's netlist held only the listed cells.** fr_driver_p lives in the same file as fr_driver, but signoff takes each listed cell with its own subcircuits only, so fr_driver_p is listed as a cell of its own.

**The rated packet at the full throttle code gave 66 mV of ripple.** With every ratio's rated level at code 63, the start-up run at 0.55 V and 50 uA on 1/2 showed 66 mV peak to peak and a mean 6.7 mV high. The rated level is now set for each ratio (code 8 on 1/4 and 1/2, code 32 on 1/3 and 2/3), which gave 36 mV and 0.2 mV in the same run.

## Open rows and their attempts

Figures in this section come from the schematic (transistor level with estimated wire loads) unless a line says otherwise. "Run" names the bench and corner.

**The stage cannot carry the rated load at ss on the rated throttle level.** In the whole sign-off run, regulation at 0.55 V and 1.0 V at ss_n40C_1v62 fires in every period at 100 uA and never forms steady bursts, the start-up at 0.55 V and 50 uA stops near 0.45 V, and line_load_step falls 94.4 mV. The rated level is one code for each ratio (code 8 on 1/2, code 16 on 2/3), chosen for 17 to 25 pC packets at tt, and the third phase of a burst jumps to it and no further. At 1.62 V and -40 C the same code gives too little charge. The fix to try first is to let a burst that is still running after its third phase keep doubling the strength up to code 63, so the weak corner reaches the charge it needs while tt keeps its packets.

**efficiency_055 (limit 55%).**
1. First cut, rated code 8 on 1/2, vectorless logic estimate: 53.3% at tt (efficiency_055, tt). The logic took 7.2 uW, against a 2.0 uW budget.
2. Rated code 16 on 1/2: 51.0% at tt. The larger packets raised the charge-sharing loss more than they saved in fired periods, so code 8 was kept.
3. hvt drivers, the capacitive-DAC comparator and the replayed logic power: 50.5% at tt, 58.3% at ff (1/3 at 1.98 V), no value at ss. The macro draws 101.7 uW at tt, of which the ideal 1/2 stage needs 90 uW. The comparator (2.7 uW), the logic (7.1 uW) and about 5 uW of gate, bottom-plate and driver energy make up the rest. Without the logic the figure is 54%, so the row needs both a cheaper logic and a cheaper comparator.
4. The throttle held at one code on 1/2 (`make throttle-sweep`, tt): code 8 gives 17.2 pC packets and 51.9%, code 16 gives 31.5 pC and 55.2%, code 32 gives 54.8 pC and 53.3%, and code 4 cannot carry 100 uA. Holding code 16 fires fewer periods (5.6 uW of logic against 7.0 uW at code 8) and avoids the steps between the light-load and rated levels. Its packet is above the 25 pC of the packet budget, so the rated level on 1/2 stays at code 8 until the accuracy at rated load has been run with code 16.

**efficiency_035 (limit 45%).**
1. Rated code 8 on 1/4: 49.2% at tt, and 45.3% in the quarter_gain run.
2. Rated code 32 on 1/4: 51.9% at tt. Larger packets mean fewer fired periods, each of which costs logic, gate and bottom-plate energy.
3. With the final cells: 51.6% at tt, 54.4% at ss, 41.7% at ff. At ff the logic (6.9 uW) and the comparator (5.5 uW) together are more than a third of the 17.5 uW output.

**quarter_over_third (limit 10 points).** With rated code 8 on 1/4 the gain was 0.7 points (quarter_gain, tt). With code 32 on 1/4 and code 32 on 1/3 it is 11.0 points (51.6% against 40.6%), which meets the row.

**output_accuracy (limit 8 mV).** Of 36 runs, 28 give a figure. At tt the worst is 8.2 mV at 1.0 V and rated load, where the duty is near 0.7 and the mean sits below VREF. At ff the worst is 9.5 mV at 0.35 V and 5 uA, where the light-load packet on 1/4 is larger than at tt. The ss runs at 0.55 and 1.0 V fail as described above.

## CPU time

One regulation run at ss_n40C_1v62 with a mismatch sample (vref 0.35, sample 1) took 53 s for the trim search and 303 s for the 14 us transient, so about 6 CPU minutes against the 2 minutes the plan allows for one closed-loop transient. The whole `signoff run` took 33 minutes on 8 cores and 253 CPU minutes (15207 s user), above the 30-minute aim and under the 60-minute limit. Both were measured on this machine during the first whole run.
