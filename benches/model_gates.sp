fr_driver energy per gate line with its kit buffer, on the stage's gates
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice

* vhold comes from the script

* stage, drivers and kit buffers on their own ideal supplies
Vstage vin_stage 0 {vdd}
Vdrive vin_drive 0 {vdd}
Vcells vin_cells 0 {vdd}

* one 50 ns pulse on each gate line in turn, 100 ns apart, in ctl_out order
Vl1_0 l1_0 0 pulse(0 {vdd} 300n 0.1n 0.1n 50n 10u)
Vl1_1 l1_1 0 pulse(0 {vdd} 400n 0.1n 0.1n 50n 10u)
Vl1_2 l1_2 0 pulse(0 {vdd} 500n 0.1n 0.1n 50n 10u)
Vl1_3 l1_3 0 pulse(0 {vdd} 600n 0.1n 0.1n 50n 10u)
Vl1_4 l1_4 0 pulse(0 {vdd} 700n 0.1n 0.1n 50n 10u)
Vl1_5 l1_5 0 pulse(0 {vdd} 800n 0.1n 0.1n 50n 10u)
Vl2_0 l2_0 0 pulse(0 {vdd} 900n 0.1n 0.1n 50n 10u)
Vl2_1 l2_1 0 pulse(0 {vdd} 1000n 0.1n 0.1n 50n 10u)
Vl2_2 l2_2 0 pulse(0 {vdd} 1100n 0.1n 0.1n 50n 10u)
Vl2_3 l2_3 0 pulse(0 {vdd} 1200n 0.1n 0.1n 50n 10u)
Vl2_4 l2_4 0 pulse(0 {vdd} 1300n 0.1n 0.1n 50n 10u)
Vl2_5 l2_5 0 pulse(0 {vdd} 1400n 0.1n 0.1n 50n 10u)
Vl3n l3n 0 pulse(0 {vdd} 1500n 0.1n 0.1n 50n 10u)
Vl3p l3p 0 pulse(0 {vdd} 1600n 0.1n 0.1n 50n 10u)
Vl4n l4n 0 pulse(0 {vdd} 1700n 0.1n 0.1n 50n 10u)
Vl4p l4p 0 pulse(0 {vdd} 1800n 0.1n 0.1n 50n 10u)
Vl5n l5n 0 pulse(0 {vdd} 1900n 0.1n 0.1n 50n 10u)
Vl5p l5p 0 pulse(0 {vdd} 2000n 0.1n 0.1n 50n 10u)
Vl6n l6n 0 pulse(0 {vdd} 2100n 0.1n 0.1n 50n 10u)
Vl6p l6p 0 pulse(0 {vdd} 2200n 0.1n 0.1n 50n 10u)
Vl7 l7 0 pulse(0 {vdd} 2300n 0.1n 0.1n 50n 10u)
Vl8 l8 0 pulse(0 {vdd} 2400n 0.1n 0.1n 50n 10u)
Vl9n l9n 0 pulse(0 {vdd} 2500n 0.1n 0.1n 50n 10u)
Vl9p l9p 0 pulse(0 {vdd} 2600n 0.1n 0.1n 50n 10u)
Vl10 l10 0 pulse(0 {vdd} 2700n 0.1n 0.1n 50n 10u)

