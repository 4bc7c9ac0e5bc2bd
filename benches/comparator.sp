* comparator testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param mode=0
.param held=0
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/fr_comparator.spice

* Supplies
* The comparator has its own source so that its power excludes the kit cells around it.
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Vmode modeflag 0 {mode}
Vheld heldflag 0 {held}

* Clock through the kit clock buffer, 8 MHz
Vclk clkgen 0 pulse(0 {vdd} 20n 0.5n 0.5n 62n 125n)
Rclk clkgen clksrc 50
Xclkbuf clksrc 0 0 aux aux clk sky130_fd_sc_hd__clkbuf_2

* Converter output on 1 nF, with a square wave for the power run
Vinp inpdc 0 dc 0.55
Vtoggle inpsrc inpdc pulse(0 0 45n 1n 1n 124n 250n)
Rinp inpsrc inp 50
Cinp inp 0 1n

* Reference through its source impedance
* Vpreset offsets VREF during the first decision only, so that LOW holds a known state when
* the second decision is taken.
Vref refdc 0 dc 0.55
Vpreset refsrc refdc pwl(0 0 50n 0 51n 0)
Rref refsrc inm 1k
Cref inm 0 2p

* Offset code and HYST through kit buffers
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4 0 dc 0
Vc5 c5 0 dc 0
Vc6 c6 0 dc 0
Vh h 0 dc 0
Xb0 c0 0 0 aux aux d0 sky130_fd_sc_hd__buf_2
Xb1 c1 0 0 aux aux d1 sky130_fd_sc_hd__buf_2
Xb2 c2 0 0 aux aux d2 sky130_fd_sc_hd__buf_2
Xb3 c3 0 0 aux aux d3 sky130_fd_sc_hd__buf_2
Xb4 c4 0 0 aux aux d4 sky130_fd_sc_hd__buf_2
Xb5 c5 0 0 aux aux d5 sky130_fd_sc_hd__buf_2
Xb6 c6 0 0 aux aux d6 sky130_fd_sc_hd__buf_2
Xbh h 0 0 aux aux hyst sky130_fd_sc_hd__buf_1

* Device under test and its loads
Xdut inp inm clk d0 d1 d2 d3 d4 d5 d6 hyst low rdy vdd 0 fr_comparator
Xlowload low 0 0 aux aux lowbuf sky130_fd_sc_hd__buf_1
Xrdyload rdy 0 0 aux aux rdybuf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let vddv = @vdd[dc]
let half = vddv / 2
let runmode = @vmode[dc]
let failures = 0
let lsbguess = 0.00125 * vddv / 1.8
let value = 0

* Threshold jobs: common mode, code, HYST, VREF offset at the first edge
* compose reads "16 -16" as one difference, so negative values stand in parentheses.
* Mode 0 takes the DAC step at three common modes and HYST in both states. Mode 1 takes a
* mismatch sample's offset at three common modes, its step at 0.55 V, and leaves three jobs
* for the residual after trim. Mode 2 holds a code found in mode 1 at three common modes.
let heldcode = @vheld[dc]
if runmode eq 0
  compose jobcm values 0.35 0.35 0.35 0.55 0.55 0.55 1.0 1.0 1.0 0.55 0.55 0.55 0.55
  compose jobcode values 0 16 (-16) 0 16 (-16) 0 16 (-16) 0 0 0 0
  compose jobhyst values 0 0 0 0 0 0 0 0 0 0 0 1 1
  compose jobpre values 0 0 0 0 0 0 0 0 0 0.05 (-0.05) 0.05 (-0.05)
end
if runmode eq 2
  compose jobcm values 0.35 0.55 1.0
  let jobcode = vector(3) * 0 + heldcode
  let jobhyst = vector(3) * 0
  let jobpre = vector(3) * 0
end
if runmode eq 1
  compose jobcm values 0.35 0.55 1.0 0.55 0.55 0.35 0.55 1.0
  compose jobcode values 0 0 0 16 (-16) 0 0 0
  compose jobhyst values 0 0 0 0 0 0 0 0
  compose jobpre values 0 0 0 0 0 0 0 0
end
let jobs = length(jobcm)
let thresholds = vector(jobs)
let offsets = vector(3)

