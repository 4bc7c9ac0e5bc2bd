# funnel-rail floorplan

The power stage fills most of the macro. C1 and C2 stand side by side with a 24 um gap, the switches of the top plates (S1, S2, S3, S4 and S10) in a row below the arrays and those of the bottom plates (S5 to S9) in a row above them. Each driver is placed just outside its row's rails at its switch's x, so the gate net crosses the three rails and nothing else. The logic, the comparator and the kit cells of the macro's netlist (clock buffer, pin and comparator receivers, the logic's output cells) are placed below the lower row, centred under the gap, and the signal pins are on the bottom edge below them. The stage's positions are read from `layout/fr_power_stage.tcl` and from the gate labels of build/layout/fr_power_stage.gds (`make layout`). Nothing outside the stage is drawn yet, so the other blocks' outlines are estimates: the logic's die is the 50.1 x 50.1 um of `make flow`, and the comparator is taken as 60 x 60 um.

```
  y (um)
   408 +------------------------------------------------------------------------+
       |            drivers of S7 S5 S9              drivers of S6 S8           |
   386 |==== VSS / VIN / VOUT rails, met3 =======================================|
   363 |            S7 S5N S5P     S9N S9P           S6N S6P S8                 |
   348 |----- B1 bus --------------| A2 landing |------------ B2 bus -----------|
       |                           |  |                                         |
       |         C1                |A2|                 C2                      |
       |   8 x 11 cap_mim_m3_1     |  |          8 x 11 cap_mim_m3_1            |
       |   263 x 348 um            |  |          263 x 348 um                   |
       |                           |  |                                         |
     0 |----- A1 bus --------------+--+------- A2 bus --------------------------|
   -14 |   S1_0..S1_5 S3N S3P     S10            S4N S4P S2_0..S2_5            |
   -38 |==== VOUT / VIN / VSS rails, met3 =======================================|
   -50 |   drivers of S1 S3       S10            drivers of S4 S2               |
   -65 |                   +-------------+ +---------+                           |
       |                   | comparator  | |  logic  |   kit cells on the      |
       |                   |  60 x 60    | | 50 x 50 |   logic's edges         |
  -125 |                   +-------------+ +---------+                           |
  -130 +-------- pins: VREF CLK RST_N EN RATIO1 RATIO0 TRIM5..TRIM0 CMP ---------+
      -20       142      185        245 250   300  325       370              556  x (um)
```

The macro measures 575.6 x 538 um. The logic's die spans x 250 to 300 um, so its output cells sit under the gap, and the enables of the upper row run up the gap beside the A2 riser. C1 spans x 0 to 263.3 um, C2 x 287.3 to 550.6 um, and both y 0 to 347.6 um.

## Wire lengths

Each length is the Manhattan route from the driving cell to the receiver, vertical on met2 and horizontal on met3. An enable runs from the logic's top edge (y -65 um, x 275 um) to its driver's input (y -50 um below the lower row, 398 um above the upper row) and then along the row. Every top-level net carries a plain capacitor to VSS in cells/funnel_rail.spice at 0.0857 fF/um, the capacitance of a minimum met3 line (0.3 um) over the substrate in the stock flow's sky130hd tech LEF (12.37 aF/um2 of area and 40.99 aF/um of edge on each side). A minimum met2 line gives 0.078 fF/um there, so the larger figure is used for both layers. The LEF gives no coupling to neighbouring lines, and the estimate leaves it out. Enables routed side by side at the minimum pitch would carry more, so route them at twice the pitch or more.

