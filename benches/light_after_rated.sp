funnel_rail light load after rated load
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice

* supply, 1 ohm source with board decoupling
Vsupply vin_src 0 {vdd}
Rsupply vin_src vin 1
Csupply vin 0 2n

* rated load until 3 us, then 5 uA, on 2/3 at 1.0 V and on 1/3 at 0.55 V
.param ratio = {vref > 0.8 ? 3 : 1}
.param top_plate = {vref > 0.8 ? vref / 2 : vref}
Xbench vin vout cmp fr_harness vref={vref} ratio={ratio} iload=100u istep=5u tstep=3u

* start near the steady state
.ic v(vout)={vref} v(xbench.xdut.xstage.a1)={top_plate} v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)={top_plate} v(xbench.xdut.xstage.b2)=0

.control
set num_threads=1
save v(vout) v(cmp) v(xbench.clk)
tran 1n 13u 0 10n
wrdata light.txt v(vout) v(cmp) v(xbench.clk)
.endc
.end
