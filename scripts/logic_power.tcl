# fr_control power at a run's activity

# Activities are given per 125 ns clock period, as set_power_activity expects:
#   cmp (ctl_in[3])   activity FR_CMP_TOGGLE_RATE, duty FR_FIRE_RATE, because
#                     cmp holds 1 through every period that fired
#   rdy (ctl_in[4])   activity 2, duty 0.43 (rises 10 ns after the rising
#                     edge, falls 1 ns after the falling edge)
#   rst_n, en         activity 0, duty 1
#   ratio, trim       activity 0, duty 0.5
# OpenSTA propagates these through the logic. The gated clocks and the flop
# outputs are set from the burst statistics below, because OpenSTA cannot
# see that a gated register only changes when it is clocked.

proc fail {message} {
  puts stderr "logic_power: $message"
  exit 1
}

# Read the environment
foreach name {PDK_ROOT FR_FIRE_RATE FR_CMP_TOGGLE_RATE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set fire_rate $::env(FR_FIRE_RATE)
set toggle_rate $::env(FR_CMP_TOGGLE_RATE)
if {![string is double -strict $fire_rate] || $fire_rate < 0 || $fire_rate > 1} {
  fail "FR_FIRE_RATE must be a number from 0 to 1, not '$fire_rate'"
}
if {![string is double -strict $toggle_rate] || $toggle_rate < 0 || $toggle_rate > 1} {
  fail "FR_CMP_TOGGLE_RATE must be a number from 0 to 1, not '$toggle_rate'"
}
if {[info exists ::env(FR_NETLIST)]} {
  set netlist $::env(FR_NETLIST)
} else {
  set netlist build/logic/fr_control_syn.v
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Load the design
puts "logic_power: reading $liberty"
if {[catch {read_liberty $liberty} message]} {
  fail "cannot read the Liberty: $message"
}
puts "logic_power: reading $netlist"
if {[catch {read_verilog $netlist} message]} {
  fail "cannot read the netlist: $message"
}
if {[catch {link_design fr_control} message] || $message == 0} {
  fail "cannot link fr_control: $message"
}

# Set the clock and the input activities
create_clock -name clk -period 125 [get_ports {ctl_in[0]}]
set_power_activity -input_ports [get_ports {ctl_in[3]}] -activity $toggle_rate -duty $fire_rate
set_power_activity -input_ports [get_ports {ctl_in[4]}] -activity 2 -duty 0.43
set_power_activity -input_ports [get_ports {ctl_in[1] ctl_in[2]}] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {ctl_in[5] ctl_in[6] ctl_in[7] ctl_in[8] ctl_in[9] ctl_in[10] ctl_in[11] ctl_in[12]}] -activity 0 -duty 0.5

# Set the fire pulse
# Fire rises with rdy in a fired period and falls at the next rising edge.
# OpenSTA would take CLK and rdy as independent and count their falling
# edges too, which the decision window of the kit cell never passes on.
set fire_gate [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__a2bb2o*" *fire_gate*]
if {[llength $fire_gate] != 1} {
  fail "no single fire gate in the netlist"
}
set_power_activity -pins [get_pins -of_objects $fire_gate -filter "direction == output"] \
  -activity [expr {2.0 * $fire_rate}] -duty [expr {$fire_rate * 115.0 / 125.0}]

# Estimate how often each register group is clocked
# cmp is taken as a two-state Markov chain with the run's fire and toggle
# rates. A burst ends after a fired period with probability end_burst, and an
# idle run ends with probability end_idle. Level changes are counted on every
# step and raise, as if the level were never at its limit.
set bursts [expr {$toggle_rate / 2.0}]
if {$fire_rate > 0 && $fire_rate < 1 && $bursts > 0} {
  set end_burst [expr {min(1.0, $bursts / $fire_rate)}]
  set end_idle [expr {min(1.0, $bursts / (1.0 - $fire_rate))}]
} else {
  set bursts 0.0
  set end_burst 1.0
  set end_idle 1.0
}
set go_on [expr {1.0 - $end_burst}]
set idle_on [expr {1.0 - $end_idle}]
set two_phase [expr {$go_on * $end_burst}]

# Idle clocks counted after a two-phase burst, and the clear when a burst
# cuts the count short
set idle_counted [expr {(1.0 - pow($idle_on, 16)) / $end_idle}]
set idle_events [expr {$idle_counted + 1.0 - pow($idle_on, 15)}]

# Phase group: every fired clock and the clock after each burst
set rate(phase) [expr {min(1.0, $fire_rate + $bursts)}]

# Level group: steps and raises, no ratio load with EN high
set level_events [expr {$bursts * ($end_burst + $go_on * $go_on + $two_phase * pow($idle_on, 15))}]
set rate(level) [expr {min(1.0, $level_events)}]

# Idle group: the count after a two-phase burst
set count_events [expr {$bursts * $two_phase * $idle_events}]
set rate(idle) [expr {min(1.0, $count_events)}]

# Set the flop outputs, in toggles and duty per clock period
# The pointer figures are the largest over the ratios (bit 0 every step of
# 1/3 and 2/3, bit 1 on two steps of three of 1/4). The burst length flips
# bit 0 twice a burst and bit 1 twice a burst that reaches a second phase.
# A level change is taken to flip 2 of its 3 bits, and a step of the idle
# count bit k with a probability of 2^-k, with bit 3 raised to cover clears.
set counting [expr {min(1.0, $bursts * $two_phase * $idle_counted)}]
set toggles(pointer,0) [expr {$fire_rate * 1.0}]
set toggles(pointer,1) [expr {$fire_rate * 0.67}]
set toggles(run,0) [expr {2.0 * $bursts}]
set toggles(run,1) [expr {2.0 * $bursts * $go_on}]
set toggles(level) [expr {$level_events * 0.67}]
set toggles(idle,0) $count_events
set toggles(idle,1) [expr {$count_events * 0.5}]
set toggles(idle,2) [expr {$count_events * 0.25}]
set toggles(idle,3) [expr {$count_events * 0.25}]
set duty(pointer) 0.5
set duty(run,0) [expr {$bursts * (1.0 + $go_on)}]
set duty(run,1) [expr {max(0.0, $fire_rate - $bursts)}]
set duty(level) 0.5
set duty(idle) [expr {$counting / 2.0}]

proc flop_activity {name} {
  global toggles duty
  if {![regexp {\[(\d+)\]} $name -> bit]} {
    set bit 0
  }
  switch -glob -- $name {
    *pointer* {return [list phase $toggles(pointer,$bit) $duty(pointer)]}
    *long_burst* {return [list phase $toggles(run,1) $duty(run,1)]}
    *.run* {return [list phase $toggles(run,$bit) $duty(run,$bit)]}
    *ratio_q* {return [list level 0.0 0.5]}
    *.level* {return [list level $toggles(level) $duty(level)]}
    *.idle* {return [list idle $toggles(idle,$bit) $duty(idle)]}
  }
  return {}
}

# Set the gated clocks
set gates [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]
if {[llength $gates] == 0} {
  fail "no clock gate in the netlist"
}
foreach gate $gates {
  set gated_clock [get_pins -of_objects $gate -filter "direction == output"]
  set group ""
  foreach load [get_pins -of_objects [get_nets -of_objects $gated_clock] -filter "direction == input"] {
    set flop [get_cells -of_objects $load]
    set q [get_pins -of_objects $flop -filter "direction == output"]
    set name [get_full_name [get_nets -of_objects $q]]
    set activity [flop_activity $name]
    if {$activity eq ""} {
      fail "flop $name on [get_full_name $gate] is in no known group"
    }
    lassign $activity this density share
    if {$group ne "" && $group ne $this} {
      fail "[get_full_name $gate] clocks more than one group"
    }
    set group $this
    set_power_activity -pins $q -activity [expr {min($density, $rate($this))}] -duty $share
  }
  if {$group eq ""} {
    fail "[get_full_name $gate] clocks no flop"
  }
  set_power_activity -pins $gated_clock -activity [expr {2.0 * $rate($group)}] -duty [expr {$rate($group) / 2.0}]
  puts [format "logic_power: %s gate clocked in %.3f of the periods" $group $rate($group)]
}

# Report
puts "logic_power: fire rate $fire_rate, cmp toggles $toggle_rate per clock"
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
if {![string is double -strict $total]} {
  fail "no power figure"
}
puts [format "logic_power_uw = %.3f" [expr {$total * 1e6}]]
exit 0
