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
tran 1n 12u 0 10n
wrdata startup.txt v(vout) v(xbench.en)

* enable edge and first arrival within 8 mV
let t_en = -1
let t_reach = -1
meas tran t_en when v(xbench.en)=0.9 rise=1
meas tran t_reach when v(vout)=0.542 rise=1
if t_en > 0 and t_reach > t_en
  let settle_us = (t_reach - t_en) * 1e6
  echo "settle_us = $&settle_us"
end

* mean over the last 6 us, once regulating
let vmean = -1
meas tran vmean avg v(vout) from=6u to=12u
let vmin = 0
let vmax = 0
meas tran vmin min v(vout) from=6u to=12u
meas tran vmax max v(vout) from=6u to=12u
if vmean > 0 and t_reach > 0 and t_reach < 6u
  let error_mv = abs(vmean - 0.55) * 1000
  let mean_mv = (vmean - 0.55) * 1000
  let ripple_mv = (vmax - vmin) * 1000
  echo "error_mv = $&error_mv"
  echo "mean_mv = $&mean_mv"
  echo "ripple_mv = $&ripple_mv"
end
.endc
.end
