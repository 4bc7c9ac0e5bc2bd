fr_comparator model parameters at 0.55 V with its kit cells
.include cells/fr_comparator.spice

* Supplies
* The comparator and the kit cells that toggle with it have their own sources, so that
* each energy is taken alone. The static code buffers sit on a third.
Vcmp vcmp 0 {vdd}
Vcells vcells 0 {vdd}
Vaux aux 0 {vdd}

* Clock through the macro's clock buffer, 8 MHz
Vclk clkgen 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
Rclk clkgen clksrc 50
Xclkbuf clksrc 0 0 vcells vcells clk sky130_fd_sc_hd__clkbuf_1
Cclk clk 0 10f

* VOUT on 1 nF, with a square wave that the script sets for the timing and power runs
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

* Offset code and HYST through kit buffers, as the logic's output cells drive them
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4 0 dc 0
Vc5 c5 0 dc 0
Vc6 c6 0 dc 0
Vh h 0 dc 0
Xb0 c0 0 0 aux aux d0 sky130_fd_sc_hd__buf_1
Xb1 c1 0 0 aux aux d1 sky130_fd_sc_hd__buf_1
Xb2 c2 0 0 aux aux d2 sky130_fd_sc_hd__buf_1
Xb3 c3 0 0 aux aux d3 sky130_fd_sc_hd__buf_1
Xb4 c4 0 0 aux aux d4 sky130_fd_sc_hd__buf_1
Xb5 c5 0 0 aux aux d5 sky130_fd_sc_hd__buf_1
Xb6 c6 0 0 aux aux d6 sky130_fd_sc_hd__buf_1
Xbh h 0 0 aux aux hyst sky130_fd_sc_hd__buf_1

* Comparator, its receivers and the CMP pin buffer, as cells/funnel_rail.spice places them
Xdut inp inm clk d0 d1 d2 d3 d4 d5 d6 hyst low below above vcmp 0 fr_comparator
Xlow low 0 0 vcells vcells lowbuf sky130_fd_sc_hd__buf_1
Xbelow below 0 0 vcells vcells belowbuf sky130_fd_sc_hd__buf_1
Xabove above 0 0 vcells vcells abovebuf sky130_fd_sc_hd__buf_1
Xpin lowbuf 0 0 vcells vcells cmp sky130_fd_sc_hd__buf_2
Ccmp cmp 0 5f

.control
set num_threads=1
let vddv = @vcmp[dc]
let half = vddv / 2
let failures = 0

* Threshold jobs: code, HYST, VREF offset at the first edge, expected threshold
* The step comes from code 16 and the hysteresis from the threshold after a low VOUT, each
* against the threshold at code 0. The design's hysteresis is symmetric within 0.1 mV.
compose jobcode values 0 16 0
compose jobhyst values 0 0 1
compose jobpre values 0 0 0.05
compose jobcentre values 0 0.02 0.0025
let jobs = length(jobcode)
let thresholds = vector(jobs)

let job = 0
while job < jobs
  let code = jobcode[job]
  let u = code + 128 * (code lt 0)
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(u / 2^$bit) - 2 * floor(u / 2^($bit + 1))) * vddv
    alter vc$bit dc = $&level
  end
  let level = jobhyst[job] * vddv
  alter vh dc = $&level
  let pre = jobpre[job]
  alter @vpreset[pwl] = [ 0 $&pre 50n $&pre 51n 0 ]

  * Bisect V(INP) - VREF to 0.03 mV around the expected threshold
  let centre = jobcentre[job] * vddv / 1.8 + thresholds[0] * (job gt 0)
  let lo = centre - 0.004
  let hi = centre + 0.004
  let iteration = 0
  while iteration < 8
    let mid = (lo + hi) / 2
    let vin = 0.55 + mid
    alter vinp dc = $&vin
    tran 0.1n 170n 0 0.2n
    let lowlevel = v(low)[length(v(low)) - 1]
    if lowlevel gt half
      let lo = mid
    else
      let hi = mid
    end
    destroy all
    let iteration = iteration + 1
  end
  let thresholds[job] = (lo + hi) / 2
  if (lo le centre - 0.0039) or (hi ge centre + 0.0039)
    echo "threshold outside the search window at job $&job"
    let failures = failures + 1
  end
  let job = job + 1
