funnel_rail start-up from VOUT = 0 at 0.55 V and 50 uA
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice

* supply, 1 ohm source with board decoupling
Vsupply vin_src 0 {vdd}
Rsupply vin_src vin 1
Csupply vin 0 2n

* ratio from the datasheet table: 1/3 above 1.9 V, else 1/2
Xbench vin vout cmp fr_harness vref=0.55 ratio={vdd > 1.9 ? 1 : 2} iload=50u istep=50u

.control
set num_threads=1
save v(vout) v(vin) i(vsupply) v(xbench.en)

* run until VOUT arrives within 8 mV, or until the 20 us limit has passed
stop when v(vout) > 0.542
stop when time > 20.6u
tran 1n 27u 0 10n

* enable edge and first arrival
let t_en = -1
let t_reach = -1
meas tran t_en when v(xbench.en)=0.9 rise=1
meas tran t_reach when v(vout)=0.542 rise=1
if t_en > 0 and t_reach > t_en
  let settle_us = (t_reach - t_en) * 1e6
  echo "settle_us = $&settle_us"

  * regulate for 6 us more and take the mean over the last 4 us of it
  let t_from = t_reach + 2u
  let t_to = t_reach + 6u
  delete all
  stop when time > $&t_to
  resume
  let vmean = -1
  let vmin = 0
  let vmax = 0
  meas tran vmean avg v(vout) from=$&t_from to=$&t_to
  meas tran vmin min v(vout) from=$&t_from to=$&t_to
  meas tran vmax max v(vout) from=$&t_from to=$&t_to
  if vmean > 0
    let error_mv = abs(vmean - 0.55) * 1000
    let mean_mv = (vmean - 0.55) * 1000
    let ripple_mv = (vmax - vmin) * 1000
    echo "error_mv = $&error_mv"
    echo "mean_mv = $&mean_mv"
    echo "ripple_mv = $&ripple_mv"
  end
end
wrdata startup.txt v(vout) v(xbench.en)
.endc
.end
