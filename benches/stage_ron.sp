* stage on-resistance sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include cells/fr_power_stage.spice

* Supplies and the swept node
* The throttle cases hold every other plate at the top-plate voltage, so no off switch leaks into the measured current.
Vin vin 0 {vdd}
Vbelow vbelow 0 {vdd-0.01}
Vground10 ground10 0 0.01
Vnode node 0 0
Vabove above node 0.01

* s1_w1
Vm_s1_w1 vbelow t_s1_w1 0
X_s1_w1 vin vbelow 0 t_s1_w1 vbelow vbelow vbelow
+ 0 vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s1_w2
Vm_s1_w2 vbelow t_s1_w2 0
X_s1_w2 vin vbelow 0 t_s1_w2 vbelow vbelow vbelow
+ vin 0 vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s1_w4
Vm_s1_w4 vbelow t_s1_w4 0
X_s1_w4 vin vbelow 0 t_s1_w4 vbelow vbelow vbelow
+ vin vin 0 vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s1_w8
Vm_s1_w8 vbelow t_s1_w8 0
X_s1_w8 vin vbelow 0 t_s1_w8 vbelow vbelow vbelow
+ vin vin vin 0 vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s1_w16
Vm_s1_w16 vbelow t_s1_w16 0
X_s1_w16 vin vbelow 0 t_s1_w16 vbelow vbelow vbelow
+ vin vin vin vin 0 vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s1_w32
Vm_s1_w32 vbelow t_s1_w32 0
X_s1_w32 vin vbelow 0 t_s1_w32 vbelow vbelow vbelow
+ vin vin vin vin vin 0 vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s1_c63
Vm_s1_c63 vbelow t_s1_c63 0
X_s1_c63 vin vbelow 0 t_s1_c63 vbelow vbelow vbelow
+ 0 0 0 0 0 0 vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s2_c63
Vm_s2_c63 vbelow t_s2_c63 0
X_s2_c63 vin vbelow 0 vbelow vbelow t_s2_c63 vbelow
+ vin vin vin vin vin vin 0 0 0 0 0 0
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s3n
Vm_s3n above t_s3n 0
X_s3n vin node 0 t_s3n node node node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s3p
Vm_s3p above t_s3p 0
X_s3p vin node 0 t_s3p node node node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 0 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s3
Vm_s3 above t_s3 0
X_s3 vin node 0 t_s3 node node node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ vin 0 0 vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s4n
Vm_s4n above t_s4n 0
X_s4n vin node 0 node node t_s4n node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin vin vin 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s4p
Vm_s4p above t_s4p 0
X_s4p vin node 0 node node t_s4p node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 0 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s4
Vm_s4 above t_s4 0
X_s4 vin node 0 node node t_s4 node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin vin 0 0 vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s5n
Vm_s5n above t_s5n 0
X_s5n vin node 0 node t_s5n node node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin vin vin 0 vin 0 0 0 vin 0 fr_stage_switches

* s5p
Vm_s5p above t_s5p 0
X_s5p vin node 0 node t_s5p node node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 0 0 vin 0 0 0 vin 0 fr_stage_switches

* s5
Vm_s5 above t_s5 0
X_s5 vin node 0 node t_s5 node node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin vin 0 0 vin 0 0 0 vin 0 fr_stage_switches

* s6n
Vm_s6n above t_s6n 0
X_s6n vin node 0 node node node t_s6n
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin vin vin 0 0 0 vin 0 fr_stage_switches

* s6p
Vm_s6p above t_s6p 0
X_s6p vin node 0 node node node t_s6p
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 0 0 0 0 vin 0 fr_stage_switches

* s6
Vm_s6 above t_s6 0
X_s6 vin node 0 node node node t_s6
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin vin 0 0 0 0 vin 0 fr_stage_switches

* s7
Vm_s7 ground10 t_s7 0
X_s7 vin node 0 node t_s7 node node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin vin 0 0 vin 0 fr_stage_switches

* s8
Vm_s8 ground10 t_s8 0
X_s8 vin node 0 node node node t_s8
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 vin 0 vin 0 fr_stage_switches

* s9n
Vm_s9n above t_s9n 0
X_s9n vin node 0 node node t_s9n node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 vin vin 0 fr_stage_switches

* s9p
Vm_s9p above t_s9p 0
X_s9p vin node 0 node node t_s9p node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 0 0 fr_stage_switches

* s9
Vm_s9 above t_s9 0
X_s9 vin node 0 node node t_s9 node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 vin 0 0 fr_stage_switches

* s10
Vm_s10 above t_s10 0
X_s10 vin node 0 node node t_s10 node
+ vin vin vin vin vin vin vin vin vin vin vin vin
+ 0 vin 0 vin 0 vin 0 vin 0 0 0 vin vin fr_stage_switches

.control
set width=220
echo "stage_ron: sweeping node voltage"
op
let supply = v(vin)
dc Vnode 0 $&supply 0.05
let last = length(v(node)) - 1

* Print the throttle at VIN
echo "stage_ron: throttle at the VIN node, ohm"
echo "switch      R_at_VIN   G/(weight*G_unit)"
let gunit = abs(i(vm_s1_w1)[0])/0.01
let weight = 1
foreach sw s1_w1 s1_w2 s1_w4 s1_w8 s1_w16 s1_w32 s1_c63 s2_c63
  let r = abs(0.01/i(vm_$sw)[0])
  let rounded = floor(r + 0.5)
  let ratio = floor(1000/(r*gunit*weight) + 0.5)/1000
  echo "$sw $&rounded $&ratio"
  let weight = weight*2
  if weight > 32
    let weight = 63
  end
end

* Print the ground switches at VSS
echo "stage_ron: ground switches at the VSS node, ohm"
foreach sw s7 s8
  let r = floor(0.01/i(vm_$sw)[0] + 0.5)
  echo "$sw $&r"
end

* Print the others against node voltage
echo "stage_ron: switches against node voltage, ohm"
echo "switch 0.00 0.35 0.55 0.70 0.75 0.80 1.00 1.10 VIN"
foreach sw s3n s3p s3 s4n s4p s4 s5n s5p s5 s6n s6p s6 s9n s9p s9 s10
  let r = floor(abs(0.01/i(vm_$sw)) + 0.5)
  let r = r - (r - 1e6)*(r gt 1e6)
  let at000 = r[0]
  let at035 = r[7]
  let at055 = r[11]
  let at070 = r[14]
  let at075 = r[15]
  let at080 = r[16]
  let at100 = r[20]
  let at110 = r[22]
  let atvin = r[last]
  echo "$sw $&at000 $&at035 $&at055 $&at070 $&at075 $&at080 $&at100 $&at110 $&atvin"
end
echo "stage_ron: done"
.endc
.end
