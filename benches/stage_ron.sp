fr_stage_switches on-resistance against node voltage
.include cells/fr_power_stage.spice

* supply, and VOUT and the plates on one swept node
* A switch under test has its plate 10 mV above the node, so no other switch carries current.
Vin vin 0 {vdd}
Vnode node 0 0
Vout vout node 0
Va1 a1 node 0
Vb1 b1 node 0
Va2 a2 node 0
Vb2 b2 node 0

* gates, every switch off
Vg1_0 g1_0 0 {vdd}
Vg1_1 g1_1 0 {vdd}
Vg1_2 g1_2 0 {vdd}
Vg1_3 g1_3 0 {vdd}
Vg1_4 g1_4 0 {vdd}
Vg1_5 g1_5 0 {vdd}
Vg2_0 g2_0 0 {vdd}
Vg2_1 g2_1 0 {vdd}
Vg2_2 g2_2 0 {vdd}
Vg2_3 g2_3 0 {vdd}
Vg2_4 g2_4 0 {vdd}
Vg2_5 g2_5 0 {vdd}
Vg3n g3n 0 0
Vg3p g3p 0 {vdd}
Vg4n g4n 0 0
Vg4p g4p 0 {vdd}
Vg5n g5n 0 0
Vg5p g5p 0 {vdd}
Vg6n g6n 0 0
Vg6p g6p 0 {vdd}
Vg7 g7 0 0
Vg8 g8 0 0
Vg9n g9n 0 0
Vg9p g9p 0 {vdd}
Vg10 g10 0 0
Xsw vin vout 0 a1 b1 a2 b2 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5
+ g3n g3p g4n g4p g5n g5p g6n g6p g7 g8 g9n g9p g10 fr_stage_switches

.control
set num_threads=1
let supply = @vin[dc]
let level = supply - 0.01

* measure the throttle segments of S1 one at a time, then all of S1 and of S2, plate 10 mV below VIN
* Each analysis is destroyed once read, so that the loop counters stay in the constant plot.
echo "| throttle | R at VIN (ohm) | G over weight times unit G |"
alter vnode dc = $&level
set unit = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  alter vg1_$bit dc = 0
  op
  let g = i(va1) / 0.01
  if weight eq 1
    set unit = "$&g"
  end
  let r = floor(1 / g + 0.5)
  let share = floor(1000 * g / (weight * $unit) + 0.5) / 1000
  echo "| S1 weight $&weight | $&r | $&share |"
  destroy all
  alter vg1_$bit dc = $&supply
  let weight = 2 * weight
end
foreach bank 1 2
  foreach bit 0 1 2 3 4 5
    alter vg{$bank}_$bit dc = 0
  end
  op
  let g = i(va$bank) / 0.01
  let r = floor(1 / g + 0.5)
  let share = floor(1000 * g / (63 * $unit) + 0.5) / 1000
  echo "| S$bank code 63 | $&r | $&share |"
  echo "s{$bank}_code63_ohm = $&r"
  destroy all
  foreach bit 0 1 2 3 4 5
    alter vg{$bank}_$bit dc = $&supply
  end
end

* measure the ground switches, plate 10 mV above VSS
alter vnode dc = 0
echo "| ground switch | R at VSS (ohm) |"
foreach switch 7 8
  alter vg$switch dc = $&supply
  alter vb1 dc = 0.01
  alter vb2 dc = 0.01
  op
  let r = floor(abs(0.01 / (i(vb1) + i(vb2))) + 0.5)
  echo "| S$switch | $&r |"
  echo "s{$switch}_ohm = $&r"
  destroy all
  alter vg$switch dc = 0
end
alter vb1 dc = 0
alter vb2 dc = 0

