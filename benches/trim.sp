funnel_rail trim search at 27 C, 1.8 V and VREF = 0.55 V
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice

* The datasheet trim: EN low, VOUT forced half a nominal DAC step above VREF,
* and TRIM found by successive approximation on CMP. The control script holds
* each trial code for three clocks and reads CMP in the middle of the third.
* The largest code with CMP low then puts the threshold within half a step of
* VREF, where forcing VOUT to VREF itself would leave it 0 to 1 step below.

* macro, first so that its mismatch draw matches the regulation run
Xdut vin_pin 0 vout vref clk rst_n en ratio0 ratio1 trim0 trim1 trim2 trim3 trim4 trim5 cmp
+ funnel_rail
Vsense vin vin_pin 0
Ccmp cmp 0 5f

* supply, 1 ohm source with board decoupling
Vsupply vin_src 0 {vdd}
Rsupply vin_src vin 1
Csupply vin 0 2n

* clock, 8 MHz with 1 ns edges through 50 ohm
Vclock clock_src 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
Rclock clock_src clk 50

* reference and forced output
Vref vref_src 0 0.55
Rref vref_src vref 1k
Cref vref 0 2p
Vforce force_src 0 {0.55 + hold}
Rforce force_src vout 10
.param hold = 0.6m

* reset released, enable low, trim pins from the tester through 1 kohm
Vrst rst_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 0
Ren en_src en 1k
Vratio0 ratio0_src 0 0
Rratio0 ratio0_src ratio0 1k
Vratio1 ratio1_src 0 0
Rratio1 ratio1_src ratio1 1k
Vtrim0 trim0_src 0 pwl(0 0 1 0)
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 pwl(0 0 1 0)
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 pwl(0 0 1 0)
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 pwl(0 0 1 0)
Rtrim3 trim3_src trim3 1k
Vtrim4 trim4_src 0 pwl(0 0 1 0)
Rtrim4 trim4_src trim4 1k
Vtrim5 trim5_src 0 pwl(0 0 1 0)
Rtrim5 trim5_src trim5 1k

.control
set num_threads=1
save v(cmp) v(vin)
let supply = 1.8
let trial = 32
let step = 32

* stop in the middle of the third clock of every trial
let k = 0
repeat 6
  let stop_at = 1.13u + k * 375n
  stop when time = $&stop_at
  let k = k + 1
end

tran 1n 3.4u 0 10n
let k = 0
repeat 6
  if k > 0
    resume
  end
  let n = length(time)
  let low = v(cmp)[n - 1]
  let tried = trial - 32
  echo "trim step $&k: code $&tried, cmp $&low V"
  if low > supply / 2
    let trial = trial - step
  end
  let step = step / 2
  if step ge 1
    let trial = trial + step
  end

  * apply the next trial in two's complement, each pin with a 1 ns edge 5 ns on
  let pattern = trial + 32 - 64 * floor((trial + 32) / 64)
  let previous = tried + 32 - 64 * floor((tried + 32) / 64)
  let new_levels = vector(6)
  let old_levels = vector(6)
  let b = 0
  repeat 6
    let new_levels[b] = (pattern - 2 * floor(pattern / 2)) * supply
    let old_levels[b] = (previous - 2 * floor(previous / 2)) * supply
    let pattern = floor(pattern / 2)
    let previous = floor(previous / 2)
    let b = b + 1
  end

  * alter takes no indexed vector in its list, so each level is a scalar
  let t_edge = time[n - 1] + 5n
  let t_done = t_edge + 1n
  let n0 = new_levels[0]
  let n1 = new_levels[1]
  let n2 = new_levels[2]
  let n3 = new_levels[3]
  let n4 = new_levels[4]
  let n5 = new_levels[5]
  let o0 = old_levels[0]
  let o1 = old_levels[1]
  let o2 = old_levels[2]
  let o3 = old_levels[3]
  let o4 = old_levels[4]
  let o5 = old_levels[5]
  alter @vtrim0[pwl] = [ 0 $&o0 $&t_edge $&o0 $&t_done $&n0 ]
  alter @vtrim1[pwl] = [ 0 $&o1 $&t_edge $&o1 $&t_done $&n1 ]
  alter @vtrim2[pwl] = [ 0 $&o2 $&t_edge $&o2 $&t_done $&n2 ]
  alter @vtrim3[pwl] = [ 0 $&o3 $&t_edge $&o3 $&t_done $&n3 ]
  alter @vtrim4[pwl] = [ 0 $&o4 $&t_edge $&o4 $&t_done $&n4 ]
  alter @vtrim5[pwl] = [ 0 $&o5 $&t_edge $&o5 $&t_done $&n5 ]
  let k = k + 1
end

let trim_code = trial - 32
echo "trim_code = $&trim_code"
.endc
.end
