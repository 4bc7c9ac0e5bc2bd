fr_power_stage open loop at full rate from timed gate switches
.include cells/fr_power_stage.spice

* ratio: 0 = 1/4, 1 = 1/3, 2 = 1/2, 3 = 2/3. single = 1 runs one cycle from VOUT at its target.
.param ratio=0 code=63 single=0
.param phases = {ratio == 0 ? 3 : (ratio == 2 ? 4 : 2)}
.param period = {phases * 125n}
.param gain = {ratio == 0 ? 0.25 : (ratio == 1 ? 1 / 3 : (ratio == 2 ? 0.5 : 2 / 3))}
.param iload = {ratio == 0 ? 50u : 100u}
.param vstart = {single ? (ratio == 0 ? 0.35 : (ratio == 3 ? 1.0 : 0.55)) : gain * vdd - (ratio == 0 ? 0.03 : 0.06)}
.param top = {ratio == 3 ? (single ? vstart / 2 : vdd / 3) : (ratio == 2 && !single ? vdd / 2 : vstart)}
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}
.csparam ratio = {ratio}
.csparam single = {single}
.csparam phases = {phases}
.csparam period = {period}
.csparam gain = {gain}
.csparam iload = {iload}

* one gate, on from phase start (0 to 3) for count phases and never when start < 0
* The rail and ground switches are 100 ohm and never conduct together, so the rail's charge
* times VIN is what a driver would pay.
.subckt gate g rail start=-1 count=1 pmos=0
Vup up 0 pulse({pmos} {start < 0 ? pmos : 1 - pmos} {12n + max(start, 0) * 125n} 0.5n 0.5n
+ {count * 125n - 2.5n} {single ? 1 : period})
Bup rail g i = max(2 * v(up) - 1, 0) * (v(rail) - v(g)) / 100
Bdown g 0 i = max(1 - 2 * v(up), 0) * v(g) / 100
.ends gate

* throttle gates of S1 or S2, PMOS, the segments of the code on
.subckt bank g0 g1 g2 g3 g4 g5 rail start=-1
X0 g0 rail gate pmos=1 start={bit(code, 0) ? start : -1}
X1 g1 rail gate pmos=1 start={bit(code, 1) ? start : -1}
X2 g2 rail gate pmos=1 start={bit(code, 2) ? start : -1}
X3 g3 rail gate pmos=1 start={bit(code, 3) ? start : -1}
X4 g4 rail gate pmos=1 start={bit(code, 4) ? start : -1}
X5 g5 rail gate pmos=1 start={bit(code, 5) ? start : -1}
.ends bank

* phase of each switch in every ratio, as rtl/fr_sequencer.sv decodes it
Xs1 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 rail bank start=0
Xs2 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 rail bank start={ratio == 2 ? 2 : (ratio == 3 ? 0 : -1)}
Xg3n g3n rail gate start={ratio == 1 || ratio == 2 ? 1 : -1}
Xg3p g3p rail gate pmos=1 start={ratio == 3 ? 1 : -1}
Xg4n g4n rail gate start={ratio == 0 ? 2 : (ratio == 1 ? 1 : (ratio == 2 ? 3 : -1))}
Xg4p g4p rail gate pmos=1
Xg5n g5n rail gate start={ratio == 2 ? 0 : -1}
Xg5p g5p rail gate pmos=1 start={ratio == 3 ? 0 : -1}
Xg6n g6n rail gate start={ratio == 2 ? 2 : (ratio == 3 ? -1 : 0)} count={ratio == 0 ? 2 : 1}
Xg6p g6p rail gate pmos=1 start={ratio == 3 ? 0 : -1}
Xg7 g7 rail gate start={ratio == 3 ? -1 : 1}
Xg8 g8 rail gate start={ratio == 0 ? 2 : (ratio == 2 ? 3 : 1)}
Xg9n g9n rail gate start={ratio == 0 ? 0 : (ratio == 3 ? 1 : -1)}
Xg9p g9p rail gate pmos=1 start={ratio == 1 ? 0 : -1}
Xg10 g10 rail gate start={ratio == 0 ? 1 : -1}

* supplies, stage and the domain load behind an ammeter
Vin vin 0 {vdd}
Vrail rail 0 {vdd}
Xstage vin vout 0 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5
+ g3n g3p g4n g4p g5n g5p g6n g6p g7 g8 g9n g9p g10 fr_power_stage
Vsense vout load 0
Cload load 0 1n
Iload load 0 {iload}

* start from the balanced capacitor voltages, C1 at 2 VOUT on 1/4
.ic v(load)={vstart} v(vout)={vstart} v(xstage.a1)={ratio == 0 ? 2 * vstart : top} v(xstage.b1)=0
+ v(xstage.a2)={top} v(xstage.b2)=0

.control
set num_threads=1
save v(vout) v(xstage.b1) v(xstage.b2) i(vin) i(vsense) i(vrail)
let supply = @vin[dc]
let stop = 1u + 5u * (single eq 0)
tran 0.25n $&stop

* integrate the charge into the load in each phase of a single cycle
if single eq 1
  foreach number 1 2 3 4
    if $number le phases
      let from = 10n + ($number - 1) * 125n
      let to = from + 125n
      let charge = 0
      meas tran charge integ i(vsense) from=$&from to=$&to
      let charge = charge * 1e12
      echo "charge_phase{$number}_pc = $&charge"
    end
  end
  quit
end

* take the energy of a cycle over the last 1.5 us of whole periods, two cycles a period on 1/2
let to = 10n + floor(5.99u / period) * period
let from = to - 1.5u
let cycles = floor(1.5u / period + 0.5) * (1 + (ratio eq 2))
let pout = v(vout) * i(vsense)
meas tran vmean avg v(vout) from=$&from to=$&to
meas tran qin integ i(vin) from=$&from to=$&to
meas tran eout integ pout from=$&from to=$&to
meas tran qrail integ i(vrail) from=$&from to=$&to
meas tran b1_high max v(xstage.b1) from=$&from to=$&to
meas tran b1_low min v(xstage.b1) from=$&from to=$&to
meas tran b2_high max v(xstage.b2) from=$&from to=$&to
meas tran b2_low min v(xstage.b2) from=$&from to=$&to

* estimate the bottom plates from the schematic's former 11 x 128.6 fF, between the sum of
* the squared swings and the swing times VIN
let bottom = 11 * 128.6f
let swing = (b1_high - b1_low + b2_high - b2_low) / (1 + (ratio eq 2))
let swing_squared = ((b1_high - b1_low)^2 + (b2_high - b2_low)^2) / (1 + (ratio eq 2))
let vout_mv = vmean * 1000
let rout_ohm = (gain * supply - vmean) / iload
let in_pj = -qin * supply / cycles * 1e12
let out_pj = eout / cycles * 1e12
let gates_pj = -qrail * supply / cycles * 1e12
let plates_low_pj = bottom * swing_squared * 1e12
let plates_high_pj = bottom * swing * supply * 1e12
let efficiency_pct = 100 * out_pj / in_pj
let slow_switching_ohm = 0.25 / (160p / period)
echo "vout_mv = $&vout_mv"
echo "rout_ohm = $&rout_ohm"
echo "in_pj = $&in_pj"
echo "out_pj = $&out_pj"
echo "gates_pj = $&gates_pj"
echo "plates_low_pj = $&plates_low_pj"
echo "plates_high_pj = $&plates_high_pj"
echo "efficiency_pct = $&efficiency_pct"
if ratio eq 0
  echo "slow_switching_ohm = $&slow_switching_ohm"
end
.endc
.end
