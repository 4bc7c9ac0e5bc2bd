* funnel_rail bench harness

* Pins of one macro as the system drives them. The supply comes in on vin so
* that a bench can add its own ripple. ratio: 0 = 1/4, 1 = 1/3, 2 = 1/2,
* 3 = 2/3. trim is the signed code. The load is 1 nF and a current sink that
* steps from iload to istep at tstep, and fades out below 20 mV so that the
* operating point from VOUT = 0 is defined. EN rises at ten, and a bench that
* changes the ratio drops EN at toff, sets ratio_after at tratio and raises EN
* again at ton.
.subckt fr_harness vin vout cmp vref=0.55 ratio=2 trim=0 iload=5u istep=5u tstep=1
+ trst=0.2u ten=0.5u toff=1 ton=2 ratio_after=-1 tratio=1

* clock, 8 MHz with 1 ns edges through 50 ohm
Vclock clock_src 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
Rclock clock_src clk 50

* reference, 1 kohm from a quiet source
Vref vref_src 0 {vref}
Rref vref_src vref 1k
Cref vref 0 2p

* reset and enable
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton} 0 {ton+1n} {vdd})
Ren en_src en 1k

* ratio pins, 1 kohm with 1 ns edges
.param ratio_next = {ratio_after < 0 ? ratio : ratio_after}
Vratio0 ratio0_src 0 pwl(0 {(ratio == 1 || ratio == 3) ? vdd : 0} {tratio} {(ratio == 1 || ratio == 3) ? vdd : 0}
+ {tratio+1n} {(ratio_next == 1 || ratio_next == 3) ? vdd : 0})
Rratio0 ratio0_src ratio0 1k
Vratio1 ratio1_src 0 pwl(0 {(ratio >= 2) ? vdd : 0} {tratio} {(ratio >= 2) ? vdd : 0}
+ {tratio+1n} {(ratio_next >= 2) ? vdd : 0})
Rratio1 ratio1_src ratio1 1k

* trim pins, 1 kohm, each set with a 1 ns edge at ttrim while reset holds
.param tcode = {trim < 0 ? trim + 64 : trim}
.param ttrim = {trst / 2}
Vtrim0 trim0_src 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {vdd * (floor(tcode / 1) - 2 * floor(tcode / 2))})
Vtrim1 trim1_src 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {vdd * (floor(tcode / 2) - 2 * floor(tcode / 4))})
Vtrim2 trim2_src 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {vdd * (floor(tcode / 4) - 2 * floor(tcode / 8))})
Vtrim3 trim3_src 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {vdd * (floor(tcode / 8) - 2 * floor(tcode / 16))})
Vtrim4 trim4_src 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {vdd * (floor(tcode / 16) - 2 * floor(tcode / 32))})
Vtrim5 trim5_src 0 pwl(0 0 {ttrim} 0 {ttrim+1n} {vdd * (floor(tcode / 32) - 2 * floor(tcode / 64))})
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
Rtrim5 trim5_src trim5 1k

* macro core, with an ammeter in its supply pin and one in each branch
Vsense vin vin_pin 0
Vstage vin_pin vin_stage 0
Vdrive vin_pin vin_drive 0
Vcells vin_pin vin_cells 0
Vcmp vin_pin vin_cmp 0
Xdut vin_stage vin_drive vin_cells vin_cmp 0 vout vref clk rst_n en ratio0 ratio1
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp funnel_rail_core

* domain load
Cload vout 0 1n
Bload vout 0 i = (time < tstep ? iload : istep) * tanh(max(v(vout), 0) / 0.02)
Ccmp cmp 0 5f

.ends fr_harness