let job = 0
while job < jobs
  let cm = jobcm[job]
  let code = jobcode[job]
  let icm = (cm gt 0.4) + (cm gt 0.7)

  * Mode 1 trims at 0.55 V after its fifth job
  if (runmode eq 1) and (job eq 5)
    let lsb = (thresholds[3] - thresholds[4]) / 32
    let trim = -1 * floor(thresholds[1] / lsb + 0.5)
    let trim = max(min(trim, 31), -32)
    echo "trim_code = $&trim"
  end
  if (runmode eq 1) and (job ge 5)
    let code = trim
  end

  * Set the code, HYST and the first-edge offset
  let u = code + 128 * (code lt 0)
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(u / 2^$bit) - 2 * floor(u / 2^($bit + 1))) * vddv
    alter vc$bit dc = $&level
  end
  let level = jobhyst[job] * vddv
  alter vh dc = $&level
  let pre = jobpre[job]
  alter @vpreset[pwl] = [ 0 $&pre 50n $&pre 51n 0 ]
  alter vref dc = $&cm

  * Bisect V(INP) - VREF around the expected threshold
  let centre = offsets[icm] * (code ne 0) + code * lsbguess
  let width = 0.04 - 0.03 * (code ne 0)
  let iteration = 2 * (code ne 0)
  if runmode eq 2
    let centre = 0
    let width = 0.04
    let iteration = 0
  end
  let lo = centre - width
  let hi = centre + width
  while iteration < 10
    let mid = (lo + hi) / 2
    let vin = cm + mid
    alter vinp dc = $&vin
    tran 0.1n 170n
    let lowlevel = v(low)[length(v(low)) - 1]
    if lowlevel gt half
      let lo = mid
    else
      let hi = mid
    end
    destroy tran1
    let iteration = iteration + 1
  end
  let thresholds[job] = (lo + hi) / 2
  if (code eq 0) and (jobhyst[job] eq 0) and (jobpre[job] eq 0)
    let offsets[icm] = thresholds[job]
  end
  if (lo le centre - width + 0.0001) or (hi ge centre + width - 0.0001)
    echo "threshold outside the search window at job $&job"
    let failures = failures + 1
  end
  let value = thresholds[job] * 1000
  let hystlevel = jobhyst[job]
  echo "  cm $&cm V code $&code hyst $&hystlevel preset $&pre: threshold $&value mV"
  let job = job + 1
end
alter @vpreset[pwl] = [ 0 0 50n 0 51n 0 ]
alter vh dc = 0

* Report the thresholds with the code held
if runmode eq 2
  echo "held_code = $&heldcode"
  let value = thresholds[0] * 1000
  echo "held_035_mv = $&value"
  let value = thresholds[1] * 1000
  echo "held_055_mv = $&value"
  let value = thresholds[2] * 1000
  echo "held_100_mv = $&value"
  echo "failures = $&failures"
  quit
end

* Report offsets, steps and residuals
let value = offsets[1] * 1000
echo "offset_055_mv = $&value"
let value = offsets[0] * 1000
echo "offset_035_mv = $&value"
let value = offsets[2] * 1000
echo "offset_100_mv = $&value"
if runmode eq 1
  let value = lsb * 1000
  echo "lsb_055_mv = $&value"
  let value = thresholds[5] * 1000
  echo "residual_035_mv = $&value"
  let value = thresholds[6] * 1000
  echo "residual_055_mv = $&value"
  let value = thresholds[7] * 1000
  echo "residual_100_mv = $&value"
  echo "failures = $&failures"
  quit
end
let lsbs = vector(3)
let lsbs[0] = (thresholds[1] - thresholds[2]) / 32
let lsbs[1] = (thresholds[4] - thresholds[5]) / 32
let lsbs[2] = (thresholds[7] - thresholds[8]) / 32
let value = lsbs[0] * 1000
echo "lsb_035_mv = $&value"
let value = lsbs[1] * 1000
echo "lsb_055_mv = $&value"
let value = lsbs[2] * 1000
echo "lsb_100_mv = $&value"
let value = (vecmax(lsbs) - vecmin(lsbs)) / mean(lsbs) * 100
echo "lsb_spread_pct = $&value"
let value = 64 * lsbs[1] * 1000
echo "dac_range_mv = $&value"

