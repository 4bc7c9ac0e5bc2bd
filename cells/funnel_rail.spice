* funnel_rail top

.subckt funnel_rail VIN VSS VOUT VREF CLK RST_N EN RATIO0 RATIO1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP
Xcore VIN VIN VIN VIN VSS VOUT VREF CLK RST_N EN RATIO0 RATIO1
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP funnel_rail_core
.ends funnel_rail

* Macro core with the supply split by branch
* The four supply pins are one net in the macro. Benches that split the input power by
* block instantiate the core directly, with an ammeter on each pin.
.subckt funnel_rail_core VIN_STAGE VIN_DRIVE VIN_CELLS VIN_CMP VSS VOUT VREF CLK RST_N EN
+ RATIO0 RATIO1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP

* comparator first, so a die's mismatch draw does not depend on the bench around it
Xcomparator VOUT VREF clk_core dac0 dac1 dac2 dac3 dac4 dac5 dac6 en_buf low below above VIN_CMP VSS fr_comparator

* clock buffer
Xclock CLK VSS VSS VIN_CELLS VIN_CELLS clk_core sky130_fd_sc_hd__clkbuf_1

* pin and comparator receivers
Xrst_n RST_N VSS VSS VIN_CELLS VIN_CELLS rst_n_buf sky130_fd_sc_hd__buf_1
Xen EN VSS VSS VIN_CELLS VIN_CELLS en_buf sky130_fd_sc_hd__buf_1
Xratio0 RATIO0 VSS VSS VIN_CELLS VIN_CELLS ratio0_buf sky130_fd_sc_hd__buf_1
Xratio1 RATIO1 VSS VSS VIN_CELLS VIN_CELLS ratio1_buf sky130_fd_sc_hd__buf_1
Xtrim0 TRIM0 VSS VSS VIN_CELLS VIN_CELLS trim0_buf sky130_fd_sc_hd__buf_1
Xtrim1 TRIM1 VSS VSS VIN_CELLS VIN_CELLS trim1_buf sky130_fd_sc_hd__buf_1
Xtrim2 TRIM2 VSS VSS VIN_CELLS VIN_CELLS trim2_buf sky130_fd_sc_hd__buf_1
Xtrim3 TRIM3 VSS VSS VIN_CELLS VIN_CELLS trim3_buf sky130_fd_sc_hd__buf_1
Xtrim4 TRIM4 VSS VSS VIN_CELLS VIN_CELLS trim4_buf sky130_fd_sc_hd__buf_1
Xtrim5 TRIM5 VSS VSS VIN_CELLS VIN_CELLS trim5_buf sky130_fd_sc_hd__buf_1
Xlow low VSS VSS VIN_CELLS VIN_CELLS low_buf sky130_fd_sc_hd__buf_1
Xbelow below VSS VSS VIN_CELLS VIN_CELLS below_buf sky130_fd_sc_hd__buf_1
Xabove above VSS VSS VIN_CELLS VIN_CELLS above_buf sky130_fd_sc_hd__buf_1
Xcmp_pin low_buf VSS VSS VIN_CELLS VIN_CELLS CMP sky130_fd_sc_hd__buf_2

* routed inputs of fr_control
* Each receiver carries the pins and wire of its net in the routed logic, from
* the SPEF of make flow (logic_replay_input lines of the power replay). OpenSTA
* charges these nets to their drivers, which are here, so the replayed logic
* power leaves them out.
Cin_clk clk_core VSS 3.4f
Cin_rst_n rst_n_buf VSS 2.1f
Cin_en en_buf VSS 2.1f
Cin_low low_buf VSS 6.0f
Cin_below below_buf VSS 5.6f
Cin_above above_buf VSS 5.8f
Cin_ratio0 ratio0_buf VSS 2.7f
Cin_ratio1 ratio1_buf VSS 2.7f
Cin_trim0 trim0_buf VSS 0.2f
Cin_trim1 trim1_buf VSS 0.2f
Cin_trim2 trim2_buf VSS 0.2f
Cin_trim3 trim3_buf VSS 0.2f
Cin_trim4 trim4_buf VSS 0.2f
Cin_trim5 trim5_buf VSS 0.3f