* sweep the other switches against the node, plate 10 mV above it, then each pair together
set names = ( s3n s3p s3 s4n s4p s4 s5n s5p s5 s6n s6p s6 s9n s9p s9 s10 )
set plates = ( a1 a1 a1 a2 a2 a2 b1 b1 b1 b2 b2 b2 a2 a2 a2 a2 )
set first = ( g3n g3p g3n g4n g4p g4n g5n g5p g5n g6n g6p g6n g9n g9p g9n g10 )
set second = ( g3n g3p g3p g4n g4p g4p g5n g5p g5p g6n g6p g6p g9n g9p g9p g10 )
compose first_pmos values 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0
compose second_pmos values 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0
compose columns values 0 7 11 14 15 16 20 22
echo "| switch | 0 V | 0.35 V | 0.55 V | 0.70 V | 0.75 V | 0.80 V | 1.00 V | 1.10 V | VIN |"
let case = 1
while case le 16
  set plate = $plates[$&case]
  set gate1 = $first[$&case]
  set gate2 = $second[$&case]
  let on1 = supply * (1 - first_pmos[case - 1])
  let on2 = supply * (1 - second_pmos[case - 1])
  alter v$plate dc = 0.01
  alter v$gate1 dc = $&on1
  alter v$gate2 dc = $&on2
  dc vnode 0 $&supply 0.05
  let r = abs(0.01 / i(v$plate))
  let r = floor(r * (r lt 1e6) + 1e6 * (r ge 1e6) + 0.5)
  set row = "| $names[$&case] |"
  foreach column 0 1 2 3 4 5 6 7
    let value = r[columns[$column]]
    set row = "$row $&value |"
  end
  let value = r[length(r) - 1]
  echo "$row $&value |"
  destroy all
  alter v$plate dc = 0
  let off1 = supply - on1
  let off2 = supply - on2
  alter v$gate1 dc = $&off1
  alter v$gate2 dc = $&off2
  let case = case + 1
end

* take the off-state leakage with the plates where each phase leaves them, C1 at 2 VOUT on 1/4
* State names: q for 1/4 and h for 1/2, with the phase that left them.
set states = ( q1 q2 q3 h1 h2 h3 )
compose state_out values 0.35 0.35 0.35 0.55 0.55 0.55
compose state_a1 values 1.4 0.7 0.7 1.1 0.55 0.55
compose state_b1 values 0.7 0 0 0.55 0 0
compose state_a2 values 0.7 0.7 0.35 0.55 0.55 1.1
compose state_b2 values 0.35 0.35 0 0 0 0.55
set devices = ( xs3n xs3p xs4n xs4p xs5n xs5p xs6n xs6p xs7 xs8 xs9n xs9p xs10 )
set models = ( nfet_01v8 pfet_01v8_lvt nfet_01v8 pfet_01v8_lvt nfet_01v8 pfet_01v8_lvt nfet_01v8 pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8_lvt pfet_01v8 nfet_01v8_lvt )
echo "| state (nA) | S1 | S2 | S3N | S3P | S4N | S4P | S5N | S5P | S6N | S6P | S7 | S8 | S9N | S9P | S10 | from VIN | into VOUT |"
alter vnode dc = 0
let state = 1
while state le 6
  foreach plate out a1 b1 a2 b2
    let level = state_{$plate}[state - 1]
    alter v$plate dc = $&level
  end
  op
  set row = "| $states[$&state] |"
  foreach bank 1 2
    let value = 0
    foreach segment 0 1 2
      let value = value + abs(@m.xsw.xs{$bank}.xm{$segment}.msky130_fd_pr__pfet_01v8[id])
    end
    foreach segment 3 4 5
      let value = value + abs(@m.xsw.xs{$bank}.xm{$segment}.msky130_fd_pr__pfet_01v8_hvt[id])
    end
    let value = floor(value * 1e11 + 0.5) / 100
    set row = "$row $&value |"
  end
  let device = 1
  while device le 13
    set path = $devices[$&device]
    set model = $models[$&device]
    let value = floor(abs(@m.xsw.{$path}.msky130_fd_pr__{$model}[id]) * 1e11 + 0.5) / 100
    set row = "$row $&value |"
    let device = device + 1
  end
  let from_vin = floor(-i(vin) * 1e11 + 0.5) / 100
  let into_vout = floor(i(vout) * 1e11 + 0.5) / 100
  echo "$row $&from_vin | $&into_vout |"
  destroy all
  let state = state + 1
end
.endc
.end
