funnel_rail ratio change from 1/2 to 1/3 at 0.55 V through EN low
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice

* supply, 1 ohm source with board decoupling
Vsupply vin_src 0 {vdd}
Rsupply vin_src vin 1
Csupply vin 0 2n

* regulate on 1/2, drop EN at 3 us, select 1/3 at 3.5 us and raise EN at 4 us
Xbench vin vout cmp fr_harness vref=0.55 ratio=2 iload=50u istep=50u
+ toff=3u tratio=3.5u ratio_after=1 ton=4u

* start near the steady state of 1/2
.ic v(vout)=0.55 v(xbench.xdut.xstage.a1)=0.55 v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)=0.55 v(xbench.xdut.xstage.b2)=0

.control
set num_threads=1
save v(vout) v(vin) v(xbench.xdut.xstage.a1) v(xbench.xdut.xstage.a2)
tran 1n 9u 0 10n

* peaks after EN rises again on 1/3
let vpeak = -1
let vlow = -1
let vmean = -1
meas tran vpeak max v(vout) from=4u to=9u
meas tran vlow min v(vout) from=4u to=9u
meas tran vmean avg v(vout) from=6u to=9u
let lift = v(xbench.xdut.xstage.a1) - v(vin)
let lift2 = v(xbench.xdut.xstage.a2) - v(vin)
let above_vin = -1
let above_vin2 = -1
meas tran above_vin max lift from=4u to=9u
meas tran above_vin2 max lift2 from=4u to=9u
if vpeak > 0 and vlow > 0 and vmean > 0
  let peak_mv = (vpeak - 0.55) * 1000
  let trough_mv = (vlow - 0.55) * 1000
  let mean_mv = (vmean - 0.55) * 1000
  let plate_above_vin_mv = above_vin * 1000
  if above_vin2 > above_vin
    let plate_above_vin_mv = above_vin2 * 1000
  end
  echo "peak_mv = $&peak_mv"
  echo "trough_mv = $&trough_mv"
  echo "mean_mv = $&mean_mv"
  echo "plate_above_vin_mv = $&plate_above_vin_mv"
end
.endc
.end