| net | from | to | length | capacitance |
|---|---|---|---|---|
| enables of S1 and S3 (8) | logic | drivers under C1 | 106 to 148 um | 9.1 to 12.7 fF |
| enable of S10 | logic | driver under the gap | 19 um | 1.6 fF |
| enables of S4 and S2 (8) | logic | drivers under C2 | 65 to 109 um | 5.6 to 9.4 fF |
| enables of S7, S5N, S5P | logic | drivers above C1 | 533 to 547 um | 45.7 to 46.8 fF |
| enables of S9N, S9P | logic | drivers above the right end of C1 | 477 to 485 um | 40.8 to 41.6 fF |
| enables of S6N, S6P, S8 | logic | drivers above C2 | 513 to 527 um | 44.0 to 45.2 fF |
| switch gates (25) | driver | gate pin, across the rails | 30 um | 2.6 fF |
| DAC selects (7) | logic's output cells | comparator | 20 um | 1.7 fF |
| LOW, BELOW, ABOVE | comparator | receivers | 20 um | 1.7 fF |
| CLK | pin | clock buffer | 40 um | 3.4 fF |
| clock, buffered | clock buffer | comparator and logic | 30 um | 2.6 fF |
| RST_N, EN, RATIO0, RATIO1, TRIM0 to TRIM5 | pin | receivers | 40 um | 3.4 fF |
| CMP | CMP buffer | pin | 40 um | 3.4 fF |
| VOUT | lower row's VOUT rail | comparator | 45 um | 3.9 fF |
| VREF | pin | comparator | 40 um | 3.4 fF |

The existing Cin_* capacitors of the netlist carry the logic's own routed input nets from its SPEF, and the wires above are added beside them.

## Switched wiring

The efficiency post script (`benches/efficiency.py --table`) takes each wire out of the supply branch that charges it: the enables, the clock and CMP from the kit cells, the gate stubs from the drivers and LOW, BELOW and ABOVE from the comparator. The pins, VREF and VOUT are charged from outside the macro or only add to the domain load, and the DAC selects hold still after reset, so these draw nothing in the window. An enable's swings are counted on its switch gate, because the driver turns each enable edge into one gate edge. The budget is 0.3 pJ per fired phase at 1.8 V.

| run | ratio | wiring | per fired phase | at 1.8 V |
|---|---|---|---|---|
| efficiency_055, tt_27C_1v80 | 1/2 | 1.048 uW | 0.262 pJ | 0.262 pJ |
| efficiency_055, ss_n40C_1v62 | 1/2 | 0.993 uW | 0.199 pJ | 0.246 pJ |
| efficiency_055, ff_85C_1v98 | 1/3 | 2.577 uW | 0.510 pJ | 0.422 pJ |
| efficiency_035, tt_27C_1v80 | 1/4 | 1.483 uW | 0.328 pJ | 0.328 pJ |
| efficiency_035, ss_n40C_1v62 | 1/4 | 1.424 uW | 0.282 pJ | 0.348 pJ |
| efficiency_035, ff_85C_1v98 | 1/4 | 1.172 uW | 0.426 pJ | 0.352 pJ |

The figures come from transistor-level runs with the stage extracted from its layout. The budget is met on 1/2 and missed on 1/4 and 1/3. On 1/2 the throttle segments of the lower row toggle in every fired phase beside one or two enables of the upper row, so the lower row's short enables make up for the upper row's long ones. On 1/4 and 1/3 more of the toggling enables belong to the upper row (S6N in two of the three phases of 1/4, S8, S9N and S9P), and each of them takes about 45 fF, about 0.15 pJ a pulse at 1.8 V.

Any placement between the two rows pays the distance between them once for every pair of enables that toggle in opposite rows, so moving the logic up or down trades one row's wires against the other's. A channel between the arrays, 110 um wide with the logic and the comparator in it, was drawn, and `signoff run signoff/fr_power_stage.toml` still gave SIGNOFF PASS with every stage_rated_load figure within 0.1 mV of the present ones. With the same runs' switching and that channel's lengths, the wiring moved from 1.01 to 1.23 uW at efficiency_055 tt and from 1.40 to 1.25 uW at efficiency_035 tt, and by under 6% at the other points, because the CMP pin's wire and the lower row's enables grow as much as the upper row's shrink. The stage is therefore kept as drawn. A stage with both plate buses at the lower edge, so that every switch stands in one row, would bring the wiring of the same runs to about 0.5 uW at efficiency_055 tt and at efficiency_035 tt and ff (0.11 to 0.17 pJ per fired phase), by the same lengths with every enable at the lower row's distance. It needs the two met4 buses to cross at every column, and it is not drawn.
