# funnel-rail

funnel-rail is a SKY130 hard macro that powers a microcontroller's always-on domain. It is a reconfigurable switched-capacitor step-down converter from 1.62 to 1.98 V to a regulated 0.35 to 1.0 V at up to 100 uA, with a 1 nF domain load. A ten-switch stage with two 160 pF MIM flying capacitors gives the ratios 2/3, 1/2, 1/3 and 1/4. Ratio 1/4 uses a three-phase binary sequence (both capacitors in series with the output across the input, then the first capacitor across the second plus the output, then the second across the output), which holds the capacitors at twice VOUT and at VOUT and keeps the efficiency up at the bottom of the range. A clocked comparator with a trimmed offset compares VOUT with VREF at every rising edge of the 8 MHz clock, and hysteretic burst control fires one phase of the selected ratio in every clock period that starts with VOUT low.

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
                      | kit buf_2 cells               |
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
| EN | input | enable. EN low opens every switch and keeps the comparator running for the trim |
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

Hold EN low, drive VREF to 0.55 V, force VOUT to VREF, and run the part at 27 C and 1.8 V. Search TRIM by successive approximation from the sign bit down, keeping each bit while CMP stays low. Hold the code found for every VREF, supply and temperature. The regulation testbench does exactly this on each mismatch sample (`benches/trim.sp`).

## Results

RESULTS

## Using it

The project needs the `signoff` command, the sign-off tool of this machine, which judges the benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with its d_cosim Icarus plug-in, Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`) and the SKY130 PDK under `PDK_ROOT`.

Run the typical closed-loop start-up and regulation (the whole circuit at tt_27C_1v80):

    make typical

Run the tests that CI runs (build, unit tests, logic tests, the whole sign-off run and the pending list):

    make check

Other targets are `make ron` (switch on-resistance against node voltage at three corners), `make comparator` (the comparator at three common-mode levels) and `make logic-test`.

| folder | contents |
|---|---|
| cells/ | hand-written SPICE of the blocks and the top level |
| rtl/ | the control logic in SystemVerilog |
| benches/ | ngspice testbenches and their measurement scripts |
| tests/ | unit tests of the measurement scripts and the logic testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
