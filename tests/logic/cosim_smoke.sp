fr_control cosimulation smoke test

* Stimulus
* Rising edges every 125 ns from 125 ns, decisions 10 ns after each edge
* The strobe of each decision rises with LOW and falls 1 ns after the clock.
vclk clk 0 pulse(0 1.8 125n 0.2n 0.2n 62.3n 125n)
vstrobe strobe 0 pulse(0 1.8 135n 0.2n 0.2n 53.3n 125n)
vrst rst_n 0 pwl(0 0 150n 0 150.2n 1.8)
ven en 0 1.8
vcmp cmp 0 pwl(0 1.8
+ 635n 1.8 635.2n 0 760n 0 760.2n 1.8 885n 1.8 885.2n 0
+ 1010n 0 1010.2n 1.8 1135n 1.8 1135.2n 0 1260n 0 1260.2n 1.8
+ 1385n 1.8 1385.2n 0 1510n 0 1510.2n 1.8 1635n 1.8 1635.2n 0)
bbelow below 0 v=v(strobe) * v(cmp) / 1.8
babove above 0 v=v(strobe) * (1.8 - v(cmp)) / 1.8
vlow low 0 0
vhigh high 0 1.8

* Logic, ratio 1/4 and trim +5
aadc [low low low high low high low low above below cmp en rst_n clk]
+ [trim5 trim4 trim3 trim2 trim1 trim0 ratio1 ratio0 above_d below_d cmp_d en_d rst_n_d clk_d] to_digital
* Give the bridge one threshold. Between two thresholds it sends X, and
* Icarus counts 0 to X and X to 1 as two rising edges, so a slow clock edge
* would step the registers twice.
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

afr [trim5 trim4 trim3 trim2 trim1 trim0 ratio1 ratio0 above_d below_d cmp_d en_d rst_n_d clk_d]
+ [dac6 dac5 dac4 dac3 dac2 dac1 dac0 s10 s9p s9n s8 s7 s6p s6n s5p s5n s4p s4n s3p s3n
+ s2_5 s2_4 s2_3 s2_2 s2_1 s2_0 s1_5 s1_4 s1_3 s1_2 s1_1 s1_0] fr_control
* The 1 ns output delay is the slowest clock to output path of the
* synthesised logic at tt (0.95 ns into 5 fF).
.model fr_control d_cosim simulation="ivlng" delay=1n
+ sim_args=["build/logic/fr_control.vvp"]

* Probes
adac [s1_0 s1_3 s1_5 s6n s7 s8 s9n s10 s4n dac0 dac2]
+ [p_s1_0 p_s1_3 p_s1_5 p_s6n p_s7 p_s8 p_s9n p_s10 p_s4n p_dac0 p_dac2] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

bword word 0 v=v(p_s1_0) + 2*v(p_s1_3) + 4*v(p_s1_5) + 8*v(p_s6n) + 16*v(p_s7)
+ + 32*v(p_s8) + 64*v(p_s9n) + 128*v(p_s10) + 256*v(p_s4n) + 512*v(p_dac0)
+ + 1024*v(p_dac2)

.control
set num_threads=1
tran 0.5n 1.75u
compose held values 1536 1536 1608 1688 1824 1536 1612 1536 1688 1536 1824 1536 1612
compose break values 1536 1536 1536 1536 1536 1536 1536 1536 1536 1536 1536 1536 1536
let passed = 0
let failed = 0
let k = 0

* Check every period mid-phase and just after its edge
echo period  at_edge  held  want_at_edge  want_held
while k < 13
  let t_break = k * 125n + 5n
  let t_held = k * 125n + 100n
  let w_break = -1
  let w_held = -1
  meas tran w_break find v(word) at=$&t_break
  meas tran w_held find v(word) at=$&t_held
  let got_break = floor(w_break + 0.5)
  let got_held = floor(w_held + 0.5)
  let want_break = break[k]
  let want_held = held[k]
  if k = 0
    let want_break = got_break
  end
  echo $&k $&got_break $&got_held $&want_break $&want_held
  if (got_break = want_break) & (got_held = want_held)
    let passed = passed + 1
  else
    echo MISMATCH in period $&k
    let failed = failed + 1
  end
  let k = k + 1
end
echo $&passed passed, $&failed failed
eprint s1_0 s6n s7 s8 s9n s10 s4n
.endc

.end
