funnel_rail trim search at 27 C, 1.8 V and VREF = 0.55 V
.include cells/fr_comparator.spice
.include cells/fr_driver.spice
.include cells/fr_power_stage.spice
.include cells/funnel_rail.spice

* The datasheet trim: EN low, VOUT forced to VREF, and TRIM found by
* successive approximation on CMP. The control script holds each trial code
* for three clocks and reads CMP in the middle of the third.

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
Vforce force_src 0 0.55
Rforce force_src vout 10

* reset released, enable low, trim pins from the tester
Vrst rst_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
Rrst rst_src rst_n 1k
Ven en 0 0
Vratio0 ratio0 0 0
Vratio1 ratio1 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0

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

  * apply the next trial in two's complement
  let pattern = trial + 32 - 64 * floor((trial + 32) / 64)
  let b = 0
  repeat 6
    let bitvalue = floor(pattern / 2) * 2
    let level = (pattern - bitvalue) * supply
    alter vtrim$&b dc = $&level
    let pattern = floor(pattern / 2)
    let b = b + 1
  end
  let k = k + 1
end

let trim_code = trial - 32
echo "trim_code = $&trim_code"
.endc
.end
