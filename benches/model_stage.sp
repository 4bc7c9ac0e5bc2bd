fr_power_stage conductance per throttle code, open loop with VOUT held
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice

* ratio (0 = 1/4, 1 = 1/3, 2 = 1/2, 3 = 2/3), vhold and codes come from the script
.param phases = {ratio == 0 ? 3 : (ratio == 2 ? 4 : 2)}
.param code = 63
.param settle = 2
.param cycles = 3
.csparam period = {phases * 125n}
.csparam tsettle = {10n + settle * phases * 125n}
.csparam tstop = {10n + (settle + cycles) * phases * 125n}

* Enable of one gate group, on from phase start (0 to 3) for count phases, off when start < 0
* The source stands for a kit buffer, 1 ns edges through 500 ohm.
.subckt fr_model_enable out start=-1 count=1
Vphase src 0 pulse(0 {start < 0 ? 0 : vdd} {10n + max(start, 0) * 125n} 1n 1n {count * 125n - 1n} {phases * 125n})
Rphase src out 500
.ends fr_model_enable

* throttle segments of S1 and S2, each on when its bit of the code is set
.param start1 = 0
.param start2 = {ratio == 2 ? 2 : (ratio == 3 ? 0 : -1)}
Xe1_0 e1_0 fr_model_enable start={floor(code / 1) - 2 * floor(code / 2) > 0.5 ? start1 : -1}
Xe1_1 e1_1 fr_model_enable start={floor(code / 2) - 2 * floor(code / 4) > 0.5 ? start1 : -1}
Xe1_2 e1_2 fr_model_enable start={floor(code / 4) - 2 * floor(code / 8) > 0.5 ? start1 : -1}
Xe1_3 e1_3 fr_model_enable start={floor(code / 8) - 2 * floor(code / 16) > 0.5 ? start1 : -1}
Xe1_4 e1_4 fr_model_enable start={floor(code / 16) - 2 * floor(code / 32) > 0.5 ? start1 : -1}
Xe1_5 e1_5 fr_model_enable start={floor(code / 32) - 2 * floor(code / 64) > 0.5 ? start1 : -1}
Xe2_0 e2_0 fr_model_enable start={floor(code / 1) - 2 * floor(code / 2) > 0.5 ? start2 : -1}
Xe2_1 e2_1 fr_model_enable start={floor(code / 2) - 2 * floor(code / 4) > 0.5 ? start2 : -1}
Xe2_2 e2_2 fr_model_enable start={floor(code / 4) - 2 * floor(code / 8) > 0.5 ? start2 : -1}
Xe2_3 e2_3 fr_model_enable start={floor(code / 8) - 2 * floor(code / 16) > 0.5 ? start2 : -1}
Xe2_4 e2_4 fr_model_enable start={floor(code / 16) - 2 * floor(code / 32) > 0.5 ? start2 : -1}
Xe2_5 e2_5 fr_model_enable start={floor(code / 32) - 2 * floor(code / 64) > 0.5 ? start2 : -1}

* other switches, in the phases that rtl/fr_sequencer.sv decodes
Xe3n e3n fr_model_enable start={ratio == 1 || ratio == 2 ? 1 : -1}
Xe3p e3p fr_model_enable start={ratio == 3 ? 1 : -1}
Xe4n e4n fr_model_enable start={ratio == 0 ? 2 : (ratio == 1 ? 1 : (ratio == 2 ? 3 : -1))}
Xe5n e5n fr_model_enable start={ratio == 2 ? 0 : -1}
Xe5p e5p fr_model_enable start={ratio == 3 ? 0 : -1}
Xe6n e6n fr_model_enable start={ratio == 2 ? 2 : (ratio == 3 ? -1 : 0)} count={ratio == 0 ? 2 : 1}
Xe6p e6p fr_model_enable start={ratio == 3 ? 0 : -1}
Xe7 e7 fr_model_enable start={ratio == 3 ? -1 : 1}
Xe8 e8 fr_model_enable start={ratio == 0 ? 2 : (ratio == 2 ? 3 : 1)}
Xe9n e9n fr_model_enable start={ratio == 0 ? 0 : (ratio == 3 ? 1 : -1)}
Xe9p e9p fr_model_enable start={ratio == 1 ? 0 : -1}
Xe10 e10 fr_model_enable start={ratio == 0 ? 1 : -1}
Re4p e4p 0 500

* stage and drivers on their own ideal supplies
Vstage vin_stage 0 {vdd}
Vdrive vin_drive 0 {vdd}

* drivers as cells/funnel_rail.spice sizes them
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

* stage with VOUT held at the target
Xstage vin_stage vout 0 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5
+ g3n g3p g4n g4p g5n g5p g6n g6p g7 g8 g9n g9p g10 fr_power_stage
Vhold vout 0 {vhold}

* start from the plate voltages that the last phase leaves
.ic v(xstage.a1)={ratio == 0 ? 2 * vhold : (ratio == 3 ? vhold / 2 : vhold)} v(xstage.b1)=0
+ v(xstage.a2)={ratio == 3 ? vhold / 2 : vhold} v(xstage.b2)=0

.control
set num_threads=1
save i(vhold) i(vstage) i(vdrive)
let index = 0
let count = length(codelist)
while index < count
  let value = codelist[index]
  alterparam code = $&value
  reset
  tran 0.5n $&tstop 0 2n
  let qout = -1
  let qin = -1
  meas tran qout integ i(vhold) from=$&tsettle to=$&tstop
  meas tran qin integ i(vstage) from=$&tsettle to=$&tstop
  meas tran qdrive integ i(vdrive) from=$&tsettle to=$&tstop
  if qout > 0
    echo "stage code $&value output_charge $&qout input_charge $&qin drive_charge $&qdrive"
  else
    echo "stage code $&value: no output charge"
  end
  destroy all
  let index = index + 1
end
.endc