* Hysteresis in both states of HYST
* The threshold after a LOW decision must sit above the one after a high decision.
let value = (thresholds[9] - thresholds[10]) / 2 * 1000
echo "hyst_off_mv = $&value"
let value = (thresholds[11] - thresholds[3]) * 1000
echo "hyst_low_high_mv = $&value"
let value = (thresholds[12] - thresholds[3]) * 1000
echo "hyst_low_low_mv = $&value"
let hystwidth = (thresholds[11] - thresholds[12]) / 2 * 1000
echo "hyst_mv = $&hystwidth"
if (hystwidth lt 1.5) or (hystwidth gt 4)
  echo "hysteresis out of range"
  let failures = failures + 1
end
if abs(thresholds[9] - thresholds[10]) gt 0.0003
  echo "hysteresis present with HYST low"
  let failures = failures + 1
end

* Time the decision at 1 mV overdrive on either side, and the ready margin
* The square wave puts the opposite side on the second edge, so LOW changes at the third.
* The margin runs from LOW within 10% of its new level to RDY at half supply.
let decisions = vector(3)
let margins = vector(2)
let margins[0] = 1
let margins[1] = 1
let icm = 0
while icm < 3
  let cm = 0.35 + 0.2 * (icm ge 1) + 0.45 * (icm ge 2)
  alter vref dc = $&cm
  let worst = 0
  let vin = cm + offsets[icm]
  alter vinp dc = $&vin
  foreach side 1 -1
    let first = $side * 0.001
    let second = -1 * first
    alter @vtoggle[pulse] = [ $&first $&second 45n 1n 1n 124n 250n ]
    let settle = vddv * (0.1 + 0.8 * ($side lt 0))
    tran 0.1n 380n
    let tclock = -1
    let tready = -1
    let tsettle = -1
    meas tran tclock when v(clk)=$&half rise=3
    meas tran tready when v(rdy)=$&half rise=3
    meas tran tsettle when v(low)=$&settle td=$&tclock
    meas tran lowlevel find v(low) at=330n
    meas tran rdyidle max v(rdy) from=215n to=265n
    if (tclock lt 0) or (tready lt tclock) or (tsettle lt tclock)
      echo "decision missing at $&cm V, side $side"
      let failures = failures + 1
    else
      let worst = max(worst, tready - tclock)
      let margin = tready - tsettle
      let index = ($side lt 0)
      let margins[index] = min(margins[index], margin)
      let value = margin * 1e12
      echo "  cm $&cm V side $side: ready $&value ps after LOW settled"
    end
    if ((lowlevel gt half) and ($side gt 0)) or ((lowlevel lt half) and ($side lt 0))
      echo "wrong decision at $&cm V, side $side"
      let failures = failures + 1
    end
    if rdyidle gt 0.1 * vddv
      echo "RDY high while CLK is low at $&cm V, side $side"
      let failures = failures + 1
    end
    destroy tran1
  end
  let decisions[icm] = worst * 1e9
  let icm = icm + 1
end
alter @vtoggle[pulse] = [ 0 0 45n 1n 1n 124n 250n ]
let value = decisions[0]
echo "decision_035_ns = $&value"
let value = decisions[1]
echo "decision_055_ns = $&value"
let value = decisions[2]
echo "decision_100_ns = $&value"
let value = margins[0] * 1e12
echo "ready_margin_low_fall_ps = $&value"
let value = margins[1] * 1e12
echo "ready_margin_low_rise_ps = $&value"
if vecmin(margins) le 0
  echo "RDY rose before LOW settled"
  let failures = failures + 1
end

* Take power over eight periods with the decision toggling, HYST low then high
* The square wave changes 100 ns before each edge, so the 1 nF input has settled.
alter vref dc = 0.55
let vin = 0.55 + offsets[1]
alter vinp dc = $&vin
alter @vtoggle[pulse] = [ 0.01 -0.01 45n 1n 1n 124n 250n ]
foreach hystlevel 0 1
  let level = $hystlevel * vddv
  alter vh dc = $&level
  tran 0.1n 1280n
  meas tran supply avg i(vdd) from=270n to=1270n
  meas tran after2 find v(low) at=330n
  meas tran after3 find v(low) at=455n
  let value = -1 * supply * vddv * 1e6
  if $hystlevel eq 0
    echo "power_uw = $&value"
  else
    echo "power_hyst_uw = $&value"
  end
  if (after2 gt half) or (after3 lt half)
    echo "decision did not toggle in the power run"
    let failures = failures + 1
  end
  destroy tran1
end

echo "failures = $&failures"
.endc
.end
