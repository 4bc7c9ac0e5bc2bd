# fr_control routed timing at one corner

proc fail {message} {
  puts stderr "flow_timing: $message"
  exit 1
}

# Read the environment
foreach name {FR_LIBERTY FR_NETLIST FR_SPEF FR_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  if {![file isfile $::env($name)]} {
    fail "missing $::env($name)"
  }
}

# Load the routed design
if {[catch {read_liberty $::env(FR_LIBERTY)} message]} {
  fail "cannot read the Liberty: $message"
}
if {[catch {read_verilog $::env(FR_NETLIST)} message]} {
  fail "cannot read the netlist: $message"
}
if {[catch {link_design fr_control} message] || $message == 0} {
  fail "cannot link fr_control: $message"
}
if {[catch {read_sdc $::env(FR_SDC)} message]} {
  fail "cannot read the SDC: $message"
}
set_propagated_clock [all_clocks]
if {[catch {read_spef $::env(FR_SPEF)} message]} {
  fail "cannot read the SPEF: $message"
}

# Check the annotation and the constraints
report_parasitic_annotation
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# Print the worst slacks
foreach {kind flag} {setup -max hold -min} {
  set slack [sta::worst_slack_cmd [string range $flag 1 end]]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    fail "no $kind slack"
  }
  puts [format "flow_timing_%s_ns = %.4f" $kind [expr {$slack * 1e9}]]
}
exit 0
