funnel_rail efficiency at 0.55 V and 50 uA on 1/2, against the model
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice
.include benches/efficiency_run.spice

Xbench vin vout cmp fr_harness vref=0.55 ratio=2 iload=50u istep=50u

* start near the steady state
.ic v(vout)=0.55 v(xbench.xdut.xstage.a1)=0.55 v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)=0.55 v(xbench.xdut.xstage.b2)=0

.end
