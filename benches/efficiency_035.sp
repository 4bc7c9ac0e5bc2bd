funnel_rail efficiency at 0.35 V and 50 uA on ratio 1/4
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice
.include benches/efficiency_run.spice

Xbench vin vout cmp fr_harness vref=0.35 ratio=0 iload=50u istep=50u

* start near the steady state
.ic v(vout)=0.35 v(xbench.xdut.xstage.a1)=0.7 v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)=0.35 v(xbench.xdut.xstage.b2)=0

.end