end
alter @vpreset[pwl] = [ 0 0 50n 0 51n 0 ]
foreach bit 0 1 2 3 4 5 6
  alter vc$bit dc = 0
end

let value = thresholds[0]
echo "cmp_offset = $&value"
let value = (thresholds[1] - thresholds[0]) / 16
echo "cmp_step = $&value"
let value = thresholds[2] - thresholds[0]
echo "cmp_hysteresis = $&value"

* Time the decision at 1 mV overdrive on either side, HYST low, from CLK to LOW
* The square wave puts the opposite side on the second edge, so LOW changes at the third.
* The strobe lead runs from BELOW to LOW, on the side where LOW rises.
alter vh dc = 0
let vin = 0.55 + thresholds[0]
alter vinp dc = $&vin
let delays = vector(2) * 0
let lead = 0
let index = 0
foreach side 1 -1
  let first = $side * 0.001
  let second = -1 * first
  alter @vtoggle[pulse] = [ $&first $&second 45n 1n 1n 124n 250n ]
  tran 0.1n 380n
  let tclock = -1
  let tlow = -1
  let tbelow = -1
  meas tran tclock when v(clk)=$&half rise=3
  meas tran tlow when v(low)=$&half td=$&tclock
  if $side lt 0
    meas tran tbelow when v(below)=$&half rise=1 td=$&tclock
  end
  if (tclock lt 0) or (tlow lt tclock)
    echo "decision missing on side $side"
    let failures = failures + 1
  else
    let delays[index] = tlow - tclock
  end
  if $side lt 0
    if (tbelow lt tclock) or (tbelow gt tlow)
      echo "BELOW did not rise ahead of LOW"
      let failures = failures + 1
    else
      let lead = tlow - tbelow
    end
  end
  destroy all
  let index = index + 1
end
let value = mean(delays)
echo "cmp_delay = $&value"
echo "cmp_strobe_lead = $&lead"

* Take the energy per clock over four periods, the decision held and toggling, HYST low and high
* The square wave changes 80 ns before each edge, so the 1 nF input has settled.
let energies = vector(8)
let index = 0
foreach hystlevel 0 1
  let level = $hystlevel * vddv
  alter vh dc = $&level
  foreach swing 0 1
    let first = 0.01 * $swing + 0.02 * (1 - $swing)
    let second = -0.01 * $swing + 0.02 * (1 - $swing)
    alter @vtoggle[pulse] = [ $&first $&second 45n 1n 1n 124n 250n ]
    tran 0.1n 780n 0 0.5n
    meas tran qcmp integ i(vcmp) from=270n to=770n
    meas tran qcells integ i(vcells) from=270n to=770n
    meas tran after2 find v(low) at=330n
    meas tran after3 find v(low) at=455n
    let energies[index] = -1 * qcmp * vddv / 4
    let energies[index + 1] = -1 * qcells * vddv / 4
    if ($swing eq 1) and ((after2 gt half) or (after3 lt half))
      echo "decision did not toggle in the energy run"
      let failures = failures + 1
    end
    if ($swing eq 0) and ((after2 gt half) or (after3 gt half))
      echo "decision did not hold in the energy run"
      let failures = failures + 1
    end
    destroy all
    let index = index + 2
  end
end
let value = energies[0]
echo "cmp_energy_clock = $&value"
let value = energies[2] - energies[0]
echo "cmp_energy_change = $&value"
let value = energies[4]
echo "cmp_energy_clock_hyst = $&value"
let value = energies[6] - energies[4]
echo "cmp_energy_change_hyst = $&value"
let value = (energies[1] + energies[5]) / 2
echo "cells_energy_clock = $&value"
let value = (energies[3] + energies[7]) / 2 - value
echo "cells_energy_change = $&value"
echo "comparator_failures = $&failures"
.endc
