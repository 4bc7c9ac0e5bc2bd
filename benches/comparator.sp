* comparator testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param mode=0
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/fr_comparator.spice

* Supplies
* The comparator has its own source so that its power excludes the kit cells around it.
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Vmode modeflag 0 {mode}

* Clock through the kit clock buffer, 8 MHz
Vclk clkgen 0 pulse(0 {vdd} 20n 0.5n 0.5n 62n 125n)
Rclk clkgen clksrc 50
Xclkbuf clksrc 0 0 aux aux clk sky130_fd_sc_hd__clkbuf_2

* Converter output on 1 nF
Vinp inpsrc 0 dc 0.55
Rinp inpsrc inp 50
Cinp inp 0 1n

* Reference through its source impedance
Vref refsrc 0 dc 0.55
Rref refsrc inm 1k
Cref inm 0 2p

* Offset code through kit buffers
* Bstep raises D4 10 ns after the second rising edge while Vstep is 1, for the code-change check.
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4a 0 dc 0
Vc5 c5 0 dc 0
Vc6 c6 0 dc 0
Vstep stepflag 0 dc 0
Bstep c4 c4a v = v(stepflag) * {vdd} * min(max((time - 155n) / 0.5n, 0), 1)
Xb0 c0 0 0 aux aux d0 sky130_fd_sc_hd__buf_2
Xb1 c1 0 0 aux aux d1 sky130_fd_sc_hd__buf_2
Xb2 c2 0 0 aux aux d2 sky130_fd_sc_hd__buf_2
Xb3 c3 0 0 aux aux d3 sky130_fd_sc_hd__buf_2
Xb4 c4 0 0 aux aux d4 sky130_fd_sc_hd__buf_2
Xb5 c5 0 0 aux aux d5 sky130_fd_sc_hd__buf_2
Xb6 c6 0 0 aux aux d6 sky130_fd_sc_hd__buf_2

* Device under test and its loads
Xdut inp inm clk d0 d1 d2 d3 d4 d5 d6 low rdy vdd 0 fr_comparator
Xlowload low 0 0 aux aux lowbuf sky130_fd_sc_hd__buf_1
Xrdyload rdy 0 0 aux aux rdybuf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let vddv = @vdd[dc]
let half = vddv / 2
let runmode = @vmode[dc]
let failures = 0
let commons = vector(3)
let commons[0] = 0.35
let commons[1] = 0.55
let commons[2] = 1.0
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = -16
let thresholds = vector(9)
let decisions = vector(3)
let lsbs = vector(3)
let value = 0
let power = 0
let kick = 0
let kickpeak = 0

* Run every common mode in turn
let icm = 0
while icm < 3
  let cm = commons[icm]
  alter vref dc = $&cm
  echo "common mode $&cm V"

  * Find the threshold at each code by bisection of V(INP) - VREF
  let icode = 0
  while icode < 3
    let wanted = (runmode eq 0) or (icm eq 1)
    if wanted
      let code = codes[icode]
      let u = code + 128 * (code lt 0)
      let bit = (floor(u / 1) - 2 * floor(u / 2)) * vddv
      alter vc0 dc = $&bit
      let bit = (floor(u / 2) - 2 * floor(u / 4)) * vddv
      alter vc1 dc = $&bit
      let bit = (floor(u / 4) - 2 * floor(u / 8)) * vddv
      alter vc2 dc = $&bit
      let bit = (floor(u / 8) - 2 * floor(u / 16)) * vddv
      alter vc3 dc = $&bit
      let bit = (floor(u / 16) - 2 * floor(u / 32)) * vddv
      alter vc4 dc = $&bit
      let bit = (floor(u / 32) - 2 * floor(u / 64)) * vddv
      alter vc5 dc = $&bit
      let bit = (floor(u / 64) - 2 * floor(u / 128)) * vddv
      alter vc6 dc = $&bit
      let lo = -0.12
      let hi = 0.12
      let iteration = 0
      while iteration < 13
        let mid = (lo + hi) / 2
        let vin = cm + mid
        alter vinp dc = $&vin
        tran 0.1n 200n
        let lowlevel = v(low)[length(v(low)) - 1]
        if lowlevel gt half
          let lo = mid
        else
          let hi = mid
        end
        destroy tran1
        let iteration = iteration + 1
      end
      let thresholds[3 * icm + icode] = (lo + hi) / 2
      let value = (lo + hi) / 2 * 1000
      echo "  code $&code threshold $&value mV"
    end
    let icode = icode + 1
  end
  let icm = icm + 1
end

* Report thresholds and DAC steps
let lsbs[0] = (thresholds[1] - thresholds[2]) / 32
let lsbs[1] = (thresholds[4] - thresholds[5]) / 32
let lsbs[2] = (thresholds[7] - thresholds[8]) / 32
let value = thresholds[3] * 1000
echo "offset_055_mv = $&value"
if runmode eq 0
  let value = thresholds[0] * 1000
  echo "offset_035_mv = $&value"
  let value = thresholds[6] * 1000
  echo "offset_100_mv = $&value"
  let value = lsbs[0] * 1000
  echo "lsb_035_mv = $&value"
  let value = lsbs[2] * 1000
  echo "lsb_100_mv = $&value"
  let value = (vecmax(lsbs) - vecmin(lsbs)) / mean(lsbs) * 100
  echo "lsb_spread_pct = $&value"