* kit output buffers of the logic, as cells/funnel_rail.spice places them
Xb1_0 l1_0 0 0 vin_cells vin_cells e1_0 sky130_fd_sc_hd__buf_1
Xb1_1 l1_1 0 0 vin_cells vin_cells e1_1 sky130_fd_sc_hd__buf_1
Xb1_2 l1_2 0 0 vin_cells vin_cells e1_2 sky130_fd_sc_hd__buf_1
Xb1_3 l1_3 0 0 vin_cells vin_cells e1_3 sky130_fd_sc_hd__buf_1
Xb1_4 l1_4 0 0 vin_cells vin_cells e1_4 sky130_fd_sc_hd__buf_1
Xb1_5 l1_5 0 0 vin_cells vin_cells e1_5 sky130_fd_sc_hd__buf_1
Xb2_0 l2_0 0 0 vin_cells vin_cells e2_0 sky130_fd_sc_hd__buf_1
Xb2_1 l2_1 0 0 vin_cells vin_cells e2_1 sky130_fd_sc_hd__buf_1
Xb2_2 l2_2 0 0 vin_cells vin_cells e2_2 sky130_fd_sc_hd__buf_1
Xb2_3 l2_3 0 0 vin_cells vin_cells e2_3 sky130_fd_sc_hd__buf_1
Xb2_4 l2_4 0 0 vin_cells vin_cells e2_4 sky130_fd_sc_hd__buf_1
Xb2_5 l2_5 0 0 vin_cells vin_cells e2_5 sky130_fd_sc_hd__buf_1
Xb3n l3n 0 0 vin_cells vin_cells e3n sky130_fd_sc_hd__buf_1
Xb3p l3p 0 0 vin_cells vin_cells e3p sky130_fd_sc_hd__buf_1
Xb4n l4n 0 0 vin_cells vin_cells e4n sky130_fd_sc_hd__buf_1
Xb4p l4p 0 0 vin_cells vin_cells e4p sky130_fd_sc_hd__buf_1
Xb5n l5n 0 0 vin_cells vin_cells e5n sky130_fd_sc_hd__buf_1
Xb5p l5p 0 0 vin_cells vin_cells e5p sky130_fd_sc_hd__buf_1
Xb6n l6n 0 0 vin_cells vin_cells e6n sky130_fd_sc_hd__buf_1
Xb6p l6p 0 0 vin_cells vin_cells e6p sky130_fd_sc_hd__buf_1
Xb7 l7 0 0 vin_cells vin_cells e7 sky130_fd_sc_hd__buf_1
Xb8 l8 0 0 vin_cells vin_cells e8 sky130_fd_sc_hd__buf_1
Xb9n l9n 0 0 vin_cells vin_cells e9n sky130_fd_sc_hd__buf_1
Xb9p l9p 0 0 vin_cells vin_cells e9p sky130_fd_sc_hd__buf_1
Xb10 l10 0 0 vin_cells vin_cells e10 sky130_fd_sc_hd__buf_1

* gate drivers
Xd1_0 e1_0 g1_0 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd1_1 e1_1 g1_1 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd1_2 e1_2 g1_2 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd1_3 e1_3 g1_3 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd1_4 e1_4 g1_4 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd1_5 e1_5 g1_5 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd2_0 e2_0 g2_0 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd2_1 e2_1 g2_1 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd2_2 e2_2 g2_2 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd2_3 e2_3 g2_3 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd2_4 e2_4 g2_4 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd2_5 e2_5 g2_5 vin_drive 0 fr_driver_p wn=0.42 wp=0.84
Xd3n e3n g3n vin_drive 0 fr_driver wn=0.84 wp=1.68
Xd3p e3p g3p vin_drive 0 fr_driver_p wn=1.5 wp=3
Xd4n e4n g4n vin_drive 0 fr_driver wn=1 wp=2
Xd4p e4p g4p vin_drive 0 fr_driver_p wn=0.84 wp=1.68
Xd5n e5n g5n vin_drive 0 fr_driver wn=0.84 wp=1.68
Xd5p e5p g5p vin_drive 0 fr_driver_p wn=1.5 wp=3
Xd6n e6n g6n vin_drive 0 fr_driver wn=1 wp=2
Xd6p e6p g6p vin_drive 0 fr_driver_p wn=1.5 wp=3
Xd7 e7 g7 vin_drive 0 fr_driver wn=0.84 wp=1.68
Xd8 e8 g8 vin_drive 0 fr_driver wn=0.84 wp=1.68
Xd9n e9n g9n vin_drive 0 fr_driver wn=1 wp=2
Xd9p e9p g9p vin_drive 0 fr_driver_p wn=0.84 wp=1.68
Xd10 e10 g10 vin_drive 0 fr_driver wn=1 wp=2

* stage with VOUT held and the plates where ratio 1/2 leaves them
Xstage vin_stage vout 0 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5
+ g3n g3p g4n g4p g5n g5p g6n g6p g7 g8 g9n g9p g10 fr_power_stage
Vhold vout 0 {vhold}
.ic v(xstage.a1)={vhold} v(xstage.b1)=0 v(xstage.a2)={vhold} v(xstage.b2)=0

.control
set num_threads=1
save i(vstage) i(vdrive) i(vcells)
tran 0.1n 2.8u 0 1n

* idle current of every branch before the first pulse
meas tran istage avg i(vstage) from=150n to=290n
meas tran idrive avg i(vdrive) from=150n to=290n
meas tran icells avg i(vcells) from=150n to=290n
let leakage = -1 * (istage + idrive + icells)
echo "leakage_current = $&leakage"

* charge of each line's pulse less the idle current over its window
let line = 0
while line < 25
  let tfrom = 290n + line * 100n
  let tto = tfrom + 100n
  meas tran qdrive integ i(vdrive) from=$&tfrom to=$&tto
  meas tran qcells integ i(vcells) from=$&tfrom to=$&tto
  let energy = -1 * (qdrive + qcells - (idrive + icells) * 100n) * @vdrive[dc]
  echo "gate_energy_$&line = $&energy"
  let line = line + 1
end
.endc
