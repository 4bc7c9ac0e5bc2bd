* driver delay, dead time and edges
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include cells/fr_power_stage.spice
.include cells/fr_driver.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supply and the plates held at 1/2 levels at 0.55 V
Vin vin 0 {vdd}
Vout vout 0 0.55
Va a 0 {vdd/2+0.55}
Vb b 0 0.55

* Enable pulse through 50 ohm with 0.5 ns edges
Vsrc src 0 pwl(0 0 20n 0 20.5n {vdd} 80n {vdd} 80.5n 0)
Rsrc src en_in 50

XB_G1_0 en_in 0 0 vin vin en_G1_0 sky130_fd_sc_hd__buf_2
XD_G1_0 en_G1_0 g_G1_0 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G1_1 en_in 0 0 vin vin en_G1_1 sky130_fd_sc_hd__buf_2
XD_G1_1 en_G1_1 g_G1_1 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G1_2 en_in 0 0 vin vin en_G1_2 sky130_fd_sc_hd__buf_2
XD_G1_2 en_G1_2 g_G1_2 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G1_3 en_in 0 0 vin vin en_G1_3 sky130_fd_sc_hd__buf_2
XD_G1_3 en_G1_3 g_G1_3 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G1_4 en_in 0 0 vin vin en_G1_4 sky130_fd_sc_hd__buf_2
XD_G1_4 en_G1_4 g_G1_4 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G1_5 en_in 0 0 vin vin en_G1_5 sky130_fd_sc_hd__buf_2
XD_G1_5 en_G1_5 g_G1_5 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G2_0 en_in 0 0 vin vin en_G2_0 sky130_fd_sc_hd__buf_2
XD_G2_0 en_G2_0 g_G2_0 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G2_1 en_in 0 0 vin vin en_G2_1 sky130_fd_sc_hd__buf_2
XD_G2_1 en_G2_1 g_G2_1 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G2_2 en_in 0 0 vin vin en_G2_2 sky130_fd_sc_hd__buf_2
XD_G2_2 en_G2_2 g_G2_2 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G2_3 en_in 0 0 vin vin en_G2_3 sky130_fd_sc_hd__buf_2
XD_G2_3 en_G2_3 g_G2_3 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G2_4 en_in 0 0 vin vin en_G2_4 sky130_fd_sc_hd__buf_2
XD_G2_4 en_G2_4 g_G2_4 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G2_5 en_in 0 0 vin vin en_G2_5 sky130_fd_sc_hd__buf_2
XD_G2_5 en_G2_5 g_G2_5 vin 0 fr_driver_p wn=0.42 wp=0.84
XB_G3N en_in 0 0 vin vin en_G3N sky130_fd_sc_hd__buf_2
XD_G3N en_G3N g_G3N vin 0 fr_driver wn=0.84 wp=1.68
XB_G3P en_in 0 0 vin vin en_G3P sky130_fd_sc_hd__buf_2
XD_G3P en_G3P g_G3P vin 0 fr_driver_p wn=1.5 wp=3
XB_G4N en_in 0 0 vin vin en_G4N sky130_fd_sc_hd__buf_2
XD_G4N en_G4N g_G4N vin 0 fr_driver wn=1 wp=2
XB_G4P en_in 0 0 vin vin en_G4P sky130_fd_sc_hd__buf_2
XD_G4P en_G4P g_G4P vin 0 fr_driver_p wn=0.84 wp=1.68
XB_G5N en_in 0 0 vin vin en_G5N sky130_fd_sc_hd__buf_2
XD_G5N en_G5N g_G5N vin 0 fr_driver wn=0.84 wp=1.68
XB_G5P en_in 0 0 vin vin en_G5P sky130_fd_sc_hd__buf_2
XD_G5P en_G5P g_G5P vin 0 fr_driver_p wn=1.5 wp=3
XB_G6N en_in 0 0 vin vin en_G6N sky130_fd_sc_hd__buf_2
XD_G6N en_G6N g_G6N vin 0 fr_driver wn=1 wp=2
XB_G6P en_in 0 0 vin vin en_G6P sky130_fd_sc_hd__buf_2
XD_G6P en_G6P g_G6P vin 0 fr_driver_p wn=1.5 wp=3
XB_G7 en_in 0 0 vin vin en_G7 sky130_fd_sc_hd__buf_2
XD_G7 en_G7 g_G7 vin 0 fr_driver wn=0.84 wp=1.68
XB_G8 en_in 0 0 vin vin en_G8 sky130_fd_sc_hd__buf_2
XD_G8 en_G8 g_G8 vin 0 fr_driver wn=0.84 wp=1.68
XB_G9N en_in 0 0 vin vin en_G9N sky130_fd_sc_hd__buf_2
XD_G9N en_G9N g_G9N vin 0 fr_driver wn=1.5 wp=3
XB_G9P en_in 0 0 vin vin en_G9P sky130_fd_sc_hd__buf_2
XD_G9P en_G9P g_G9P vin 0 fr_driver_p wn=0.84 wp=1.68
XB_G10 en_in 0 0 vin vin en_G10 sky130_fd_sc_hd__buf_2
XD_G10 en_G10 g_G10 vin 0 fr_driver wn=1.5 wp=3

