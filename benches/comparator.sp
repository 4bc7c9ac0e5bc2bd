fr_comparator thresholds, DAC step, hysteresis, decision time, strobes and power
.include cells/fr_comparator.spice
.include benches/comparator_fixture.spice

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
let guess = 0.00125 * supply / 1.8
let failures = 0

* list the threshold jobs: common mode, code, HYST and the VREF offset at the first edge
* compose reads "16 -16" as one difference, so negative values stand in parentheses.
compose job_cm values 0.35 0.35 0.35 0.55 0.55 0.55 1.0 1.0 1.0 0.55 0.55 0.55 0.55
compose job_code values 0 16 (-16) 0 16 (-16) 0 16 (-16) 0 0 0 0
compose job_hyst values 0 0 0 0 0 0 0 0 0 0 0 1 1
compose job_preset values 0 0 0 0 0 0 0 0 0 0.05 (-0.05) 0.05 (-0.05)
let thresholds = vector(13)
echo "| common mode (V) | code | HYST | VREF offset at the first edge (V) | threshold (mV) |"
let job = 0
while job < 13
  let cm = job_cm[job]
  let code = job_code[job]

  * set the code, HYST, the first-edge offset and VREF
  let word = code + 128 * (code lt 0)
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))) * supply
    alter vc$bit dc = $&level
  end
  let level = job_hyst[job] * supply
  alter vh dc = $&level
  let preset = job_preset[job]
  alter @vpreset[pwl] = [ 0 $&preset 50n $&preset 51n 0 ]
  alter vref dc = $&cm

  * bisect V(INP) - VREF to 0.08 mV in runs of two clocks, near code 0 plus the expected step
  let centre = 0
  let width = 0.04
  let iteration = 0
  if code ne 0
    let centre = thresholds[3 * floor(job / 3)] + code * guess
    let width = 0.01
    let iteration = 2
  end
  let lo = centre - width
  let hi = centre + width
  while iteration < 10
    let mid = (lo + hi) / 2
    let level = cm + mid
    alter vinp dc = $&level
    tran 0.1n 170n
    if v(low)[length(v(low)) - 1] gt half
      let lo = mid
    else
      let hi = mid
    end
    destroy all
    let iteration = iteration + 1
  end
  let thresholds[job] = (lo + hi) / 2
  if (lo le centre - width + 0.0001) or (hi ge centre + width - 0.0001)
    echo "comparator: threshold outside the search window at job $&job"
    let failures = failures + 1
  end
  let value = thresholds[job] * 1000
  let hyst = job_hyst[job]
  echo "| $&cm | $&code | $&hyst | $&preset | $&value |"
  let job = job + 1
end
alter @vpreset[pwl] = [ 0 0 50n 0 51n 0 ]
alter vh dc = 0

* derive the offsets, the DAC step over 32 codes, and the hysteresis with HYST low and high
let offset_035_mv = thresholds[0] * 1000
let offset_055_mv = thresholds[3] * 1000
let offset_100_mv = thresholds[6] * 1000
let steps = vector(3)
let steps[0] = (thresholds[1] - thresholds[2]) / 32
let steps[1] = (thresholds[4] - thresholds[5]) / 32
let steps[2] = (thresholds[7] - thresholds[8]) / 32
let lsb_035_mv = steps[0] * 1000
let lsb_055_mv = steps[1] * 1000
let lsb_100_mv = steps[2] * 1000
let lsb_spread_pct = (vecmax(steps) - vecmin(steps)) / mean(steps) * 100
let dac_range_mv = 64 * lsb_055_mv
let hyst_off_mv = (thresholds[9] - thresholds[10]) / 2 * 1000
let hyst_low_high_mv = (thresholds[11] - thresholds[3]) * 1000
let hyst_low_low_mv = (thresholds[12] - thresholds[3]) * 1000
let hyst_mv = (thresholds[11] - thresholds[12]) / 2 * 1000
if hyst_mv lt 1.5 or hyst_mv gt 4 or abs(hyst_off_mv) gt 0.15
  echo "comparator: hysteresis out of range"
  let failures = failures + 1
end

* time the decision at 1 mV overdrive on either side, from CLK to LOW at half supply
* The input sits on the other side at the edge before, so LOW changes at the third edge.
* The strobe lead runs from BELOW to LOW at half supply, the least over the three common
* modes, and both strobes must sit under 10% of VDD just ahead of the timed edge.
let decisions = vector(3)
let lead = 1
let icm = 0
while icm < 3
  let cm = job_cm[3 * icm]
  alter vref dc = $&cm
  let level = cm + thresholds[3 * icm]
  alter vinp dc = $&level
  let worst = 0
  foreach side 1 -1
    let first = $side * 0.001
    let second = -1 * first
    alter @vtoggle[pulse] = [ $&first $&second 45n 1n 1n 124n 250n ]
    tran 0.1n 380n
    let tclock = -1
    let tlow = -1
    let tstrobe = -1
    meas tran tclock when v(clk)=$&half rise=3
    meas tran tlow when v(low)=$&half td=$&tclock
    meas tran lowlevel find v(low) at=330n
    meas tran belowidle max v(below) from=215n to=265n
    meas tran aboveidle max v(above) from=215n to=265n
    if $side lt 0
      meas tran tstrobe when v(below)=$&half rise=1 td=$&tclock
    else
      meas tran tstrobe when v(above)=$&half rise=1 td=$&tclock
    end
    if (tclock lt 0) or (tlow lt tclock) or (tstrobe lt tclock) or (max(belowidle, aboveidle) gt 0.1 * supply)
      echo "comparator: no clean decision at $&cm V, side $side"
      let failures = failures + 1
    else
      let worst = max(worst, tlow - tclock)
      if $side lt 0
        let lead = min(lead, tlow - tstrobe)
      end
    end
    if (lowlevel gt half) eq ($side gt 0)
      echo "comparator: wrong decision at $&cm V, side $side"
      let failures = failures + 1
    end
    destroy all
  end
  let decisions[icm] = worst * 1e9
  let icm = icm + 1
