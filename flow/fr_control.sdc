# fr_control constraints

# Set the clock
create_clock -name clk -period 125 [get_ports {ctl_in[0]}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Cut the clock arc of the fire gate
# The gate takes CLK so that fire falls at the rising edge, ahead of the
# pointer, and the switch enables behind it are data. The tree builder follows
# every timing arc from the clock and ignores set_sense, so without this cut
# it buffers fire and the enables as clock nets. The path from CLK through the
# gate is then untimed, and its only duty is to open the switches at the edge.
set_disable_timing -from A2 -to Y [get_cells {drive.fire.fire_gate}]

# Name the port groups
set decision [get_ports {ctl_in[3] ctl_in[4]}]
set pins [get_ports {ctl_in[1] ctl_in[2] ctl_in[5] ctl_in[6] ctl_in[7] ctl_in[8] ctl_in[9] ctl_in[10] ctl_in[11] ctl_in[12]}]

# Drive and load the ports as the macro does
# Every input arrives through a kit buf_1 and CLK through a clkbuf_1, and
# every output drives one buf_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [concat $decision $pins]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports {ctl_in[0]}]
set_load 0.002 [all_outputs]

# Budget the pins at a fifth of the period
set_input_delay -clock clk -max 25 $pins
set_input_delay -clock clk -min 0 $pins

# Budget the comparator's decision
# LOW and RDY change only once the comparator decides, at least 2 ns after the
# rising edge, and settle within the high half of the clock even at ss.
set_input_delay -clock clk -max 62.5 $decision
set_input_delay -clock clk -min 2 $decision

# Budget the switch enables and the DAC code
# The outputs reach drivers and the comparator's DAC, which sample nothing,
# so they get a settling budget and no hold check.
set_output_delay -clock clk -max 25 [all_outputs]

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05