* top-level wires
* Each top-level net carries its length in the floorplan (doc/floorplan.md) at 0.0857 fF/um,
* a minimum met3 line over the substrate in the stock flow's sky130hd tech LEF.
* enables, logic output cells to the drivers
Cw_e1_0 e1_0 VSS 12.7f $ 148 um at 0.0857 fF/um
Cw_e1_1 e1_1 VSS 12.2f $ 142 um at 0.0857 fF/um
Cw_e1_2 e1_2 VSS 11.7f $ 136 um at 0.0857 fF/um
Cw_e1_3 e1_3 VSS 11.2f $ 130 um at 0.0857 fF/um
Cw_e1_4 e1_4 VSS 10.7f $ 125 um at 0.0857 fF/um
Cw_e1_5 e1_5 VSS 10.2f $ 119 um at 0.0857 fF/um
Cw_e3n e3n VSS 9.6f $ 113 um at 0.0857 fF/um
Cw_e3p e3p VSS 9.1f $ 106 um at 0.0857 fF/um
Cw_e10 e10 VSS 1.6f $ 19 um at 0.0857 fF/um
Cw_e4n e4n VSS 5.6f $ 65 um at 0.0857 fF/um
Cw_e4p e4p VSS 6.2f $ 72 um at 0.0857 fF/um
Cw_e2_0 e2_0 VSS 6.8f $ 80 um at 0.0857 fF/um
Cw_e2_1 e2_1 VSS 7.3f $ 86 um at 0.0857 fF/um
Cw_e2_2 e2_2 VSS 7.8f $ 92 um at 0.0857 fF/um
Cw_e2_3 e2_3 VSS 8.4f $ 98 um at 0.0857 fF/um
Cw_e2_4 e2_4 VSS 8.9f $ 103 um at 0.0857 fF/um
Cw_e2_5 e2_5 VSS 9.4f $ 109 um at 0.0857 fF/um
Cw_e7 e7 VSS 46.8f $ 547 um at 0.0857 fF/um
Cw_e5n e5n VSS 46.2f $ 540 um at 0.0857 fF/um
Cw_e5p e5p VSS 45.7f $ 533 um at 0.0857 fF/um
Cw_e9n e9n VSS 41.6f $ 485 um at 0.0857 fF/um
Cw_e9p e9p VSS 40.8f $ 477 um at 0.0857 fF/um
Cw_e6n e6n VSS 44.0f $ 513 um at 0.0857 fF/um
Cw_e6p e6p VSS 44.5f $ 520 um at 0.0857 fF/um
Cw_e8 e8 VSS 45.2f $ 527 um at 0.0857 fF/um
* switch gates, drivers across the rails to the gate pins
Cw_g1_0 g1_0 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g1_1 g1_1 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g1_2 g1_2 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g1_3 g1_3 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g1_4 g1_4 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g1_5 g1_5 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g2_0 g2_0 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g2_1 g2_1 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g2_2 g2_2 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g2_3 g2_3 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g2_4 g2_4 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g2_5 g2_5 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g3n g3n VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g3p g3p VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g4n g4n VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g4p g4p VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g5n g5n VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g5p g5p VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g6n g6n VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g6p g6p VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g7 g7 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g8 g8 VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g9n g9n VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g9p g9p VSS 2.6f $ 30 um at 0.0857 fF/um
Cw_g10 g10 VSS 2.6f $ 30 um at 0.0857 fF/um
* DAC selects, logic output cells to the comparator
Cw_dac0 dac0 VSS 1.7f $ 20 um at 0.0857 fF/um
Cw_dac1 dac1 VSS 1.7f $ 20 um at 0.0857 fF/um
Cw_dac2 dac2 VSS 1.7f $ 20 um at 0.0857 fF/um
Cw_dac3 dac3 VSS 1.7f $ 20 um at 0.0857 fF/um
Cw_dac4 dac4 VSS 1.7f $ 20 um at 0.0857 fF/um
Cw_dac5 dac5 VSS 1.7f $ 20 um at 0.0857 fF/um
Cw_dac6 dac6 VSS 1.7f $ 20 um at 0.0857 fF/um
* comparator outputs to their receivers
Cw_low low VSS 1.7f $ 20 um at 0.0857 fF/um
Cw_below below VSS 1.7f $ 20 um at 0.0857 fF/um
Cw_above above VSS 1.7f $ 20 um at 0.0857 fF/um
* clock, pin to the clock buffer and on to the comparator and the logic
Cw_clk CLK VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_clk_core clk_core VSS 2.6f $ 30 um at 0.0857 fF/um
* pins, macro edge to their receivers and from the CMP buffer
Cw_rst_n RST_N VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_en EN VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_ratio0 RATIO0 VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_ratio1 RATIO1 VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_trim0 TRIM0 VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_trim1 TRIM1 VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_trim2 TRIM2 VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_trim3 TRIM3 VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_trim4 TRIM4 VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_trim5 TRIM5 VSS 3.4f $ 40 um at 0.0857 fF/um
Cw_cmp CMP VSS 3.4f $ 40 um at 0.0857 fF/um
* comparator inputs, VOUT from the lower row's rail and VREF from its pin
Cw_vout VOUT VSS 3.9f $ 45 um at 0.0857 fF/um
Cw_vref VREF VSS 3.4f $ 40 um at 0.0857 fF/um

