funnel-rail design review
=========================

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and it was fixed afterwards. A second review of the fixed plan added cases C1 to C4, a review of the plan for closing the corners, drawing the stage and building the model added cases S1 to S7, and an independent review of the burst-control rule that replaced the first cut's added cases B1 to B5. A review of the built design added cases D1 to D11, a review of the plan revised from them added E1 to E5, and an independent review of the revised comparator, logic and light-load rule, which worked cases through the change with small models of its own, added F1 to F5. Each finding below gives the failing case, its severity, the fix, and the run that covers it. A run marked pending is on the pending list (signoff/pending) and is not yet part of CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
   * - R1
     - 12 pC packets at 8 MHz carry 96 uA, under the 100 uA rated load, and packets larger than the hysteresis band bias the mean by 5 to 8 mV.
     - Serious
     - The packet is the largest charge of a fired phase, 18 to 25 pC at rated load and about 5 pC at 5 uA. Each ratio has a rated and a light-load throttle level.
     - ``regulation`` prints the mean, the charge per fired phase and the duty at 5 uA and at rated load, at every corner and sample.
   * - R2
     - After a 5 to 100 uA step at a light-load packet the burst never ends, so a rule based on finished bursts never raises the strength, and VOUT passes -30 mV in about 5 clocks.
     - Serious
     - The third phase of a burst runs at the rated level, and the comparator decision gates the phase in the same clock period.
     - ``line_load_step`` at every corner, and the logic testbench case that checks the third phase at rated. ``make step-sweep`` moves the step over eight times across a clock period and a burst (extracted stage, nominal die): 29.99 mV worst at ss_n40C_1v62 and 29.56 mV at ff_85C_1v98, within the 30 mV limit by 0.02 and 0.44 mV.
   * - R3
     - On 1/2 at 0.55 V and 100 uA, switching both capacitors in every cycle and 2 uW of logic leave the efficiency near 54%.
     - Serious
     - 1/2 uses one capacitor per cycle, and only the conducting half of each transmission gate toggles (the NMOS half on 1/2, because the PMOS half is off at 0.55 V).
     - ``efficiency_055``, which prints the logic's power, and ``make throttle-sweep``, which holds the 1/2 throttle at codes 8, 10, 12, 16 and 32 (tt, extracted stage): 17.2, 21.4, 25.0, 32.5 and 55.2 pC give 53.8, 54.5, 54.1, 55.9 and 58.4%. Codes 8 and 10 bracket 20 pC, and code 12 gives 25 pC.
   * - R4
     - 93 closed-loop transients at 4 CPU minutes each take 46 minutes on 8 cores.
     - Serious
     - Benches other than start-up begin near the steady state, the trim search and the regulation transient share one command run, and each transient is limited in length.
     - CPU time of a regulation run and of a whole sign-off run in the design notes.
   * - R5
     - A throttle on the ground switches pulls B1 and B2 below VSS and stresses S7 and S8.
     - Serious
     - Only S1 and S2 are throttled. S7 and S8 are full strength.
     - ``efficiency_055`` prints the lowest V(B1) and V(B2) and the largest gate-to-terminal voltage of any switch.
   * - R6
     - At ss, -40 C and 1.62 V the switches at 2 VOUT and the 1.0 V PMOS halves have no overdrive.
     - Serious
     - S9N and S10 are lvt NMOS, and the PMOS halves that carry 1.0 V are lvt, all sized at that corner.
     - ``make ron``: on-resistance of every switch against its node voltage at three corners.
   * - R7
     - A rail-to-rail input splits the offset between two pairs, so a die trimmed at one VREF is off at another.
     - Serious
     - One input pair that works from 0 to 1.05 V, and a trim at one stated VREF.
     - ``make comparator`` at 0.35, 0.55 and 1.0 V common mode.
   * - R8
     - The slow-switching impedance of 1/4 was overstated.
     - Minor
     - 0.25/(C f), and C lowered to 160 pF.
     - ``make open-loop`` measures the output impedance at full rate.
   * - R9
     - TRIM plus H wrapped in a 6-bit DAC.
     - Minor
     - A 7-bit DAC with a 6-bit TRIM.
     - Logic testbench cases at TRIM = +31 and -32, bursting and idle.
   * - R10
     - A ratio change while running stacks stale capacitor voltages against VIN.
     - Minor
     - RATIO is read while EN is low, and EN rising starts at the light-load level with the pointer at phase 1.
     - Logic testbench case that a RATIO change is ignored while EN is high. ``make ratio-change`` (1/2 to 1/3 at 0.55 V and 50 uA through 1 us of EN low, ff_85C_1v98, extracted stage): the flying capacitors never rise above VIN, VOUT falls 62 mV (57.5 mV of it while EN is low, as the load discharges 1 nF), recovers to within 8 mV 0.43 us after EN rises, overshoots 19.3 mV, and then regulates at a mean of -0.6 mV.
   * - R11
     - The logic's idle power was under-budgeted.
     - Minor
     - 0.9 uW idle and 2.0 uW at rated load, from the kit's Liberty.
     - The efficiency and no-load post scripts print the logic's OpenSTA power.
   * - C1
     - Each accuracy run searched its own trim code at its own VREF, so one code was never tested across VREF.
     - Serious
     - Every trim search runs at VREF = 0.55 V, 27 C and 1.8 V on the run's die, and the code is then held at every VREF and corner.
     - ``regulation`` (trim search in the same command run).
   * - C2
     - A load step just after an idle sample, with the in-burst doubling rule, takes VOUT more than 30 mV low, and a single step time can miss it.
     - Serious
     - The third phase of a burst goes straight to the rated level, and the light-load packet stays near 5 pC.
     - ``line_load_step`` at every corner and ``make step-sweep`` at every corner (29.99 mV worst, ss_n40C_1v62, see R2).
   * - C3
     - On 2/3 and 1/3 the throttle stays at twice the light-load packet after a heavy load, because two-phase bursts never step it down.
     - Serious
     - A two-phase burst followed by 16 idle clocks also steps the level down.
     - Logic testbench cases for the persistent level, which replaced this rule. ``make light-after-rated`` (100 uA for 3 us, then 5 uA, extracted stage, nominal die): on 2/3 at 1.0 V at tt the 5 uA window gives a mean of +3.1 mV and 7.3 pC packets, and on 1/3 at 0.55 V at ff +2.5 mV and 5.9 pC, so the level falls back to the light-load floor.
   * - C4
     - With EN tied high the RATIO pins are never read, and the reset value 1/4 cannot reach 0.55 V.
     - Serious
     - Reset counts as EN low: RATIO is loaded on the first clock after RST_N rises, and no phase fires before it.
     - Logic testbench case with EN high through reset.
   * - S1
     - At ss_n40C_1v62 the rated throttle level cannot carry the rated load, so regulation at 0.55 and 1.0 V fires in every period, the start-up stalls near 0.45 V and line_load_step falls 94.4 mV. A burst that doubles its strength up to code 63 instead fires 32 to 55 pC at tt, above the 25 pC packet budget.
     - Serious
     - The throttle level persists across bursts. A fired period that follows two fired periods and closed S1 or S2 climbs one level, and a second idle period in a row falls one, so bursts of one and two phases hold the level and the packet settles at 1.5 to 2 times the load's charge per clock (19 to 25 pC at 100 uA) wherever the stage can reach it, and at code 63 where it cannot. The second fired period of a burst at the light-load level jumps to the rated level, so a load step is still met in the third clock.
     - ``regulation`` at the three VREF, ``startup`` and ``line_load_step`` at every corner. Logic testbench cases for the climb to code 63, the hold at half duty and in two-phase bursts, the fall to the light-load level and the jump to the rated level.
   * - S2
     - The stage's locked row allowed a stage that fires in almost every clock at exactly rated load, where no steady bursts form.
     - Serious
     - stage_rated_load is taken at 1.3 times rated load at the strongest code that burst control selects.
     - ``stage_load`` in ``signoff/fr_power_stage.toml`` on the extracted stage at every corner.
   * - S3
     - The first whole run took 253 CPU minutes and one ss regulation run 6 CPU minutes, while the drawn checks and nine stage runs were still to come.
     - Serious
     - The start-up run ends 6 us after arrival, the regulation transient is 11.5 us with its load step at 7 us, and faults aim at short benches.
     - CPU time of every bench in the design notes.
   * - S4
     - A slip that reaches the model through its block runs is carried by the transistors too, so model_agreement cannot catch it.
     - Serious
     - The model's planted fault is chosen together with a short locked row that catches it: S10 drawn and netlisted at a quarter of its width (``tests/faults/narrow_s10.patch``).
     - ``signoff run signoff/fr_power_stage.toml`` plants it and stage_rated_load fails at ss_n40C_1v62 and 0.35 V (-23.7 mV, extracted). On a copy it moves the model's 1/4 conductance at code 63 from 1.71 to 1.47 mS and its efficiency at 0.35 V and 50 uA from 51.4% to 50.3%.
   * - S5
     - A model with the macro's pins would copy the control into the model and hide a fault planted in the RTL.
     - Serious
     - The model is an analog part driven by fr_control's output vector (``model/fr_analog.sv``), with a wrapper that holds both (``model/funnel_rail.sv``).
     - ``logic_bench`` runs the RTL around ``fr_analog``, and the planted logic fault is a patch to the RTL that ``logic_reset`` catches.
   * - S6
     - The start-up deck stopped at 12 us, so an ss start-up of 15 us gave no value against the 20 us limit.
     - Minor
     - The run goes on until VOUT arrives or 20.6 us have passed, and takes its mean over 2 to 6 us after arrival.
     - ``startup`` at every corner.
   * - S7
     - The routed logic adds clock-tree and wire power after the efficiency margins are set.
     - Minor
     - The flow builds no clock tree and adds no port buffers, because the macro's clkbuf_1 and buf_1 cells already drive the logic's pins. The routed wires and the pins behind the inputs still cost about 0.9 uW at 0.55 V and 100 uA, which the efficiency_055 row did not have to spare.
     - ``efficiency_055`` and ``efficiency_035`` with the logic's power from the routed netlist and its SPEF. efficiency_055 misses at tt and is listed.
   * - B1
     - A 5 to 100 uA step that lands while the level decays from rated after a light-load burst finds it above the floor, so it climbs one level per throttled phase and never jumps. An arithmetic loop model of the stage gave -34 to -38 mV at tt, ss and on 1/3.
     - Serious
     - None yet. ``make step-sweep`` (extracted stage, nominal die) shows the case at ff_85C_1v98 on 1/3. A light-load burst at 2.8 us jumped to the rated level, and the step at 4.0 us found the level falling through code 4, so S1 fired at codes 4, 4, 6, 8 and 10 and VOUT fell 29.56 mV, within the 30 mV limit by 0.44 mV. A step 0.14 us later gave 21.5 mV. At ss_n40C_1v62 on 1/2 the worst step (29.99 mV) found the level at the floor and is not this case. The row holds with no margin to spare.
     - ``make step-sweep`` at every corner.
   * - B2
     - A light-load packet below the hysteresis band needs two fired periods, so every light-load burst at the floor jumps to the rated level, and at ss a third phase fires at rated. The model gave light-load packets of 9 to 24 pC and means up to +7 mV.
     - Serious
     - On 2/3 the light-load packet at code 2 was half the hysteresis band at tt, so every light-load burst reached the rated level and the whole sign-off run gave no figure at tt and 1.0 V. The 2/3 light-load level is now code 3 (4.8 pC at tt, 9.7 pC at ff, regulation on the nominal die with the extracted stage), which gives a mean within 1.7 mV at 5 uA on the nominal die. At ss the same code gives 2 to 4 pC, still under the band. In the previous whole run one of four dies at ss and 1.0 V missed output_accuracy at 5 uA (17.2 mV) on a light-load burst that reached the rated level. In the last whole run the same die gives 5.0 mV and every die is within 5.25 mV, but the mechanism is unchanged, so the finding stays open for 2/3 at ss. On the other ratios the 5 uA packet is 8.1 pC on 1/2 and 6.6 pC on 1/4 at ss and 6.9 and 6.1 pC at ff against the 5 pC budget, and the mean at 5 uA stays within 3.8 mV of VREF on the nominal die. output_accuracy with mismatch judges it.
     - ``regulation`` prints the packet and mean at 5 uA at every corner and sample.
   * - B3
     - The light-load floor on 1/2 gives 4.25 to 4.5 pC at tt, so at ff it passes 5 pC, and phase 3 of 1/4 carries twice the phase-1 charge.
     - Minor
     - Covered by B2.
     - As B2.
   * - B4
     - On 1/3 phase 2 delivers twice the charge of phase 1, so the largest packet at rated load can pass 25 pC (27.7 pC in the model at tt).
     - Minor
     - None. On transistors the rated packet on 1/3 at ff is 20.1 pC (mean per fired phase, schematic).
     - ``regulation`` at 0.55 V on ff_85C_1v98.
   * - B5
     - A ratio change through EN low starts the new ratio at its light-load level, but on 1/4 only phase 1 is throttled, so capacitors left at their 2/3 voltages pull charge out of VOUT in phase 2 (-43.6 mV in the model for 2/3 at 1.0 V to 1/4 at 0.35 V).
     - Minor
     - None yet. The datasheet's ratio table changes ratio only with VREF or the supply, and a change of VREF is a start-up of the new output.
     - ``make ratio-change`` runs 1/2 to 1/3 at 0.55 V only; 2/3 to 1/4 is not run.
   * - D1
     - The logic's power came from the tt 25 C Liberty at every corner, so its leakage at ff (1.3 uW in ff_100C_1v95) was left out, and efficiency_035 at ff rested on that.
     - Serious
     - The replay reads the Liberty nearest the run's corner (ss_n40C_1v60, tt_025C_1v80, ff_100C_1v95) and prints the logic's dynamic and leakage power apart. The ff file is 15 C hotter than the corner. Under this count efficiency_035 at ff fell from 45.6% to 42.42% on the design before this revision.
     - ``efficiency_035``, ``efficiency_055`` and ``noload`` at three corners (logic_dynamic_uw, logic_leakage_uw), and tests/test_accounting.py.
   * - D2
     - No top-level net carried a wire load, although the upper row's enables run about 500 um.
     - Serious
     - A floorplan (doc/floorplan.md) gives each top-level net's length, and cells/funnel_rail.spice carries a wire capacitor on every net at 0.0857 fF/um. The wiring is a term of the loss table: 0.26 pJ a fired phase on 1/2 at tt against 0.3 pJ, and 0.33 to 0.43 pJ on 1/4 and 1/3, which miss. A 110 um channel between the arrays was drawn and signed off (SIGNOFF PASS), but it moved the lower row's enables as far as it brought the upper row's in and was not kept.
     - ``efficiency_055`` and ``efficiency_035`` (wiring_power_uw, wiring_pj_per_phase). The wiring on 1/4 and 1/3 is open.
   * - D3
     - The comparator spent about 300 fJ a decision against 125 fJ, and each selected DAC unit added about 0.78 fF of switched charge.
     - Serious
     - BELOW and ABOVE strobes in place of RDY, DAC rails that stay still at code 0, a hysteresis pair on its own gates and smaller latch PMOS kept at W 0.84 um for matching. 1.80 uW at tt in the whole run's efficiency_055 against 1.0 uW, and 2.36 uW at ff there against 1.5 uW. Three attempts are recorded in the design notes, and the budget is open.
     - ``efficiency_055`` (comparator_power_uw), ``comparator`` and ``comparator_charge`` in benches/review.toml.
   * - D4
     - Three logic cells on the free-running clock took 1.5 uW before any useful work.
     - Serious
     - No logic cell sees CLK except the fire gate. The pointer moves on fire's falling edge and the run counts on fire or the idle strobe. The routed logic takes 4.13 uW at 0.55 V and 100 uA in the whole run's efficiency_055 at tt against 2.0 uW, 6.98 uW on 1/4 at 0.35 V in efficiency_035 at tt against 4.5 uW, and 0.43 uW idle against 0.9 uW (model activity, `make logic-power`). The record of the last decision still toggles in most periods at rated load. The rated-load budgets are open.
     - ``efficiency_055``, ``efficiency_035``, ``noload``, ``make logic-power``, ``logic_bench``, ``logic_reset``, ``make logic-gate-test`` and ``flow``.
   * - D5
     - The trim search kept the largest code with CMP low, so a trimmed threshold landed 0 to 1 step below VREF, and the load-step margins rested on an untrimmed die.
     - Serious
     - The search runs with VOUT held 0.6 mV above VREF (benches/trim.sp, the datasheet's procedure), so the threshold lands within half a step. The trim pins change through 1 kohm with a 1 ns edge.
     - ``regulation`` (trim_code), ``comparator_trim`` in benches/review.toml (residual in steps), and ``make step-sweep`` on the nominal die, whose search gives code 0.
   * - D6
     - A light-load burst on 2/3 at ss and on 1/4 could fire a phase at the rated level and overshoot by 20 to 28 mV.
     - Serious
     - Every light-load level is one level higher, and 2/3 climbs one level at a time with no jump. On the model no load at or below 5 uA fires a rated-level phase on 1/3 or 2/3 at any corner. On 1/2 and 1/4 at ss a light-load burst at 5 uA still fires a phase at the rated code, because the jump that the load step at 0.55 V and efficiency_035 need stays on those ratios, so the finding stays open there (means within 4.3 mV of VREF in the model).
     - ``make load-sweep`` (model at three corners, transistors at tt and ff), ``make weak-light`` (eight dies at ss and 1.0 V within 5.05 mV at 5 uA) and ``regulation``.
   * - D7
     - A change of ratio into 1/4 starts from stale capacitor voltages, about +28 mV in the first phase 3 by hand and -43.6 mV in the model from 2/3.
     - Serious
     - None yet.
     - Open: 1/2 into 1/4 and 2/3 into 1/4 on transistors at tt are not run.
   * - D8
     - RATIO and TRIM were ideal sources, and the trim search stepped TRIM by alter.
     - Minor
     - The harness drives RATIO and TRIM through 1 kohm with 1 ns edges, and the trim search sets each pin's edge through its own source.
     - Every bench that uses benches/harness.spice, and ``regulation``.
   * - D9
     - The measurement code behind four binding figures had no tests.
     - Minor
     - Known-answer tests of the efficiency post script's operating point and no-load arithmetic, the quarter bench's gain, the regulation bench's trim-code parse and the load sweep, with both orders where a worst is picked and garbled inputs that fail.
     - tests/test_accounting.py, tests/test_regulation.py, tests/test_load_sweep.py.
   * - D10
     - The constraints cut the clock's arc through the fire gate.
     - Minor
     - Fire is a generated clock in flow/fr_control.sdc, no arc through the fire gate is cut, and each exception carries its reason.
     - ``flow`` (slack at both corners). F2 finds what the constraints still leave out.
   * - D11
     - Accuracy was shown at two loads only, and bursts of one or two phases above the light-load level sit half a packet high.
     - Serious
     - The light-load levels and the rule above. The model's worst mean from 1 uA to rated load is 5.9 mV at the three corners (`make load-sweep`, model part).
     - ``make load-sweep``: the model's sweep is within 6 mV; on transistors at tt, 1/2 at 25 uA gives +6.31 mV, and the ff points are not finished, so the finding stays open.
   * - E1
     - Trim fingers on the native pair are about 4.5 mV, three times the step.
     - Serious
     - The MOM DAC stays, and its cost is budgeted per code. A selected code still costs about 50 nW a unit against 20 nW, because the positive rail moves as soon as any bit is set.
     - ``comparator`` and ``comparator_charge`` at codes 0 and 15. The per-code budget is open.
   * - E2
     - The throttle cannot fall without a free-running clock.
     - Serious
     - The fall counts idle periods at the end of the idle strobe (ABOVE and not LOW), gated off at the light-load level, the climb counts fired periods on fire's falling edge, and both clear while EN is low.
     - ``logic_bench`` (fall to the light-load level at 5 uA, level clock still there), ``make logic-test``.
   * - E3
     - Comparing neighbouring codes cannot end the search within half a step.
     - Serious
     - VOUT is held half a nominal step above VREF during the search.
     - As D5.
   * - E4
     - A slow decision can raise BELOW and ABOVE together.
     - Minor
     - ABOVE blocks both terms of fire. On the comparator at ss with 0.1 mV of overdrive the lesser strobe peaks at 3 mV, so both strobes never rise together there.
     - ``make logic-test`` (slow decisions), ``comparator`` at ss (strobe overlap). F1 works the case further.
   * - E5
     - The fixed budget at 0.35 V was inconsistent.
     - Minor
     - The logic's budget there is 4.5 uW and the fixed budget 6 uW.
     - ``efficiency_035`` loss table.
   * - F1
     - A slow decision in which BELOW rises before ABOVE by more than an inverter delay fires a runt phase and a second phase in one period, and steps the pointer twice (Icarus, with strobes timed by hand).
     - Serious
     - None in the logic. On the transistor comparator the lesser strobe of a decision at 0.1 mV at ss peaks at 3 mV, because the latch's outputs regenerate before either falls to an inverter's threshold, so the case needs strobes that the comparator does not make. A mutual-exclusion element between the latch and the strobe inverters would remove it for any comparator.
     - ``comparator`` at ss (strobe overlap at 0.1 mV). Open until the comparator is drawn and extracted.
   * - F2
     - The enables of the a22o count gates are not timed. A fall enable launched on fire's falling edge settles 2.0 to 3.7 ns after CLK at ss, while the constraints allow the idle strobe from 2 ns, so a level could fall one period early.
     - Serious
     - None yet. The comparator's fastest decision at large overdrive (comparator_range, start-up case) is 6.07 ns at ss and 3.27 ns at ff, and at 1 mV at 1.05 V 2.93 ns at ff, so the strobe arrives after the enable at every corner run, with about 2.4 ns to spare at ss. The margin is not in the constraints, and the pointer's gate check is taken against fire's clock-low edge.
     - Open: explicit constraints on the enable pins of the count gates.
   * - F3
     - The 5 to 100 uA step at 0.55 V reaches the rated level in the third fired period, which by hand gives -30.1 mV on 1/2 and -32.6 mV on 1/3 in the worst placement before ripple.
     - Serious
     - The light-load levels one higher. In the whole run line_load_step gives 23.5, 25.4 and 23.4 mV at ss, tt and ff, within the 27 mV aim, and `make step-sweep` on the nominal die 25.6 mV at ss and 27.5 mV at ff, within the 28 mV aim.
     - ``line_load_step`` at every corner and ``make step-sweep`` at ss and ff.
   * - F4
     - The jump came only from the light-load level itself, so a step that finds the level one above it climbed one level a clock (-65 mV by hand on 1/3).
     - Minor
     - On 1/2 and 1/3 the jump now comes from any level below the rated level. The model's load sweep and load step did not move.
     - ``logic_bench`` (climb check), ``make load-sweep``.
   * - F5
     - The level package's comment was stale, and D5 equals D6 for every code, so the positive side's 32-unit DAC group is never selected.
     - Minor
     - The comment is corrected. The DAC group stays until the comparator is drawn.
     - None.