* Switch gates as the load
XSW vin vout 0 a b a b
+ g_G1_0 g_G1_1 g_G1_2 g_G1_3 g_G1_4 g_G1_5 g_G2_0 g_G2_1 g_G2_2 g_G2_3 g_G2_4 g_G2_5
+ g_G3N g_G3P g_G4N g_G4P g_G5N g_G5P g_G6N g_G6P g_G7 g_G8 g_G9N g_G9P g_G10 fr_stage_switches

.control
set width=200
echo "driver: transient"
tran 5p 120n
let half = v(vin)[0]/2
let low = 0.1*v(vin)[0]
let high = 0.9*v(vin)[0]
echo "driver: gate, kind, turn-on delay, turn-off delay, on edge, off edge (ns)"
let worst_on = 1
let worst_off = 0
let worst_edge = 0
* G1_0
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G1_0) val=$&half rise=1 targ v(g_G1_0) val=$&half fall=1
meas tran toff trig v(en_G1_0) val=$&half fall=1 targ v(g_G1_0) val=$&half rise=1
meas tran eon1 when v(g_G1_0)=$&high fall=1
meas tran eon2 when v(g_G1_0)=$&low fall=1
meas tran eoff1 when v(g_G1_0)=$&low rise=1
meas tran eoff2 when v(g_G1_0)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G1_0 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G1_0 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G1_1
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G1_1) val=$&half rise=1 targ v(g_G1_1) val=$&half fall=1
meas tran toff trig v(en_G1_1) val=$&half fall=1 targ v(g_G1_1) val=$&half rise=1
meas tran eon1 when v(g_G1_1)=$&high fall=1
meas tran eon2 when v(g_G1_1)=$&low fall=1
meas tran eoff1 when v(g_G1_1)=$&low rise=1
meas tran eoff2 when v(g_G1_1)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G1_1 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G1_1 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G1_2
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G1_2) val=$&half rise=1 targ v(g_G1_2) val=$&half fall=1
meas tran toff trig v(en_G1_2) val=$&half fall=1 targ v(g_G1_2) val=$&half rise=1
meas tran eon1 when v(g_G1_2)=$&high fall=1
meas tran eon2 when v(g_G1_2)=$&low fall=1
meas tran eoff1 when v(g_G1_2)=$&low rise=1
meas tran eoff2 when v(g_G1_2)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G1_2 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G1_2 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G1_3
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G1_3) val=$&half rise=1 targ v(g_G1_3) val=$&half fall=1
meas tran toff trig v(en_G1_3) val=$&half fall=1 targ v(g_G1_3) val=$&half rise=1
meas tran eon1 when v(g_G1_3)=$&high fall=1
meas tran eon2 when v(g_G1_3)=$&low fall=1
meas tran eoff1 when v(g_G1_3)=$&low rise=1
meas tran eoff2 when v(g_G1_3)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G1_3 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G1_3 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G1_4
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G1_4) val=$&half rise=1 targ v(g_G1_4) val=$&half fall=1
meas tran toff trig v(en_G1_4) val=$&half fall=1 targ v(g_G1_4) val=$&half rise=1
meas tran eon1 when v(g_G1_4)=$&high fall=1
meas tran eon2 when v(g_G1_4)=$&low fall=1
meas tran eoff1 when v(g_G1_4)=$&low rise=1
meas tran eoff2 when v(g_G1_4)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G1_4 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G1_4 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G1_5
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G1_5) val=$&half rise=1 targ v(g_G1_5) val=$&half fall=1
meas tran toff trig v(en_G1_5) val=$&half fall=1 targ v(g_G1_5) val=$&half rise=1
meas tran eon1 when v(g_G1_5)=$&high fall=1
meas tran eon2 when v(g_G1_5)=$&low fall=1
meas tran eoff1 when v(g_G1_5)=$&low rise=1
meas tran eoff2 when v(g_G1_5)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G1_5 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G1_5 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G2_0
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G2_0) val=$&half rise=1 targ v(g_G2_0) val=$&half fall=1
meas tran toff trig v(en_G2_0) val=$&half fall=1 targ v(g_G2_0) val=$&half rise=1
meas tran eon1 when v(g_G2_0)=$&high fall=1
meas tran eon2 when v(g_G2_0)=$&low fall=1
meas tran eoff1 when v(g_G2_0)=$&low rise=1
meas tran eoff2 when v(g_G2_0)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G2_0 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G2_0 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G2_1
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G2_1) val=$&half rise=1 targ v(g_G2_1) val=$&half fall=1
meas tran toff trig v(en_G2_1) val=$&half fall=1 targ v(g_G2_1) val=$&half rise=1
meas tran eon1 when v(g_G2_1)=$&high fall=1
meas tran eon2 when v(g_G2_1)=$&low fall=1
meas tran eoff1 when v(g_G2_1)=$&low rise=1
meas tran eoff2 when v(g_G2_1)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G2_1 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G2_1 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G2_2
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G2_2) val=$&half rise=1 targ v(g_G2_2) val=$&half fall=1
meas tran toff trig v(en_G2_2) val=$&half fall=1 targ v(g_G2_2) val=$&half rise=1
meas tran eon1 when v(g_G2_2)=$&high fall=1
meas tran eon2 when v(g_G2_2)=$&low fall=1
meas tran eoff1 when v(g_G2_2)=$&low rise=1
meas tran eoff2 when v(g_G2_2)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G2_2 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G2_2 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G2_3
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G2_3) val=$&half rise=1 targ v(g_G2_3) val=$&half fall=1
meas tran toff trig v(en_G2_3) val=$&half fall=1 targ v(g_G2_3) val=$&half rise=1
meas tran eon1 when v(g_G2_3)=$&high fall=1
meas tran eon2 when v(g_G2_3)=$&low fall=1
meas tran eoff1 when v(g_G2_3)=$&low rise=1
meas tran eoff2 when v(g_G2_3)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G2_3 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G2_3 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G2_4
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G2_4) val=$&half rise=1 targ v(g_G2_4) val=$&half fall=1
meas tran toff trig v(en_G2_4) val=$&half fall=1 targ v(g_G2_4) val=$&half rise=1
meas tran eon1 when v(g_G2_4)=$&high fall=1
meas tran eon2 when v(g_G2_4)=$&low fall=1
meas tran eoff1 when v(g_G2_4)=$&low rise=1
meas tran eoff2 when v(g_G2_4)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G2_4 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G2_4 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G2_5
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G2_5) val=$&half rise=1 targ v(g_G2_5) val=$&half fall=1
meas tran toff trig v(en_G2_5) val=$&half fall=1 targ v(g_G2_5) val=$&half rise=1
meas tran eon1 when v(g_G2_5)=$&high fall=1
meas tran eon2 when v(g_G2_5)=$&low fall=1
meas tran eoff1 when v(g_G2_5)=$&low rise=1
meas tran eoff2 when v(g_G2_5)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G2_5 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G2_5 fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G3N
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G3N) val=$&half rise=1 targ v(g_G3N) val=$&half rise=1
meas tran toff trig v(en_G3N) val=$&half fall=1 targ v(g_G3N) val=$&half fall=1
meas tran eon1 when v(g_G3N)=$&low rise=1
meas tran eon2 when v(g_G3N)=$&high rise=1
meas tran eoff1 when v(g_G3N)=$&high fall=1
meas tran eoff2 when v(g_G3N)=$&low fall=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G3N MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G3N fr_driver $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G3P
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G3P) val=$&half rise=1 targ v(g_G3P) val=$&half fall=1
meas tran toff trig v(en_G3P) val=$&half fall=1 targ v(g_G3P) val=$&half rise=1
meas tran eon1 when v(g_G3P)=$&high fall=1
meas tran eon2 when v(g_G3P)=$&low fall=1
meas tran eoff1 when v(g_G3P)=$&low rise=1
meas tran eoff2 when v(g_G3P)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G3P MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G3P fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G4N
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G4N) val=$&half rise=1 targ v(g_G4N) val=$&half rise=1
meas tran toff trig v(en_G4N) val=$&half fall=1 targ v(g_G4N) val=$&half fall=1
meas tran eon1 when v(g_G4N)=$&low rise=1
meas tran eon2 when v(g_G4N)=$&high rise=1
meas tran eoff1 when v(g_G4N)=$&high fall=1
meas tran eoff2 when v(g_G4N)=$&low fall=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G4N MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G4N fr_driver $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G4P
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G4P) val=$&half rise=1 targ v(g_G4P) val=$&half fall=1
meas tran toff trig v(en_G4P) val=$&half fall=1 targ v(g_G4P) val=$&half rise=1
meas tran eon1 when v(g_G4P)=$&high fall=1
meas tran eon2 when v(g_G4P)=$&low fall=1
meas tran eoff1 when v(g_G4P)=$&low rise=1
meas tran eoff2 when v(g_G4P)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G4P MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G4P fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G5N
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G5N) val=$&half rise=1 targ v(g_G5N) val=$&half rise=1
meas tran toff trig v(en_G5N) val=$&half fall=1 targ v(g_G5N) val=$&half fall=1
meas tran eon1 when v(g_G5N)=$&low rise=1
meas tran eon2 when v(g_G5N)=$&high rise=1
meas tran eoff1 when v(g_G5N)=$&high fall=1
meas tran eoff2 when v(g_G5N)=$&low fall=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G5N MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G5N fr_driver $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G5P
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G5P) val=$&half rise=1 targ v(g_G5P) val=$&half fall=1
meas tran toff trig v(en_G5P) val=$&half fall=1 targ v(g_G5P) val=$&half rise=1
meas tran eon1 when v(g_G5P)=$&high fall=1
meas tran eon2 when v(g_G5P)=$&low fall=1
meas tran eoff1 when v(g_G5P)=$&low rise=1
meas tran eoff2 when v(g_G5P)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G5P MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G5P fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G6N
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G6N) val=$&half rise=1 targ v(g_G6N) val=$&half rise=1
meas tran toff trig v(en_G6N) val=$&half fall=1 targ v(g_G6N) val=$&half fall=1
meas tran eon1 when v(g_G6N)=$&low rise=1
meas tran eon2 when v(g_G6N)=$&high rise=1
meas tran eoff1 when v(g_G6N)=$&high fall=1
meas tran eoff2 when v(g_G6N)=$&low fall=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G6N MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G6N fr_driver $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G6P
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G6P) val=$&half rise=1 targ v(g_G6P) val=$&half fall=1
meas tran toff trig v(en_G6P) val=$&half fall=1 targ v(g_G6P) val=$&half rise=1
meas tran eon1 when v(g_G6P)=$&high fall=1
meas tran eon2 when v(g_G6P)=$&low fall=1
meas tran eoff1 when v(g_G6P)=$&low rise=1
meas tran eoff2 when v(g_G6P)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G6P MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G6P fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G7
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G7) val=$&half rise=1 targ v(g_G7) val=$&half rise=1
meas tran toff trig v(en_G7) val=$&half fall=1 targ v(g_G7) val=$&half fall=1
meas tran eon1 when v(g_G7)=$&low rise=1
meas tran eon2 when v(g_G7)=$&high rise=1
meas tran eoff1 when v(g_G7)=$&high fall=1
meas tran eoff2 when v(g_G7)=$&low fall=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G7 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G7 fr_driver $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G8
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G8) val=$&half rise=1 targ v(g_G8) val=$&half rise=1
meas tran toff trig v(en_G8) val=$&half fall=1 targ v(g_G8) val=$&half fall=1
meas tran eon1 when v(g_G8)=$&low rise=1
meas tran eon2 when v(g_G8)=$&high rise=1
meas tran eoff1 when v(g_G8)=$&high fall=1
meas tran eoff2 when v(g_G8)=$&low fall=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G8 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G8 fr_driver $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G9N
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G9N) val=$&half rise=1 targ v(g_G9N) val=$&half rise=1
meas tran toff trig v(en_G9N) val=$&half fall=1 targ v(g_G9N) val=$&half fall=1
meas tran eon1 when v(g_G9N)=$&low rise=1
meas tran eon2 when v(g_G9N)=$&high rise=1
meas tran eoff1 when v(g_G9N)=$&high fall=1
meas tran eoff2 when v(g_G9N)=$&low fall=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G9N MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G9N fr_driver $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G9P
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G9P) val=$&half rise=1 targ v(g_G9P) val=$&half fall=1
meas tran toff trig v(en_G9P) val=$&half fall=1 targ v(g_G9P) val=$&half rise=1
meas tran eon1 when v(g_G9P)=$&high fall=1
meas tran eon2 when v(g_G9P)=$&low fall=1
meas tran eoff1 when v(g_G9P)=$&low rise=1
meas tran eoff2 when v(g_G9P)=$&high rise=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G9P MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G9P fr_driver_p $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end
* G10
let ton = -1
let toff = -1
let eon1 = -1
let eon2 = -1
let eoff1 = -1
let eoff2 = -1
meas tran ton trig v(en_G10) val=$&half rise=1 targ v(g_G10) val=$&half rise=1
meas tran toff trig v(en_G10) val=$&half fall=1 targ v(g_G10) val=$&half fall=1
meas tran eon1 when v(g_G10)=$&low rise=1
meas tran eon2 when v(g_G10)=$&high rise=1
meas tran eoff1 when v(g_G10)=$&high fall=1
meas tran eoff2 when v(g_G10)=$&low fall=1
if ton < 0 or toff < 0 or eon1 < 0 or eon2 < 0 or eoff1 < 0 or eoff2 < 0
  echo "driver: G10 MEASURE FAILED"
