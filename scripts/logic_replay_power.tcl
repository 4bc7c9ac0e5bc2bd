# fr_control power from a replay VCD

proc fail {message} {
  puts stderr "logic_replay_power: $message"
  exit 1
}

# Read the environment
foreach name {PDK_ROOT FR_NETLIST FR_VCD FR_SCOPE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set netlist $::env(FR_NETLIST)
set vcd $::env(FR_VCD)
set scope $::env(FR_SCOPE)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set volts 1.8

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

# Add the nets that the ports drive
# OpenSTA charges a net's capacitance to the cell that drives it, so the
# pins and wires behind the inputs, which the macro's buf_1 and clkbuf_1
# drive, are left out of report_power. Each takes C V^2 / 2 per transition.
set port_watts 0.0
set wire_watts 0.0
foreach port [get_ports -filter "direction==input" *] {
  set name [get_full_name $port]
  set net [get_nets -quiet $name]
  if {$net eq ""} {
    fail "no net on the port $name"
  }
  set capacitance [$net capacitance [sta::cmd_scene] max]
  set wire [$net wire_capacitance [sta::cmd_scene] max]
  set transitions [lindex [get_property $port activity] 0]
  if {![string is double -strict $transitions] || ![string is double -strict $capacitance]} {
    fail "no activity or capacitance for $name"
  }
  set watts [expr {0.5 * $capacitance * $volts * $volts * $transitions}]
  puts [format "logic_replay_port %s %.2f fF (wire %.2f fF) %.4g per s %.4f uW" $name \
          [expr {$capacitance * 1e15}] [expr {$wire * 1e15}] $transitions [expr {$watts * 1e6}]]
  set port_watts [expr {$port_watts + $watts}]
  set wire_watts [expr {$wire_watts + 0.5 * $wire * $volts * $volts * $transitions}]
}

# Report
report_power
set cells [lindex [sta::design_power [sta::cmd_scene]] 3]
if {![string is double -strict $cells]} {
  fail "no power figure"
}
puts [format "logic_replay_cells_uw = %.4f" [expr {$cells * 1e6}]]
puts [format "logic_replay_ports_uw = %.4f" [expr {$port_watts * 1e6}]]
puts [format "logic_replay_port_wires_uw = %.4f" [expr {$wire_watts * 1e6}]]
puts [format "logic_replay_power_uw = %.4f" [expr {($cells + $port_watts) * 1e6}]]
exit 0
