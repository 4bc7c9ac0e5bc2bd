funnel_rail efficiency at 1.0 V and 100 uA on ratio 2/3
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice
.include benches/efficiency_run.spice

Xbench vin vout cmp fr_harness vref=1.0 ratio=3 iload=100u istep=100u

* start near the steady state
.ic v(vout)=1.0 v(xbench.xdut.xstage.a1)=0.5 v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)=0.5 v(xbench.xdut.xstage.b2)=0

.end