end
let value = lsbs[1] * 1000
echo "lsb_055_mv = $&value"

* Trim at 0.55 V and read the residual at the other common modes
let trim = -1 * floor(thresholds[3] / lsbs[1] + 0.5)
echo "trim_code = $&trim"
let u = trim + 128 * (trim lt 0)
let bit = (floor(u / 1) - 2 * floor(u / 2)) * vddv
alter vc0 dc = $&bit
let bit = (floor(u / 2) - 2 * floor(u / 4)) * vddv
alter vc1 dc = $&bit
let bit = (floor(u / 4) - 2 * floor(u / 8)) * vddv
alter vc2 dc = $&bit
let bit = (floor(u / 8) - 2 * floor(u / 16)) * vddv
alter vc3 dc = $&bit
let bit = (floor(u / 16) - 2 * floor(u / 32)) * vddv
alter vc4 dc = $&bit
let bit = (floor(u / 32) - 2 * floor(u / 64)) * vddv
alter vc5 dc = $&bit
let bit = (floor(u / 64) - 2 * floor(u / 128)) * vddv
alter vc6 dc = $&bit
let residuals = vector(3)
let icm = 0
while icm < 3
  let cm = commons[icm]
  alter vref dc = $&cm
  let lo = -0.12
  let hi = 0.12
  let iteration = 0
  while iteration < 13
    let mid = (lo + hi) / 2
    let vin = cm + mid
    alter vinp dc = $&vin
    tran 0.1n 200n
    let lowlevel = v(low)[length(v(low)) - 1]
    if lowlevel gt half
      let lo = mid
    else
      let hi = mid
    end
    destroy tran1
    let iteration = iteration + 1
  end
  let residuals[icm] = (lo + hi) / 2 * 1000
  let icm = icm + 1
end
let value = residuals[0]
echo "residual_035_mv = $&value"
let value = residuals[1]
echo "residual_055_mv = $&value"
let value = residuals[2]
echo "residual_100_mv = $&value"

if runmode eq 1
  quit
end

* Restore code 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0

* Time the decision at 1 mV overdrive on either side, and take power and kickback
let icm = 0
while icm < 3
  let cm = commons[icm]
  alter vref dc = $&cm
  let worst = 0
  foreach side 1 -1
    let vin = cm + thresholds[3 * icm] + $side * 0.001
    alter vinp dc = $&vin
    tran 0.1n 400n
    let tclock = -1
    let tready = -1
    meas tran tclock when v(clk)=$&half rise=3
    meas tran tready when v(rdy)=$&half rise=3
    meas tran lowlevel find v(low) at=330n
    meas tran supply avg i(vdd) from=145n to=395n
    meas tran pin avg v(inm) from=145n to=395n
    meas tran pinlow min v(inm) from=145n to=395n
    meas tran pinhigh max v(inm) from=145n to=395n
    if (tclock lt 0) or (tready lt tclock)
      echo "decision missing at $&cm V, side $side"
      let failures = failures + 1
    else
      if tready - tclock gt worst
        let worst = tready - tclock
      end
    end
    if ((lowlevel gt half) and ($side gt 0)) or ((lowlevel lt half) and ($side lt 0))
      echo "wrong decision at $&cm V, side $side"
      let failures = failures + 1
    end
    let power = -1 * supply * vddv * 1e6
    let kick = (pin - cm) * 1000
    let kickpeak = (pinhigh - pinlow) * 1000
    destroy tran1
  end
  let decisions[icm] = worst * 1e9
  if icm eq 0
    let value = decisions[0]
    echo "decision_035_ns = $&value"
  end
  if icm eq 1
    let value = decisions[1]
    echo "decision_055_ns = $&value"
    echo "power_uw = $&power"
    echo "kickback_mv = $&kick"
    echo "kickback_peak_mv = $&kickpeak"
  end
  if icm eq 2
    let value = decisions[2]
    echo "decision_100_ns = $&value"
  end
  let icm = icm + 1
end

* Take power at code +16 with 10 mV overdrive at 0.55 V
alter vc4 dc = $&vddv
alter vref dc = 0.55
let vin = 0.55 + thresholds[4] + 0.01
alter vinp dc = $&vin
tran 0.1n 400n
meas tran supply avg i(vdd) from=145n to=395n
let value = -1 * supply * vddv * 1e6
echo "power_code16_uw = $&value"
destroy tran1
alter vc4 dc = 0

* Change the code after a decision
* At 3 LSB above the code 0 threshold LOW must stay low after D4 rises in the high phase,
* then go high at the next edge because code 16 raised the threshold by 20 mV.
alter vstep dc = 1
let vin = 0.55 + thresholds[3] + 3 * lsbs[1]
alter vinp dc = $&vin
tran 0.1n 300n
meas tran before find v(low) at=154n
meas tran during find v(low) at=200n
meas tran after find v(low) at=290n
let held = (before lt half) and (during lt half) and (after gt half)
echo "code_change_ok = $&held"
if held eq 0
  let failures = failures + 1
end
destroy tran1
alter vstep dc = 0

echo "failures = $&failures"
.endc
.end
