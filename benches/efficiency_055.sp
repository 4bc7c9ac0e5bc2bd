funnel_rail efficiency at 0.55 V and 100 uA, ratio from the datasheet table
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice
.include benches/efficiency_run.spice

* 1/3 above 1.9 V, else 1/2
Xbench vin vout cmp fr_harness vref=0.55 ratio={vdd > 1.9 ? 1 : 2} iload=100u istep=100u

* start near the steady state
.ic v(vout)=0.55 v(xbench.xdut.xstage.a1)=0.55 v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)=0.55 v(xbench.xdut.xstage.b2)=0

.end
