funnel_rail line ripple and load step at 0.55 V
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice

* supply with 100 mV peak-to-peak at 2 MHz, 1 ohm source
Vsupply vin_src 0 sin({vdd} 0.05 2meg)
Rsupply vin_src vin 1
Csupply vin 0 2n

* 5 to 100 uA step, 1/3 above 1.9 V, else 1/2
Xbench vin vout cmp fr_harness vref=0.55 ratio={vdd > 1.9 ? 1 : 2} iload=5u istep=100u
+ tstep={tstep}
.param tstep=4.03u

* start near the steady state
.ic v(vout)=0.55 v(xbench.xdut.xstage.a1)=0.55 v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)=0.55 v(xbench.xdut.xstage.b2)=0

.control
set num_threads=1
save v(vout) v(vin)
tran 1n 8u 0 10n
wrdata line_load_step.txt v(vout) v(vin)

* peak deviation once settled, step included
let vlow = -1
let vhigh = -1
meas tran vlow min v(vout) from=2u to=8u
meas tran vhigh max v(vout) from=2u to=8u
if vlow > 0 and vhigh > 0
  let below = abs(vlow - 0.55)
  let above = abs(vhigh - 0.55)
  let deviation_mv = below * 1000
  if above > below
    let deviation_mv = above * 1000
  end
  let trough_mv = (vlow - 0.55) * 1000
  echo "deviation_mv = $&deviation_mv"
  echo "trough_mv = $&trough_mv"
end
.endc
.end
