# fr_control constraints

# Set the clock and the comparator's strobes
# BELOW and ABOVE rise once the comparator decides, at least 2 ns after the
# rising edge of CLK, and fall 0.2 ns after its falling edge.
create_clock -name clk -period 125 [get_ports {ctl_in[0]}]
create_clock -name below -period 125 -waveform {2 62.7} [get_ports {ctl_in[4]}]
create_clock -name above -period 125 -waveform {2 62.7} [get_ports {ctl_in[5]}]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derive fire from CLK
# Fire falls at the rising edge of CLK and rises at the latest on its falling
# edge. The pointer, the run counts and the level move on its falling edge
# through their gates.
create_generated_clock -name fire -source [get_ports {ctl_in[0]}] -edges {2 3 4} \
  [get_pins {drive.fire_stage.fire_gate/Y}]

# Separate fire from ABOVE
# ABOVE enters the fire gate directly and blocks it, so fire and ABOVE are
# never high together. Their gates merge the two onto the same flops, and a
# path between the two clocks would time an overlap that cannot occur.
set_clock_groups -logically_exclusive -group {fire} -group {above}

# Name the port groups
set decision [get_ports {ctl_in[3]}]
set pins [get_ports {ctl_in[1] ctl_in[2] ctl_in[6] ctl_in[7] ctl_in[8] ctl_in[9] ctl_in[10] ctl_in[11] ctl_in[12] ctl_in[13]}]

# Drive and load the ports as the macro does
# Every input arrives through a kit buf_1 and CLK through a clkbuf_1, and
# every output drives one buf_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [concat $decision $pins [get_ports {ctl_in[4] ctl_in[5]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports {ctl_in[0]}]
set_load 0.002 [all_outputs]

# Budget the pins at a fifth of the period
set_input_delay -clock clk -max 25 $pins
set_input_delay -clock clk -min 0 $pins

# Budget the comparator's decision
# LOW follows the strobe of its decision by at least one gate and settles
# within the high half of the clock even at ss.
set_input_delay -clock clk -max 62.5 $decision
set_input_delay -clock clk -min 2 $decision

# Budget the switch enables and the DAC code
# The outputs reach drivers and the comparator's DAC, which sample nothing,
# so they get a settling budget and no hold check.
set_output_delay -clock clk -max 25 [all_outputs]

# Let LOW settle while ABOVE is high
# LOW follows ABOVE by a gate when a decision turns idle, which only delays
# the rise of the idle strobe. The counts act on its fall at the end of
# ABOVE, by when LOW has held for the rest of the high half. LOW reaches the
# clocks of ABOVE only through that gate, so the cut leaves no other path.
set_false_path -from [get_ports {ctl_in[3]}] -to [get_clocks above]

# Release the state on either side of a decision
# RST_N and EN may rise up to a fifth of the period after the rising edge,
# before or after the comparator raises a strobe. The arming flop then sets
# on this decision or the next, and either is correct because the first
# phase waits for a decision to fire. Fire is held low while the state is
# cleared, so no edge of fire can follow the release closely.
set_false_path -setup -from [get_ports {ctl_in[1] ctl_in[2]}] -to [get_clocks below]
set_false_path -hold -from [get_ports {ctl_in[1] ctl_in[2]}] -to [get_clocks {below fire}]

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05