else
  let ton_ns = floor(ton*1e12+0.5)/1000
  let toff_ns = floor(toff*1e12+0.5)/1000
  let eon_ns = floor((eon2-eon1)*1e12+0.5)/1000
  let eoff_ns = floor((eoff2-eoff1)*1e12+0.5)/1000
  echo "G10 fr_driver $&ton_ns $&toff_ns $&eon_ns $&eoff_ns"
  if ton < worst_on
    let worst_on = ton
  end
  if toff > worst_off
    let worst_off = toff
  end
  if eon2-eon1 > worst_edge
    let worst_edge = eon2-eon1
  end
  if eoff2-eoff1 > worst_edge
    let worst_edge = eoff2-eoff1
  end
end

* Dead time from the latest turn-off to the earliest turn-on
let dead_ns = floor((worst_on - worst_off)*1e12+0.5)/1000
let edge_ns = floor(worst_edge*1e12+0.5)/1000
echo "driver: worst dead time $&dead_ns ns, slowest edge $&edge_ns ns"

* Check for static supply current after the pulse
meas tran iidle avg i(vin) from=110n to=120n
let iidle_na = floor(-iidle*1e12+0.5)/1000
echo "driver: supply current at rest $&iidle_na nA"
echo "driver: done"
.endc
.end
