# fr_control power from a replay VCD

proc fail {message} {
  puts stderr "logic_replay_power: $message"
  exit 1
}

# Read the environment
foreach name {FR_LIBERTY FR_NETLIST FR_VCD FR_SCOPE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set netlist $::env(FR_NETLIST)
set vcd $::env(FR_VCD)
set scope $::env(FR_SCOPE)
set liberty $::env(FR_LIBERTY)

# Load the design
puts "logic_replay_power: reading $liberty"
if {[catch {read_liberty $liberty} message]} {
  fail "cannot read the Liberty: $message"
}
puts "logic_replay_power: reading $netlist"
if {[catch {read_verilog $netlist} message]} {
  fail "cannot read the netlist: $message"
}
if {[catch {link_design fr_control} message] || $message == 0} {
  fail "cannot link fr_control: $message"
}

# Read the routed parasitics
if {[info exists ::env(FR_SPEF)] && $::env(FR_SPEF) ne ""} {
  puts "logic_replay_power: reading $::env(FR_SPEF)"
  if {[catch {read_spef $::env(FR_SPEF)} message]} {
    fail "cannot read the SPEF: $message"
  }
  report_parasitic_annotation
}

# Set a virtual clock
# read_vcd needs a clock, but OpenSTA gives the pins of a clock with a source
# the ideal clock activity in place of the VCD. The clock is therefore left
# without a source, so that the replayed clock counts with its own edges.
create_clock -name clk -period 125

# Annotate the activities
puts "logic_replay_power: reading $vcd"
if {[catch {read_vcd -scope $scope $vcd} message]} {
  fail "cannot read the VCD: $message"
}
report_activity_annotation

# Load the outputs
# Every switch enable and DAC bit drives one kit buf_1 in the macro's netlist,
# whose input the bridges there charge from nothing.
set buffer_input [get_lib_pins -quiet */sky130_fd_sc_hd__buf_1/A]
if {[llength $buffer_input] != 1} {
  fail "no single buf_1 input pin in the Liberty"
}
set_load [get_property $buffer_input capacitance] [all_outputs]

# List the nets behind the inputs
# The macro's netlist loads each receiver with its net, pins and wire, so
# the cosimulation draws their charge and it is not added here. OpenSTA
# charges a net to the cell that drives it, which leaves these nets out.
foreach port [get_ports -filter "direction==input" *] {
  set name [get_full_name $port]
  set net [get_nets -quiet $name]
  if {$net eq ""} {
    fail "no net on the port $name"
  }
  set capacitance [$net capacitance [sta::cmd_scene] max]
  set wire [$net wire_capacitance [sta::cmd_scene] max]
  puts [format "logic_replay_input %s %.2f fF (wire %.2f fF)" $name \
          [expr {$capacitance * 1e15}] [expr {$wire * 1e15}]]
}

# Report
report_power
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
foreach {name value} [list internal $internal switching $switching leakage $leakage power $total] {
  if {![string is double -strict $value]} {
    fail "no $name figure"
  }
  puts [format "logic_replay_%s_uw = %.6f" $name [expr {$value * 1e6}]]
}
exit 0
