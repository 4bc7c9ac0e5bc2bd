funnel_rail supply current with no load
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice
.include benches/harness.spice
.include benches/efficiency_run.spice

* ratio from the datasheet table
Xbench vin vout cmp fr_harness vref={vref} iload=0 istep=0
+ ratio={vref < 0.45 ? 0 : (vref < 0.8 ? (vdd > 1.9 ? 1 : 2) : 3)}

* start near the steady state
.ic v(vout)={vref} v(xbench.xdut.xstage.a1)={vref < 0.45 ? 2 * vref : (vref < 0.8 ? vref : vref / 2)} v(xbench.xdut.xstage.b1)=0
+ v(xbench.xdut.xstage.a2)={vref < 0.8 ? vref : vref / 2} v(xbench.xdut.xstage.b2)=0

.end
