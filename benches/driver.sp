switch drivers on the stage gates, delay, dead time, edges and energy
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice

* one driver behind a kit buffer, on its own supply so that its current can be read apart
.subckt drive_n en_in g logic wn=1 wp=2
Vdd vdd 0 {vdd}
Xbuf en_in 0 0 logic logic en sky130_fd_sc_hd__buf_2
Xdriver en g vdd 0 fr_driver wn={wn} wp={wp}
.ends drive_n

.subckt drive_p en_in g logic wn=1 wp=2
Vdd vdd 0 {vdd}
Xbuf en_in 0 0 logic logic en sky130_fd_sc_hd__buf_2
Xdriver en g vdd 0 fr_driver_p wn={wn} wp={wp}
.ends drive_p

* supplies, with the plates held where 1/2 leaves them at 0.55 V
Vin vin 0 {vdd}
Vlogic logic 0 {vdd}
Vout vout 0 0.55
Va a 0 {vdd / 2 + 0.55}
Vb b 0 0.55

* enable pulse through 50 ohm with 0.5 ns edges, switches on from 20 to 80 ns
Vsource source 0 pwl(0 0 20n 0 20.5n {vdd} 80n {vdd} 80.5n 0)
Rsource source en 50

* drivers sized as in cells/funnel_rail.spice
Xg1_0 en g1_0 logic drive_p wn=0.42 wp=0.84
Xg1_1 en g1_1 logic drive_p wn=0.42 wp=0.84
Xg1_2 en g1_2 logic drive_p wn=0.42 wp=0.84
Xg1_3 en g1_3 logic drive_p wn=0.42 wp=0.84
Xg1_4 en g1_4 logic drive_p wn=0.42 wp=0.84
Xg1_5 en g1_5 logic drive_p wn=0.42 wp=0.84
Xg2_0 en g2_0 logic drive_p wn=0.42 wp=0.84
Xg2_1 en g2_1 logic drive_p wn=0.42 wp=0.84
Xg2_2 en g2_2 logic drive_p wn=0.42 wp=0.84
Xg2_3 en g2_3 logic drive_p wn=0.42 wp=0.84
Xg2_4 en g2_4 logic drive_p wn=0.42 wp=0.84
Xg2_5 en g2_5 logic drive_p wn=0.42 wp=0.84
Xg3n en g3n logic drive_n wn=0.84 wp=1.68
Xg3p en g3p logic drive_p wn=1.5 wp=3
Xg4n en g4n logic drive_n wn=1 wp=2
Xg4p en g4p logic drive_p wn=0.84 wp=1.68
Xg5n en g5n logic drive_n wn=0.84 wp=1.68
Xg5p en g5p logic drive_p wn=1.5 wp=3
Xg6n en g6n logic drive_n wn=1 wp=2
Xg6p en g6p logic drive_p wn=1.5 wp=3
Xg7 en g7 logic drive_n wn=0.84 wp=1.68
Xg8 en g8 logic drive_n wn=0.84 wp=1.68
Xg9n en g9n logic drive_n wn=1 wp=2
Xg9p en g9p logic drive_p wn=0.84 wp=1.68
Xg10 en g10 logic drive_n wn=1 wp=2

* switch gates as the load
Xsw vin vout 0 a b a b g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5
+ g3n g3p g4n g4p g5n g5p g6n g6p g7 g8 g9n g9p g10 fr_stage_switches

.control
set num_threads=1
tran 5p 160n
let supply = v(vin)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* time each driver, an on edge being a fall on a PMOS gate
* Energy is the charge that the driver's own supply gives over one on and off cycle times
* VIN, less its leakage over the same 120 ns.
set gates = ( g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g3n g3p g4n g4p g5n g5p g6n g6p g7 g8 g9n g9p g10 )
compose pmos values 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0 0 0 1 0
echo "| gate | turn-on (ns) | turn-off (ns) | on edge (ns) | off edge (ns) | energy (fJ) | leakage off, on (nA) |"
let failures = 0
let first_on = 1
let last_off = 0
let slowest = 0
let rest = 0
let on_sum = 0
let energy_sum = 0
let index = 1
while index le 25
  set gate = $gates[$&index]
  let p = pmos[index - 1]
  set on_edge = rise
  set off_edge = fall
  if p eq 1
    set on_edge = fall
    set off_edge = rise
  end
  let from = low + p * (high - low)
  let to = high - p * (high - low)
  foreach name ton toff eon1 eon2 eoff1 eoff2 charge
    let $name = -1
  end
  let ioff = 1
  let ion = 1
  meas tran ton trig v(x{$gate}.en) val=$&half rise=1 targ v($gate) val=$&half $on_edge=1
  meas tran toff trig v(x{$gate}.en) val=$&half fall=1 targ v($gate) val=$&half $off_edge=1
  meas tran eon1 when v($gate)=$&from $on_edge=1
  meas tran eon2 when v($gate)=$&to $on_edge=1
  meas tran eoff1 when v($gate)=$&to $off_edge=1
  meas tran eoff2 when v($gate)=$&from $off_edge=1
  meas tran ioff avg i(v.x{$gate}.vdd) from=150n to=160n
  meas tran ion avg i(v.x{$gate}.vdd) from=70n to=79n
  meas tran charge integ i(v.x{$gate}.vdd) from=20n to=140n
  if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0 or ioff > 0 or ion > 0
    echo "driver: $gate not measured"
    let failures = failures + 1
  else
    let energy = -(charge - ioff * 120n) * supply
    let first_on = min(first_on, ton)
    let last_off = max(last_off, toff)
    let slowest = max(slowest, eon2 - eon1)
    let slowest = max(slowest, eoff2 - eoff1)
    let rest = rest - ioff
    let on_sum = on_sum - ion
    let energy_sum = energy_sum + energy
    let on_ns = floor(ton * 1e12 + 0.5) / 1000
    let off_ns = floor(toff * 1e12 + 0.5) / 1000
    let on_edge_ns = floor((eon2 - eon1) * 1e12 + 0.5) / 1000
    let off_edge_ns = floor((eoff2 - eoff1) * 1e12 + 0.5) / 1000
    let energy_fj = floor(energy * 1e16 + 0.5) / 10
    let off_na = floor(-ioff * 1e11 + 0.5) / 100
    let on_na = floor(-ion * 1e11 + 0.5) / 100
    echo "| $gate | $&on_ns | $&off_ns | $&on_edge_ns | $&off_edge_ns | $&energy_fj | $&off_na, $&on_na |"
  end
  let index = index + 1
end

* take the dead time from the latest turn-off to the earliest turn-on, and the static currents
meas tran buffers avg i(vlogic) from=150n to=160n
meas tran switches avg i(vin) from=150n to=160n
let dead_time_ns = (first_on - last_off) * 1e9
let slowest_edge_ns = slowest * 1e9
let gate_energy_pj = energy_sum * 1e12
let drivers_rest_na = rest * 1e9
let drivers_on_na = on_sum * 1e9
let buffers_rest_na = -buffers * 1e9
let switches_rest_na = -switches * 1e9
echo "dead_time_ns = $&dead_time_ns"
echo "slowest_edge_ns = $&slowest_edge_ns"
echo "gate_energy_pj = $&gate_energy_pj"
echo "drivers_rest_na = $&drivers_rest_na"
echo "drivers_on_na = $&drivers_on_na"
echo "buffers_rest_na = $&buffers_rest_na"
echo "switches_rest_na = $&switches_rest_na"
echo "failures = $&failures"
.endc
.end