end
let decision_035_ns = decisions[0]
let decision_055_ns = decisions[1]
let decision_100_ns = decisions[2]
let strobe_lead_ps = lead * 1e12
if lead le 0
  echo "comparator: BELOW did not rise ahead of LOW"
  let failures = failures + 1
end

* decide 0.1 mV from the threshold at 0.55 V and see how far both strobes rise together
* The lesser of BELOW and ABOVE is taken from the timed edge to the end of the period.
alter vref dc = 0.55
let level = 0.55 + thresholds[3]
alter vinp dc = $&level
let overlap = 0
let overlap_time = 0
let slow = 0
foreach side 1 -1
  let first = $side * 0.0001
  let second = -1 * first
  alter @vtoggle[pulse] = [ $&first $&second 45n 1n 1n 124n 250n ]
  tran 0.02n 330n 0 0.02n
  let tclock = -1
  let tlow = -1
  meas tran tclock when v(clk)=$&half rise=3
  meas tran tlow when v(low)=$&half td=$&tclock
  let window = (time gt tclock) * (time lt tclock + 60n)
  let lesser = window * ((v(below) lt v(above)) * v(below) + (v(below) ge v(above)) * v(above))
  let overlap = max(overlap, vecmax(lesser))
  let both = lesser gt half
  let overlap_time = max(overlap_time, mean(both) * length(both) * 0.02e-9)
  if (tclock lt 0) or (tlow lt tclock)
    echo "comparator: no decision at 0.1 mV, side $side"
    let failures = failures + 1
  else
    let slow = max(slow, tlow - tclock)
  end
  destroy all
end
let strobe_overlap_v = overlap
let strobe_overlap_ns = overlap_time * 1e9
let decision_slow_ns = slow * 1e9

* take the power over eight periods at 0.55 V with LOW toggling, HYST low then high
* The square wave changes 100 ns before each edge, so the 1 nF input has settled.
alter vref dc = 0.55
let level = 0.55 + thresholds[3]
alter vinp dc = $&level
alter @vtoggle[pulse] = [ 0.01 -0.01 45n 1n 1n 124n 250n ]
let powers = vector(2)
let kicks = vector(2)
let shifts = vector(2)
foreach hyst 0 1
  let level = $hyst * supply
  alter vh dc = $&level
  tran 0.1n 1280n
  meas tran current avg i(vdd) from=270n to=1270n
  meas tran after2 find v(low) at=330n
  meas tran after3 find v(low) at=455n
  meas tran reftop max v(inm) from=270n to=1270n
  meas tran refbottom min v(inm) from=270n to=1270n
  meas tran refmean avg v(inm) from=270n to=1270n
  let kicks[$hyst] = max(reftop - 0.55, 0.55 - refbottom)
  let shifts[$hyst] = refmean - 0.55
  let powers[$hyst] = -1 * current * supply * 1e6
  if (after2 gt half) or (after3 lt half)
    echo "comparator: LOW did not toggle in the power run"
    let failures = failures + 1
  end
  destroy all
end
let power_uw = powers[0]
let power_hyst_uw = powers[1]
let kickback_peak_mv = max(kicks[0], kicks[1]) * 1000
let kickback_shift_mv = shifts[1] * 1000

echo "offset_035_mv = $&offset_035_mv"
echo "offset_055_mv = $&offset_055_mv"
echo "offset_100_mv = $&offset_100_mv"
echo "lsb_035_mv = $&lsb_035_mv"
echo "lsb_055_mv = $&lsb_055_mv"
echo "lsb_100_mv = $&lsb_100_mv"
echo "lsb_spread_pct = $&lsb_spread_pct"
echo "dac_range_mv = $&dac_range_mv"
echo "hyst_off_mv = $&hyst_off_mv"
echo "hyst_low_high_mv = $&hyst_low_high_mv"
echo "hyst_low_low_mv = $&hyst_low_low_mv"
echo "hyst_mv = $&hyst_mv"
echo "decision_035_ns = $&decision_035_ns"
echo "decision_055_ns = $&decision_055_ns"
echo "decision_100_ns = $&decision_100_ns"
echo "strobe_lead_ps = $&strobe_lead_ps"
echo "strobe_overlap_v = $&strobe_overlap_v"
echo "strobe_overlap_ns = $&strobe_overlap_ns"
echo "decision_slow_ns = $&decision_slow_ns"
echo "power_uw = $&power_uw"
echo "power_hyst_uw = $&power_hyst_uw"
echo "kickback_peak_mv = $&kickback_peak_mv"
echo "kickback_shift_mv = $&kickback_shift_mv"
echo "failures = $&failures"
.endc
.end
