* comparator input range ends
.include cells/fr_comparator.spice

* supplies, clock and inputs as in benches/comparator_fixture.spice
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Vclk clkgen 0 pulse(0 {vdd} 20n 0.5n 0.5n 62n 125n)
Rclk clkgen clksrc 50
Xclkbuf clksrc 0 0 aux aux clk sky130_fd_sc_hd__clkbuf_2
Vinp inpsrc 0 dc 0
Rinp inpsrc inp 50
Cinp inp 0 1n
Vref refsrc 0 dc 0.35
Rref refsrc inm 1k
Cref inm 0 2p

* Device under test at code 0 with HYST low, and its receivers
Xdut inp inm clk 0 0 0 0 0 0 0 0 low below above vdd 0 fr_comparator
Xlowload low 0 0 aux aux lowbuf sky130_fd_sc_hd__buf_1
Xbelowload below 0 0 aux aux belowbuf sky130_fd_sc_hd__buf_1
Xaboveload above 0 0 aux aux abovebuf sky130_fd_sc_hd__buf_1
Xcmppin lowbuf 0 0 aux aux cmp sky130_fd_sc_hd__buf_2
Ccmp cmp 0 5f

.control
set num_threads=1
let half = @vdd[dc] / 2
let failures = 0
let worst = 0

* Cases: VOUT, VREF and the expected LOW
* The first is the start-up with VOUT at 0. The others put 1 mV of overdrive on either
* side at the two ends of the common-mode range. The input holds still, so LOW changes only
* at the first edge, and the decision is timed at the third edge on the strobe it raises.
compose vouts values 0 0.001 0 1.051 1.049
compose vrefs values 0.35 0 0.001 1.05 1.05
compose expected values 1 0 1 0 1
let case = 0
while case < 5
  let level = vouts[case]
  alter vinp dc = $&level
  let level = vrefs[case]
  alter vref dc = $&level
  tran 0.1n 400n
  let tclock = -1
  let tstrobe = -1
  meas tran tclock when v(clk)=$&half rise=3
  if expected[case] gt 0
    meas tran tstrobe when v(below)=$&half rise=3
  else
    meas tran tstrobe when v(above)=$&half rise=3
  end
  meas tran lowlevel find v(low) at=330n
  let low = lowlevel gt half
  if (tclock lt 0) or (tstrobe lt tclock)
    echo "case $&case: no decision"
    let failures = failures + 1
  else
    let delay = (tstrobe - tclock) * 1e9
    let worst = max(worst, delay)
    echo "case $&case: decision in $&delay ns, LOW $&low"
  end
  if low ne expected[case]
    echo "case $&case: wrong decision"
    let failures = failures + 1
  end
  destroy tran1
  let case = case + 1
end
echo "range_decision_ns = $&worst"
echo "failures = $&failures"
.endc
.end
