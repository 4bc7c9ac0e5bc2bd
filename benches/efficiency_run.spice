* funnel_rail efficiency run

* supply, 1 ohm source with board decoupling
Vsupply vin_src 0 {vdd}
Rsupply vin_src vin 1
Csupply vin 0 2n

.control
set num_threads=1
save v(vout) v(xbench.vin_pin) i(v.xbench.vsense) v(cmp) v(xbench.clk)
* input current of each branch for the loss table
save i(v.xbench.vstage) i(v.xbench.vdrive) i(v.xbench.vcells) i(v.xbench.vcmp)
* stage nodes and switch gates for the stress figures
save v(xbench.vin_pin) v(vout) v(xbench.xdut.xstage.a1) v(xbench.xdut.xstage.b1) v(xbench.xdut.xstage.a2) v(xbench.xdut.xstage.b2) v(xbench.xdut.g1_0) v(xbench.xdut.g1_1) v(xbench.xdut.g1_2) v(xbench.xdut.g1_3) v(xbench.xdut.g1_4) v(xbench.xdut.g1_5) v(xbench.xdut.g2_0) v(xbench.xdut.g2_1) v(xbench.xdut.g2_2) v(xbench.xdut.g2_3) v(xbench.xdut.g2_4) v(xbench.xdut.g2_5) v(xbench.xdut.g3n) v(xbench.xdut.g3p) v(xbench.xdut.g4n) v(xbench.xdut.g4p) v(xbench.xdut.g5n) v(xbench.xdut.g5p) v(xbench.xdut.g6n) v(xbench.xdut.g6p) v(xbench.xdut.g7) v(xbench.xdut.g8) v(xbench.xdut.g9n) v(xbench.xdut.g9p) v(xbench.xdut.g10)
* logic inputs for the power replay
save v(xbench.xdut.clk_core) v(xbench.xdut.rst_n_buf) v(xbench.xdut.en_buf) v(xbench.xdut.low_buf) v(xbench.xdut.below_buf) v(xbench.xdut.above_buf) v(xbench.xdut.ratio0_buf) v(xbench.xdut.ratio1_buf) v(xbench.xdut.trim0_buf) v(xbench.xdut.trim1_buf) v(xbench.xdut.trim2_buf) v(xbench.xdut.trim3_buf) v(xbench.xdut.trim4_buf) v(xbench.xdut.trim5_buf)
tran 1n 10u 0 10n
wrdata efficiency.txt v(vout) v(xbench.vin_pin) i(v.xbench.vsense) v(cmp) v(xbench.clk)
wrdata branches.txt i(v.xbench.vstage) i(v.xbench.vdrive) i(v.xbench.vcells) i(v.xbench.vcmp)
wrdata stress.txt v(xbench.vin_pin) v(vout) v(xbench.xdut.xstage.a1) v(xbench.xdut.xstage.b1) v(xbench.xdut.xstage.a2) v(xbench.xdut.xstage.b2) v(xbench.xdut.g1_0) v(xbench.xdut.g1_1) v(xbench.xdut.g1_2) v(xbench.xdut.g1_3) v(xbench.xdut.g1_4) v(xbench.xdut.g1_5) v(xbench.xdut.g2_0) v(xbench.xdut.g2_1) v(xbench.xdut.g2_2) v(xbench.xdut.g2_3) v(xbench.xdut.g2_4) v(xbench.xdut.g2_5) v(xbench.xdut.g3n) v(xbench.xdut.g3p) v(xbench.xdut.g4n) v(xbench.xdut.g4p) v(xbench.xdut.g5n) v(xbench.xdut.g5p) v(xbench.xdut.g6n) v(xbench.xdut.g6p) v(xbench.xdut.g7) v(xbench.xdut.g8) v(xbench.xdut.g9n) v(xbench.xdut.g9p) v(xbench.xdut.g10)
wrdata logic.txt v(xbench.xdut.clk_core) v(xbench.xdut.rst_n_buf) v(xbench.xdut.en_buf) v(xbench.xdut.low_buf) v(xbench.xdut.below_buf) v(xbench.xdut.above_buf) v(xbench.xdut.ratio0_buf) v(xbench.xdut.ratio1_buf) v(xbench.xdut.trim0_buf) v(xbench.xdut.trim1_buf) v(xbench.xdut.trim2_buf) v(xbench.xdut.trim3_buf) v(xbench.xdut.trim4_buf) v(xbench.xdut.trim5_buf)
.endc