* logic boundary
* The bridges only translate levels at cell outputs and inputs, so each one
* sits between a kit cell and the cosimulated netlist.
Areceive [clk_core rst_n_buf en_buf low_buf below_buf above_buf ratio0_buf ratio1_buf
+ trim0_buf trim1_buf trim2_buf trim3_buf trim4_buf trim5_buf]
+ [d_clk d_rst_n d_en d_low d_below d_above d_ratio0 d_ratio1
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5] fr_receive
* d_cosim takes each vector port MSB first
Acontrol [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ratio1
+ d_ratio0 d_above d_below d_low d_en d_rst_n d_clk]
+ [d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_s10 d_s9p d_s9n d_s8 d_s7 d_s6p d_s6n d_s5p d_s5n d_s4p d_s4n d_s3p d_s3n
+ d_s2_5 d_s2_4 d_s2_3 d_s2_2 d_s2_1 d_s2_0 d_s1_5 d_s1_4 d_s1_3 d_s1_2 d_s1_1 d_s1_0] fr_logic
Adrive [d_s1_0 d_s1_1 d_s1_2 d_s1_3 d_s1_4 d_s1_5 d_s2_0 d_s2_1 d_s2_2 d_s2_3 d_s2_4 d_s2_5
+ d_s3n d_s3p d_s4n d_s4p d_s5n d_s5p d_s6n d_s6p d_s7 d_s8 d_s9n d_s9p d_s10
+ d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_dac5 d_dac6]
+ [l_s1_0 l_s1_1 l_s1_2 l_s1_3 l_s1_4 l_s1_5 l_s2_0 l_s2_1 l_s2_2 l_s2_3 l_s2_4 l_s2_5
+ l_s3n l_s3p l_s4n l_s4p l_s5n l_s5p l_s6n l_s6p l_s7 l_s8 l_s9n l_s9p l_s10
+ l_dac0 l_dac1 l_dac2 l_dac3 l_dac4 l_dac5 l_dac6] fr_drive
.model fr_receive adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model fr_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model fr_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/fr_control.vvp"] delay=1n

