fr_power_stage open loop at code 63 and 1.3 times rated load
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice

* ratio from the datasheet table: 0 = 1/4, 1 = 1/3, 2 = 1/2, 3 = 2/3
.param ratio = {vref < 0.45 ? 0 : (vref < 0.8 ? (vdd > 1.9 ? 1 : 2) : 3)}
.param phases = {ratio == 0 ? 3 : (ratio == 2 ? 4 : 2)}
.param iload = {vref < 0.45 ? 65u : 130u}
.param vstart = {(ratio == 0 ? 0.25 : (ratio == 1 ? 1/3 : (ratio == 2 ? 0.5 : 2/3))) * vdd - 600 * iload}
.csparam target = {vref}

* Enable of one gate group, on from phase start (0 to 3) for count phases, off when start < 0
* The source stands for a kit buffer, 1 ns edges through 500 ohm.
.subckt fr_enable out start=-1 count=1
Vphase src 0 pulse(0 {start < 0 ? 0 : vdd} {10n + max(start, 0) * 125n} 1n 1n {count * 125n - 1n} {phases * 125n})
Rphase src out 500
.ends fr_enable

* phase of each switch in every ratio, as rtl/fr_sequencer.sv decodes it
Xe1 e1 fr_enable start=0
Xe2 e2 fr_enable start={ratio == 2 ? 2 : (ratio == 3 ? 0 : -1)}
Xe3n e3n fr_enable start={ratio == 1 || ratio == 2 ? 1 : -1}
Xe3p e3p fr_enable start={ratio == 3 ? 1 : -1}
Xe4n e4n fr_enable start={ratio == 0 ? 2 : (ratio == 1 ? 1 : (ratio == 2 ? 3 : -1))}
Xe5n e5n fr_enable start={ratio == 2 ? 0 : -1}
Xe5p e5p fr_enable start={ratio == 3 ? 0 : -1}
Xe6n e6n fr_enable start={ratio == 2 ? 2 : (ratio == 3 ? -1 : 0)} count={ratio == 0 ? 2 : 1}
Xe6p e6p fr_enable start={ratio == 3 ? 0 : -1}
Xe7 e7 fr_enable start={ratio == 3 ? -1 : 1}
Xe8 e8 fr_enable start={ratio == 0 ? 2 : (ratio == 2 ? 3 : 1)}
Xe9n e9n fr_enable start={ratio == 0 ? 0 : (ratio == 3 ? 1 : -1)}
Xe9p e9p fr_enable start={ratio == 1 ? 0 : -1}
Xe10 e10 fr_enable start={ratio == 0 ? 1 : -1}
Re4p e4p 0 500

* supply, 1 ohm source with board decoupling
Vsupply vin_src 0 {vdd}
Rsupply vin_src vin 1
Csupply vin 0 2n

* drivers as cells/funnel_rail.spice sizes them, every throttle segment on
Xd1_0 e1 g1_0 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd1_1 e1 g1_1 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd1_2 e1 g1_2 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd1_3 e1 g1_3 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd1_4 e1 g1_4 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd1_5 e1 g1_5 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd2_0 e2 g2_0 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd2_1 e2 g2_1 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd2_2 e2 g2_2 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd2_3 e2 g2_3 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd2_4 e2 g2_4 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd2_5 e2 g2_5 vin 0 fr_driver_p wn=0.42 wp=0.84
Xd3n e3n g3n vin 0 fr_driver wn=0.84 wp=1.68
Xd3p e3p g3p vin 0 fr_driver_p wn=1.5 wp=3
Xd4n e4n g4n vin 0 fr_driver wn=1 wp=2
Xd4p e4p g4p vin 0 fr_driver_p wn=0.84 wp=1.68
Xd5n e5n g5n vin 0 fr_driver wn=0.84 wp=1.68
Xd5p e5p g5p vin 0 fr_driver_p wn=1.5 wp=3
Xd6n e6n g6n vin 0 fr_driver wn=1 wp=2
Xd6p e6p g6p vin 0 fr_driver_p wn=1.5 wp=3
Xd7 e7 g7 vin 0 fr_driver wn=0.84 wp=1.68
Xd8 e8 g8 vin 0 fr_driver wn=0.84 wp=1.68
Xd9n e9n g9n vin 0 fr_driver wn=1 wp=2
Xd9p e9p g9p vin 0 fr_driver_p wn=0.84 wp=1.68
Xd10 e10 g10 vin 0 fr_driver wn=1 wp=2

* stage with the domain load
Xstage vin vout 0 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5
+ g3n g3p g4n g4p g5n g5p g6n g6p g7 g8 g9n g9p g10 fr_power_stage
Cload vout 0 1n
Iload vout 0 {iload}

* start from the plate voltages that the last phase leaves
.ic v(vout)={vstart} v(xstage.a1)={ratio == 0 ? 2 * vstart : vstart} v(xstage.b1)={ratio == 3 ? vstart / 2 : 0}
+ v(xstage.a2)={ratio == 3 ? vstart / 2 : vstart} v(xstage.b2)=0

.control
set num_threads=1
save v(vout)
tran 1n 4.51u 0 5n

* mean over the last 1.5 us, a whole number of cycles of every ratio
let vmean = -1
meas tran vmean avg v(vout) from=3.01u to=4.51u
if vmean > 0
  let headroom_mv = (vmean - target) * 1000
  echo "headroom_mv = $&headroom_mv"
else
  echo "stage_load: mean of VOUT not measured"
end
.endc
.end
