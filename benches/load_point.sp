funnel_rail regulation at one load, ratio from the datasheet table
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice

* supply, 1 ohm source with board decoupling
Vsupply vin_src 0 {vdd}
Rsupply vin_src vin 1
Csupply vin 0 2n

* 1/4 at 0.35 V, 1/3 at 0.55 V above 1.9 V, else 1/2, and 2/3 at 1.0 V
.param ratio = {vref < 0.45 ? 0 : vref > 0.8 ? 3 : vdd > 1.9 ? 1 : 2}
.param top_plate_1 = {ratio == 0 ? 2 * vref : ratio == 3 ? vref / 2 : vref}
.param top_plate_2 = {ratio == 3 ? vref / 2 : vref}
Xbench vin vout cmp fr_harness vref={vref} ratio={ratio} iload={load} istep={load}

* start near the steady state
.ic v(vout)={vref} v(xbench.xdut.xstage.a1)={top_plate_1} v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)={top_plate_2} v(xbench.xdut.xstage.b2)=0

* end of run flag, because a .param does not reach the control block
Bdone done 0 v = time > {tstop} ? 1 : 0

.control
set num_threads=1
save v(vout) v(cmp) v(xbench.clk) v(done)
stop when v(done) > 0.5
tran 1n 45u 0 10n
wrdata point.txt v(vout) v(cmp) v(xbench.clk)
.endc
.end
