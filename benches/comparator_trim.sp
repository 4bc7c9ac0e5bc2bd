fr_comparator offset, trim code and trimmed threshold of one die
.include cells/fr_comparator.spice
.include benches/comparator_fixture.spice

.control
set num_threads=1
let corner_vdd = @vdd[dc]
tran 1n 2n
let corner_temp = v(temperature)[0]
set corner_temp = "$&corner_temp"
destroy all

* trim as the datasheet's procedure does, at 27 C and 1.8 V on this die
option temp=27
let supply = 1.8
let failures = 0
let trim = 0
alter vdd dc = 1.8
alter vaux dc = 1.8
alter @vclk[pulse] = [ 0 1.8 20n 0.5n 0.5n 62n 125n ]

* list the jobs: offsets at three common modes, codes 16 and -16 at 0.55 V, then the trimmed die at
* the corner's own temperature and supply
compose job_cm values 0.35 0.55 1.0 0.55 0.55 0.35 0.55 1.0
compose job_code values 0 0 0 16 (-16) 0 0 0
let thresholds = vector(8)
let job = 0
while job < 8
  let cm = job_cm[job]
  let code = job_code[job]

  * search the code as the product does, then go to the corner
  * VOUT sits half a nominal step above VREF, and the search keeps the largest code that
  * leaves LOW low, so the threshold after trim lands within half a step of VREF.
  if job eq 5
    let lsb = (thresholds[3] - thresholds[4]) / 32
    alter vref dc = 0.55
    let level = 0.55 + 0.00064
    alter vinp dc = $&level
    let trial = 32
    let span = 32
    let bit = 0
    while bit < 6
      let code = trial - 32
      let word = code + 128 * (code lt 0)
      foreach place 0 1 2 3 4 5 6
        let level = (floor(word / 2^$place) - 2 * floor(word / 2^($place + 1))) * supply
        alter vc$place dc = $&level
      end
      tran 0.1n 170n 0 0.25n
      let lowlevel = v(low)[length(v(low)) - 1]
      echo "comparator_trim: trial code $&code, LOW $&lowlevel V"
      if lowlevel gt supply / 2
        let trial = trial - span
      end
      let span = span / 2
      if span ge 1
        let trial = trial + span
      end
      destroy all
      let bit = bit + 1
    end
    let trim = trial - 32
    option temp=$corner_temp
    let supply = corner_vdd
    alter vdd dc = $&supply
    alter vaux dc = $&supply
    alter @vclk[pulse] = [ 0 $&supply 20n 0.5n 0.5n 62n 125n ]
  end
  if job ge 5
    let code = trim
  end

  * set the code and VREF
  let word = code + 128 * (code lt 0)
  foreach bit 0 1 2 3 4 5 6
    let level = (floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))) * supply
    alter vc$bit dc = $&level
  end
  alter vref dc = $&cm

  * bisect V(INP) - VREF to 0.16 mV in runs of two clocks, within 20 mV of VREF for the
  * offsets, 10 mV of the offset plus the step for codes 16 and -16, and 5 mV of VREF after trim
  let centre = 0
  let width = 0.02
  let iteration = 2
  if job ge 3
    let centre = (thresholds[1] + code * 0.00125) * (job lt 5)
    let width = 0.01
    let iteration = 3
  end
  if job ge 5
    let width = 0.005
    let iteration = 4
  end
  let lo = centre - width
  let hi = centre + width
  while iteration < 10
    let mid = (lo + hi) / 2
    let level = cm + mid
    alter vinp dc = $&level
    tran 0.1n 170n 0 0.25n
    if v(low)[length(v(low)) - 1] gt supply / 2
      let lo = mid
    else
      let hi = mid
    end
    destroy all
    let iteration = iteration + 1
  end
  let thresholds[job] = (lo + hi) / 2
  if (lo le centre - width + 0.0001) or (hi ge centre + width - 0.0001)
    echo "comparator_trim: threshold outside the search window at job $&job"
    let failures = failures + 1
  end
  let job = job + 1
end

let offset_035_mv = thresholds[0] * 1000
let offset_055_mv = thresholds[1] * 1000
let offset_100_mv = thresholds[2] * 1000
let lsb_055_mv = lsb * 1000
let trimmed_035_mv = thresholds[5] * 1000
let trimmed_055_mv = thresholds[6] * 1000
let trimmed_100_mv = thresholds[7] * 1000
let trimmed_worst_mv = max(max(abs(trimmed_035_mv), abs(trimmed_055_mv)), abs(trimmed_100_mv))
echo "offset_035_mv = $&offset_035_mv"
echo "offset_055_mv = $&offset_055_mv"
echo "offset_100_mv = $&offset_100_mv"
echo "lsb_055_mv = $&lsb_055_mv"
echo "trim_code = $&trim"
echo "trimmed_035_mv = $&trimmed_035_mv"
echo "trimmed_055_mv = $&trimmed_055_mv"
echo "trimmed_100_mv = $&trimmed_100_mv"
echo "trimmed_worst_mv = $&trimmed_worst_mv"
echo "failures = $&failures"
.endc
.end
