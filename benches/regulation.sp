funnel_rail regulation after trim, 5 uA then rated load
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice

* supply, 1 ohm source with board decoupling
Vsupply vin_src 0 {vdd}
Rsupply vin_src vin 1
Csupply vin 0 2n

Xbench vin vout cmp fr_harness vref={vref} ratio={ratio} trim={trim} iload=5u istep={irated}
+ tstep=7u

* start near the steady state, so the run needs no start-up
.ic v(vout)={vref} v(xbench.xdut.xstage.a1)={ic_a1} v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)={ic_a2} v(xbench.xdut.xstage.b2)=0

.control
set num_threads=1
save v(vout) v(cmp) v(xbench.clk)
tran 1n 11.5u 0 10n
wrdata regulation.txt v(vout) v(cmp) v(xbench.clk)
.endc
.end