* output cells of the logic
* Each drives one driver input of a few fF, so the smallest buffer will do. buf_2 cost
* about 0.1 uW more at rated load for no gain in edge rate that the drivers need.
Xb_s1_0 l_s1_0 VSS VSS VIN_CELLS VIN_CELLS e1_0 sky130_fd_sc_hd__buf_1
Xb_s1_1 l_s1_1 VSS VSS VIN_CELLS VIN_CELLS e1_1 sky130_fd_sc_hd__buf_1
Xb_s1_2 l_s1_2 VSS VSS VIN_CELLS VIN_CELLS e1_2 sky130_fd_sc_hd__buf_1
Xb_s1_3 l_s1_3 VSS VSS VIN_CELLS VIN_CELLS e1_3 sky130_fd_sc_hd__buf_1
Xb_s1_4 l_s1_4 VSS VSS VIN_CELLS VIN_CELLS e1_4 sky130_fd_sc_hd__buf_1
Xb_s1_5 l_s1_5 VSS VSS VIN_CELLS VIN_CELLS e1_5 sky130_fd_sc_hd__buf_1
Xb_s2_0 l_s2_0 VSS VSS VIN_CELLS VIN_CELLS e2_0 sky130_fd_sc_hd__buf_1
Xb_s2_1 l_s2_1 VSS VSS VIN_CELLS VIN_CELLS e2_1 sky130_fd_sc_hd__buf_1
Xb_s2_2 l_s2_2 VSS VSS VIN_CELLS VIN_CELLS e2_2 sky130_fd_sc_hd__buf_1
Xb_s2_3 l_s2_3 VSS VSS VIN_CELLS VIN_CELLS e2_3 sky130_fd_sc_hd__buf_1
Xb_s2_4 l_s2_4 VSS VSS VIN_CELLS VIN_CELLS e2_4 sky130_fd_sc_hd__buf_1
Xb_s2_5 l_s2_5 VSS VSS VIN_CELLS VIN_CELLS e2_5 sky130_fd_sc_hd__buf_1
Xb_s3n l_s3n VSS VSS VIN_CELLS VIN_CELLS e3n sky130_fd_sc_hd__buf_1
Xb_s3p l_s3p VSS VSS VIN_CELLS VIN_CELLS e3p sky130_fd_sc_hd__buf_1
Xb_s4n l_s4n VSS VSS VIN_CELLS VIN_CELLS e4n sky130_fd_sc_hd__buf_1
Xb_s4p l_s4p VSS VSS VIN_CELLS VIN_CELLS e4p sky130_fd_sc_hd__buf_1
Xb_s5n l_s5n VSS VSS VIN_CELLS VIN_CELLS e5n sky130_fd_sc_hd__buf_1
Xb_s5p l_s5p VSS VSS VIN_CELLS VIN_CELLS e5p sky130_fd_sc_hd__buf_1
Xb_s6n l_s6n VSS VSS VIN_CELLS VIN_CELLS e6n sky130_fd_sc_hd__buf_1
Xb_s6p l_s6p VSS VSS VIN_CELLS VIN_CELLS e6p sky130_fd_sc_hd__buf_1
Xb_s7 l_s7 VSS VSS VIN_CELLS VIN_CELLS e7 sky130_fd_sc_hd__buf_1
Xb_s8 l_s8 VSS VSS VIN_CELLS VIN_CELLS e8 sky130_fd_sc_hd__buf_1
Xb_s9n l_s9n VSS VSS VIN_CELLS VIN_CELLS e9n sky130_fd_sc_hd__buf_1
Xb_s9p l_s9p VSS VSS VIN_CELLS VIN_CELLS e9p sky130_fd_sc_hd__buf_1
Xb_s10 l_s10 VSS VSS VIN_CELLS VIN_CELLS e10 sky130_fd_sc_hd__buf_1
Xb_dac0 l_dac0 VSS VSS VIN_CELLS VIN_CELLS dac0 sky130_fd_sc_hd__buf_1
Xb_dac1 l_dac1 VSS VSS VIN_CELLS VIN_CELLS dac1 sky130_fd_sc_hd__buf_1
Xb_dac2 l_dac2 VSS VSS VIN_CELLS VIN_CELLS dac2 sky130_fd_sc_hd__buf_1
Xb_dac3 l_dac3 VSS VSS VIN_CELLS VIN_CELLS dac3 sky130_fd_sc_hd__buf_1
Xb_dac4 l_dac4 VSS VSS VIN_CELLS VIN_CELLS dac4 sky130_fd_sc_hd__buf_1
Xb_dac5 l_dac5 VSS VSS VIN_CELLS VIN_CELLS dac5 sky130_fd_sc_hd__buf_1
Xb_dac6 l_dac6 VSS VSS VIN_CELLS VIN_CELLS dac6 sky130_fd_sc_hd__buf_1

* gate drivers
Xd1_0 e1_0 g1_0 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd1_1 e1_1 g1_1 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd1_2 e1_2 g1_2 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd1_3 e1_3 g1_3 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd1_4 e1_4 g1_4 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd1_5 e1_5 g1_5 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd2_0 e2_0 g2_0 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd2_1 e2_1 g2_1 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd2_2 e2_2 g2_2 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd2_3 e2_3 g2_3 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd2_4 e2_4 g2_4 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd2_5 e2_5 g2_5 VIN_DRIVE VSS fr_driver_p wn=0.42 wp=0.84
Xd3n e3n g3n VIN_DRIVE VSS fr_driver wn=0.84 wp=1.68
Xd3p e3p g3p VIN_DRIVE VSS fr_driver_p wn=1.5 wp=3
Xd4n e4n g4n VIN_DRIVE VSS fr_driver wn=1 wp=2
Xd4p e4p g4p VIN_DRIVE VSS fr_driver_p wn=0.84 wp=1.68
Xd5n e5n g5n VIN_DRIVE VSS fr_driver wn=0.84 wp=1.68
Xd5p e5p g5p VIN_DRIVE VSS fr_driver_p wn=1.5 wp=3
Xd6n e6n g6n VIN_DRIVE VSS fr_driver wn=1 wp=2
Xd6p e6p g6p VIN_DRIVE VSS fr_driver_p wn=1.5 wp=3
Xd7 e7 g7 VIN_DRIVE VSS fr_driver wn=0.84 wp=1.68
Xd8 e8 g8 VIN_DRIVE VSS fr_driver wn=0.84 wp=1.68
Xd9n e9n g9n VIN_DRIVE VSS fr_driver wn=1 wp=2
Xd9p e9p g9p VIN_DRIVE VSS fr_driver_p wn=0.84 wp=1.68
Xd10 e10 g10 VIN_DRIVE VSS fr_driver wn=1 wp=2

* power stage
Xstage VIN_STAGE VOUT VSS g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5
+ g3n g3p g4n g4p g5n g5p g6n g6p g7 g8 g9n g9p g10 fr_power_stage

.ends funnel_rail_core
