# fr_power_stage layout

# Read the kit's device generators and open the top cell
drc off
snap internal
load fr_power_stage -silent
set out build/layout/fr_power_stage.gds

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    set left [grid [expr {min($x0, $x1)}]]
    set right [grid [expr {max($x0, $x1)}]]
    set bottom [grid [expr {min($y0, $y1)}]]
    set top [grid [expr {max($y0, $y1)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
}

# Place a generated cell with its bounding box centred on a point
proc place {name x y} {
    select cell $name
    set bounds [sky130::getbox]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [grid [expr {$x - $width / 2}]]um [grid [expr {$y - $height / 2}]]um
    select clear
}

proc bounds {name} {
    select cell $name
    set result [sky130::getbox]
    select clear
    return $result
}

# Place the flying capacitors
# Each array is 8 columns by 11 rows of 30 x 30 um units. The generator joins each column's
# top plates with a met4 strip down its middle and its bottom plates with a met4 strip on its
# right edge, and both strips run out of the array at the top and at the bottom.
set unit_pitch 33.06
set gap 24.0
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 30 l 30 nx 8 ny 11
set c1 [bounds C1]
place C1 [expr {([lindex $c1 2] - [lindex $c1 0]) / 2}] [expr {([lindex $c1 3] - [lindex $c1 1]) / 2}]
set c1 [bounds C1]
set array_width [expr {[lindex $c1 2] - [lindex $c1 0]}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C2 w 30 l 30 nx 8 ny 11
place C2 [expr {[lindex $c1 2] + $gap + $array_width / 2}] [expr {([lindex $c1 1] + [lindex $c1 3]) / 2}]
set c2 [bounds C2]
set array_bottom [lindex $c1 1]
set array_top [lindex $c1 3]

# Join the top plates below each array and the bottom plates above it
# Only the strips of one plate are extended, so the other plate's strips stop 1 um short of the bus.
proc plate_buses {array} {
    global unit_pitch array_bottom array_top
    set left [lindex $array 0]
    for {set column 0} {$column < 8} {incr column} {
        set top_strip [expr {$left + 0.2 + $column * $unit_pitch + 15.0}]
        set bottom_strip [expr {$left + 0.2 + $column * $unit_pitch + 31.14}]
        rect metal4 [expr {$top_strip - 0.26}] $array_bottom [expr {$top_strip + 0.26}] [expr {$array_bottom - 1.0}]
        rect metal4 $bottom_strip $array_top [expr {$bottom_strip + 0.52}] [expr {$array_top + 1.0}]
    }
    rect metal4 $left [expr {$array_bottom - 1.0}] [lindex $array 2] [expr {$array_bottom - 3.0}]
    rect metal4 $left [expr {$array_top + 1.0}] [lindex $array 2] [expr {$array_top + 3.0}]
}
plate_buses $c1
plate_buses $c2

# Run A2 up the gap to a landing above C1's right end for S9
set gap_x [expr {[lindex $c1 2] + $gap / 2}]
rect metal4 [lindex $c2 0] [expr {$array_bottom - 1.0}] [expr {$gap_x - 2.0}] [expr {$array_bottom - 3.0}]
rect metal4 [expr {$gap_x - 2.0}] [expr {$array_bottom - 3.0}] [expr {$gap_x + 2.0}] [expr {$array_top + 8.0}]
rect metal4 [expr {$gap_x + 2.0}] [expr {$array_top + 5.5}] [expr {$gap_x - 30.0}] [expr {$array_top + 8.0}]

# Label the plate nets
pin a1 metal4 [lindex $c1 0] [expr {$array_bottom - 3.0}] [expr {[lindex $c1 0] + 2.0}] [expr {$array_bottom - 1.0}]
pin b1 metal4 [lindex $c1 0] [expr {$array_top + 1.0}] [expr {[lindex $c1 0] + 2.0}] [expr {$array_top + 3.0}]
pin a2 metal4 [expr {[lindex $c2 2] - 2.0}] [expr {$array_bottom - 3.0}] [lindex $c2 2] [expr {$array_bottom - 1.0}]
pin b2 metal4 [expr {[lindex $c2 2] - 2.0}] [expr {$array_top + 1.0}] [lindex $c2 2] [expr {$array_top + 3.0}]

# Set up the switch rows
# Devices hang below the top-plate buses (side 1) and stand above the bottom-plate buses
# (side -1), ring edges aligned 12 um from the array. Strips of even index are the rail or
# far terminal and strips of odd index the plate terminal.
set row_gap 12.0
set rail_width 3.0
set rail_pitch 4.5
set bottom_row [expr {$array_bottom - $row_gap}]
set top_row [expr {$array_top + $row_gap}]

# Draw one switch with its gate, strips and body tie, and remember its terminals
proc switch_device {name model width length fingers gate x side} {
    global bottom_row top_row devices
    # Follow the generator's geometry: strip pitch, gate pad offset and guard ring
    # The half finger is rounded up to the 5 nm grid as the generator rounds it (1.525 um fingers).
    set pmos [string match pfet* $model]
    set interleaved [expr {$length < 0.26 && $fingers > 1}]
    set finger_width [expr {double($width) / $fingers}]
    set half [expr {ceil($finger_width / 2 / 0.005 - 1e-6) * 0.005}]
    set pitch [expr {$length + 0.29 + ($interleaved ? 0.04 : 0)}]
    set pad_offset [expr {$pmos ? 0.205 : 0.16}]
    set ring_x [expr {$fingers * $pitch / 2 + 0.655}]
    set ring_y [expr {$half + ($pmos ? 0.915 : 0.87)}]
    set align [expr {$side > 0 ? $bottom_row : $top_row}]
    set y [expr {$align - $side * $ring_y}]

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w [grid $finger_width] l $length nf $fingers viagr 100
    place $name $x $y

    # Join the gate contacts above and below the strips on the left
    set pad_low [expr {$half + $pad_offset}]
    set pad_high [expr {$pad_low + 0.23}]
    set last [expr {$x + $fingers * $pitch / 2}]
    foreach sign {1 -1} {
        rect metal1 [expr {$x - $ring_x - 0.6}] [expr {$y + $sign * $pad_low}] [expr {$last + 0.115}] [expr {$y + $sign * $pad_high}]
    }
    rect metal1 [expr {$x - $ring_x - 0.6}] [expr {$y - $pad_high}] [expr {$x - $ring_x - 0.3}] [expr {$y + $pad_high}]
    pin $gate metal1 [expr {$x - $ring_x - 0.6}] [expr {$y - 0.1}] [expr {$x - $ring_x - 0.3}] [expr {$y + 0.1}]

    # Carry each strip to the bar on its own side of the device
    set rail_bar [expr {$y - $side * ($ring_y + 0.1)}]
    set plate_bar [expr {$y + $side * ($ring_y + 0.1)}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set strip [expr {$x + ($index - $fingers / 2.0) * $pitch}]
        rect metal1 [expr {$strip - 0.13}] [expr {$y - $half}] [expr {$strip + 0.13}] [expr {$y + $half}]
        rect via1 [expr {$strip - 0.13}] [expr {$y - $half + 0.06}] [expr {$strip + 0.13}] [expr {$y + $half - 0.06}]
        if {$index % 2 == 0} {
            rect metal2 [expr {$strip - 0.13}] [expr {$y + $side * $half}] [expr {$strip + 0.13}] $rail_bar
        } else {
            rect metal2 [expr {$strip - 0.13}] [expr {$y - $side * $half}] [expr {$strip + 0.13}] $plate_bar
        }
    }
    set first [expr {$x - $fingers * $pitch / 2}]
    set rail_right [expr {$x + $ring_x - 0.5}]
    set plate_right [expr {$fingers % 2 ? $last + 0.13 : $last - $pitch + 0.13}]
    rect metal2 [expr {$first - 0.13}] $rail_bar $rail_right [expr {$rail_bar - $side * 0.6}]
    rect metal2 [expr {$first - 0.13}] $plate_bar $plate_right [expr {$plate_bar + $side * 0.6}]

    # Tie the guard ring through its right side
    set body [expr {$x + $ring_x + 0.12}]
    rect metal1 [expr {$body - 0.32}] [expr {$y - 0.45}] [expr {$body + 0.32}] [expr {$y + 0.45}]
    rect metal2 [expr {$body - 0.32}] [expr {$y - 0.45}] [expr {$body + 0.32}] [expr {$y + 0.45}]
    rect via1 [expr {$body - 0.2}] [expr {$y - 0.3}] [expr {$body + 0.2}] [expr {$y + 0.3}]

    dict set devices $name [dict create x $x y $y side $side ring_x $ring_x ring_y $ring_y \
        rail [list [expr {$first - 0.13}] $rail_right [expr {$rail_bar - $side * 0.3}]] \
        plate [list [expr {$first - 0.13}] $plate_right [expr {$plate_bar + $side * 0.3}]] \
        body $body]
}

# Find the span of a rail, nearest first: VOUT, VIN, VSS
proc rail_span {side rail} {
    global bottom_row top_row rail_width rail_pitch lowest highest
    set order [lsearch {VOUT VIN VSS} $rail]
    if {$side > 0} {
        set edge [expr {$lowest - 3.0 - $order * $rail_pitch}]
        return [list [expr {$edge - $rail_width}] $edge]
    }
    set edge [expr {$highest + 3.0 + $order * $rail_pitch}]
    return [list $edge [expr {$edge + $rail_width}]]
}

# Drop a terminal bar or the body tie to a rail
proc to_rail {name terminal rail} {
    global devices
    set device [dict get $devices $name]
    set side [dict get $device side]
    set span [rail_span $side $rail]
    if {$terminal eq "body"} {
        set x [dict get $device body]
        set start [dict get $device y]
        set half 0.32
    } else {
        lassign [dict get $device $terminal] left right start
        set x [expr {($left + $right) / 2}]
        set half [expr {min(0.4, ($right - $left) / 2)}]
    }
    set far [expr {$side > 0 ? [lindex $span 0] + 0.2 : [lindex $span 1] - 0.2}]
    set near [expr {$side > 0 ? [lindex $span 1] - 0.2 : [lindex $span 0] + 0.2}]
    rect metal2 [expr {$x - $half}] $start [expr {$x + $half}] $far
    rect via2 [expr {$x - $half}] $far [expr {$x + $half}] $near
}

# Lift a terminal bar to a plate bus, straight or by a jog to one side
proc to_plate {name terminal bus_low bus_high {jog ""}} {
    global devices
    set device [dict get $devices $name]
    set side [dict get $device side]
    lassign [dict get $device $terminal] left right bar
    set x [expr {($left + $right) / 2}]
    set half [expr {min(0.4, ($right - $left) / 2 - 0.05)}]
    rect via2 [expr {$x - $half}] [expr {$bar - 0.25}] [expr {$x + $half}] [expr {$bar + 0.25}]
    rect metal3 [expr {$x - $half - 0.05}] [expr {$bar - 0.3}] [expr {$x + $half + 0.05}] [expr {$bar + 0.3}]
    if {$jog ne ""} {
        rect metal3 $x [expr {$bar - 0.3}] $jog [expr {$bar + 0.3}]
        set x $jog
        set half 0.4
    }
    set far [expr {$side > 0 ? $bus_high - 0.1 : $bus_low + 0.1}]
    rect metal3 [expr {$x - $half - 0.05}] $bar [expr {$x + $half + 0.05}] $far
    rect via3 [expr {$x - $half}] [expr {$bus_low + 0.2}] [expr {$x + $half}] [expr {$bus_high - 0.2}]
}

set devices [dict create]
# Place S1, S3 and S10 below C1
set segments {
    0 pfet_01v8 0.42 0.5 1
    1 pfet_01v8 0.9 0.5 1
    2 pfet_01v8 1.82 0.5 1
    3 pfet_01v8_hvt 1.55 0.15 1
    4 pfet_01v8_hvt 3.05 0.15 2
    5 pfet_01v8_hvt 6.2 0.15 2
}
set x [expr {[lindex $c1 2] - 120.0}]
foreach {bit model width length fingers} $segments {
    switch_device S1_$bit $model $width $length $fingers G1_$bit $x 1
    set x [expr {$x + 6.0}]
}
switch_device S3N nfet_01v8 12 0.15 2 G3N $x 1
set x [expr {$x + 7.0}]
switch_device S3P pfet_01v8_lvt 36 0.35 4 G3P $x 1
set s10_jog [expr {$x + 5.5}]
switch_device S10 nfet_01v8_lvt 16 0.15 4 G10 [expr {$gap_x + 6.0}] 1

# Place S4 and S2 below C2
set x [expr {[lindex $c2 0] + 40.0}]
switch_device S4N nfet_01v8 16 0.15 4 G4N $x 1
set x [expr {$x + 7.0}]
switch_device S4P pfet_01v8_lvt 8 0.35 2 G4P $x 1
set x [expr {$x + 7.0}]
foreach {bit model width length fingers} $segments {
    switch_device S2_$bit $model $width $length $fingers G2_$bit $x 1
    set x [expr {$x + 6.0}]
}

# Place S7, S5 and S9 above C1
set x [expr {[lindex $c1 2] - 70.0}]
switch_device S7 nfet_01v8 10 0.15 2 G7 $x -1
set x [expr {$x + 7.0}]
switch_device S5N nfet_01v8 12 0.15 2 G5N $x -1
set x [expr {$x + 7.0}]
switch_device S5P pfet_01v8_lvt 36 0.35 4 G5P $x -1
set s9_jog [expr {$x + 5.5}]
switch_device S9N nfet_01v8_lvt 20 0.15 4 G9N [expr {$gap_x - 20.0}] -1
switch_device S9P pfet_01v8 12 0.15 2 G9P [expr {$gap_x - 12.0}] -1

# Place S6 and S8 above C2
set x [expr {[lindex $c2 0] + 40.0}]
switch_device S6N nfet_01v8 16 0.15 4 G6N $x -1
set x [expr {$x + 7.0}]
switch_device S6P pfet_01v8_lvt 36 0.35 4 G6P $x -1
set x [expr {$x + 7.0}]
switch_device S8 nfet_01v8 12 0.15 2 G8 $x -1

# Find the outer edges of both rows, past the terminal bars
set lowest $bottom_row
set highest $top_row
dict for {name device} $devices {
    set edge [expr {[dict get $device y] - [dict get $device side] * ([dict get $device ring_y] + 0.7)}]
    set lowest [expr {min($lowest, $edge)}]
    set highest [expr {max($highest, $edge)}]
}

# Draw the rails of both rows and join them left of C1
set rail_left [expr {[lindex $c1 0] - 20.0}]
set rail_right [expr {[lindex $c2 2] + 5.0}]
set column [expr {[lindex $c1 0] - 6.0}]
foreach rail {VOUT VIN VSS} {
    lassign [rail_span 1 $rail] low_bottom low_top
    lassign [rail_span -1 $rail] high_bottom high_top
    rect metal3 $rail_left $low_bottom $rail_right $low_top
    rect metal3 $rail_left $high_bottom $rail_right $high_top
    rect metal4 [expr {$column - 1.0}] $low_bottom [expr {$column + 1.0}] $high_top
    rect via3 [expr {$column - 0.9}] [expr {$low_bottom + 0.2}] [expr {$column + 0.9}] [expr {$low_top - 0.2}]
    rect via3 [expr {$column - 0.9}] [expr {$high_bottom + 0.2}] [expr {$column + 0.9}] [expr {$high_top - 0.2}]
    pin $rail metal3 [expr {$rail_left}] $low_bottom [expr {$rail_left + 3.0}] $low_top
    set column [expr {$column - 4.0}]
}

# Take the bus spans of the plates
set a_bus [list [expr {$array_bottom - 3.0}] [expr {$array_bottom - 1.0}]]
set b_bus [list [expr {$array_top + 1.0}] [expr {$array_top + 3.0}]]
set a2_landing [list [expr {$array_top + 5.5}] [expr {$array_top + 8.0}]]

# Wire every switch
foreach bit {0 1 2 3 4 5} {
    to_rail S1_$bit rail VIN
    to_rail S1_$bit body VIN
    to_plate S1_$bit plate {*}$a_bus
    to_rail S2_$bit rail VIN
    to_rail S2_$bit body VIN
    to_plate S2_$bit plate {*}$a_bus
}
foreach {name rail body bus} {
    S3N VOUT VSS a_bus  S3P VOUT VIN a_bus  S4N VOUT VSS a_bus  S4P VOUT VIN a_bus
    S5N VOUT VSS b_bus  S5P VOUT VIN b_bus  S6N VOUT VSS b_bus  S6P VOUT VIN b_bus
    S7 VSS VSS b_bus  S8 VSS VSS b_bus
} {
    to_rail $name rail $rail
    to_rail $name body $body
    to_plate $name plate {*}[set $bus]
}
to_rail S10 body VSS
to_plate S10 plate {*}$a_bus
to_plate S10 rail {*}$a_bus $s10_jog
to_rail S9N body VSS
to_rail S9P body VIN
to_plate S9N plate {*}$a2_landing
to_plate S9P plate {*}$a2_landing
to_plate S9N rail {*}$b_bus $s9_jog
to_plate S9P rail {*}$b_bus $s9_jog

# Write the layout
select top cell
file mkdir [file dirname $out]
gds write $out
puts "fr_power_stage: wrote $out"
quit -noprompt
