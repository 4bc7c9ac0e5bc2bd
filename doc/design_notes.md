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

**A slow clock edge stepped the registers twice.** An adc_bridge with two thresholds sends an unknown between them, and Icarus counts 0 to X and X to 1 as two rising edges. Every bridge now has a single threshold at half the supply.

**An unknown level was hidden by the throttle decode.** With rst_n starting at 0, Icarus saw no falling edge and the level register stayed unknown, while the decode's default branch turned it into code 63. The testbench now asserts reset with an edge. In cosimulation d_cosim drives every input from unknown to 0, which is an edge.

**Yosys could not read PDK_ROOT, mapped isolation cells, and split the clock gates.** The Makefile links the Liberty into the run folder, the lpflow cells are excluded from mapping, and three kit clock gates are placed in the RTL.

## Cosimulation and benches

**A time step capped at 0.2 ns made a 3 us run take two minutes.** ngspice takes the smaller of the print step and a fiftieth of the run as its largest step. The closed-loop decks now give a 1 ns print step and a 10 ns largest step, and a 12 us start-up run at tt takes about 2.5 CPU minutes.

**A second analysis or a second Icarus model in one ngspice process fails.** libvvp runs one simulation per process ("This VVP simulation has already run and can not be reused"), so a second `tran` or a second d_cosim instance of Icarus gets no outputs. A Verilator model beside the Icarus one crashed ngspice. The trim search therefore runs in the control script of one transient (`stop when`, `alter` on the TRIM sources, `resume`), and the regulation run is a second ngspice process on the same die.

**The command bench's netlist held only the listed cells.** fr_driver_p lives in the same file as fr_driver, but signoff takes each listed cell with its own subcircuits only, so fr_driver_p is listed as a cell of its own.

**The rated packet at the full throttle code gave 66 mV of ripple.** With every ratio's rated level at code 63, the start-up run at 0.55 V and 50 uA on 1/2 showed 66 mV peak to peak and a mean 6.7 mV high. The rated level is now set for each ratio (code 8 on 1/4 and 1/2, code 32 on 1/3 and 2/3), which gave 36 mV and 0.2 mV in the same run.
