# funnel-rail design notes

Each design failure met on the way is kept here with its cause and fix. Figures name the run that gave them. Unless a note says otherwise they come from the schematic (transistor level, estimated wire loads, no extraction).

## Power stage and drivers

**The throttle segments were 12 to 14% off binary.** The first sizes scaled the width alone, but the small segments use L = 0.5 um and the large ones L = 0.15 um, whose conductance does not scale with W/L in the same way. The segments were resized against the on-resistance sweep (`make ron`), and every weight is now within 9% of binary at all three corners.

**The met3 bottom-plate model could not be used.** The kit's field-capacitance model mcm3f has no parameters in the combined library, so the plates carry a plain capacitor of 16.1 fF a unit (12.4 aF/um2 and 41 aF/um from the Magic tech file). It is an estimate of a parasitic until the layout is extracted.

**A long-channel delay stage cost too much gate energy.** The break-before-make delay of each driver now comes from a res_high_po resistor (W 0.35 um) discharging a small node, which costs almost no switched charge. Its first length of 240 um gave 2.2 ns of dead time at ff against 1.5 ns, so it was cut to 190 um (2.27 ns at ss, 1.62 ns at ff in `benches/driver.sp`).

**The PMOS halves are useless at 0.55 V.** The on-resistance sweep gives about 855 kohm for the PMOS halves of S3 to S6 at 0.55 V at ss, -40 C, 1.62 V, where the NMOS halves are near 200 ohm. On ratio 1/2 they would only add gate energy, so the sequencer toggles the NMOS halves alone on 1/2. The PMOS halves toggle on 2/3 only.

**The driver bench measured no gate energy from a ramp.** A timed ramp source gives back on its falling edge what it gave on the rising one. The energy is now taken as the gate charge drawn times VIN, which is what a driver pays.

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

**The command bench's netlist held only the listed cells.** fr_driver_p lives in the same file as fr_driver, but signoff takes each listed cell with its own subcircuits only, so fr_driver_p is listed as a cell of its own.

**The rated packet at the full throttle code gave 66 mV of ripple.** With every ratio's rated level at code 63, the start-up run at 0.55 V and 50 uA on 1/2 showed 66 mV peak to peak and a mean 6.7 mV high. The rated level is now set for each ratio (code 8 on 1/4 and 1/2, code 32 on 1/3 and 2/3), which gave 36 mV and 0.2 mV in the same run.
