// fr_control bench around the analog model

`timescale 1ns / 1ps

module fr_logic_bench;

  localparam logic [1:0] QUARTER = 2'b00;
  localparam logic [1:0] THIRD = 2'b01;
  localparam logic [1:0] HALF = 2'b10;
  localparam logic [1:0] TWO_THIRDS = 2'b11;
  localparam int UNLOADED = 15;
  localparam int STRONGEST = 14;
  localparam real DAC_STEP = 1.287e-3;
  localparam real HYSTERESIS = 2.62e-3;
  localparam real REGULATION_TOLERANCE = 6e-3;
  localparam int LIGHT_PERIODS = 800;

  // Levels of the product, in ratio code order
  int rated [4] = '{fr_levels::RATED_QUARTER, fr_levels::RATED_THIRD, fr_levels::RATED_HALF,
                    fr_levels::RATED_TWO_THIRDS};
  int light [4] = '{fr_levels::LIGHT_QUARTER, fr_levels::LIGHT_THIRD, fr_levels::LIGHT_HALF,
                    fr_levels::LIGHT_TWO_THIRDS};
  int codes [15] = '{1, 2, 3, 4, 6, 8, 10, 12, 14, 16, 20, 24, 32, 48, 63};

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic [1:0]  ratio = HALF;
  logic [5:0]  trim = '0;
  real         vin = 1.8;
  real         vref = 0.55;
  real         iload = 5e-6;
  wire  [31:0] ctl_out;
  real         vout;
  logic        low;
  logic        below;
  logic        above;
  real         charge_in;
  real         energy_in;

  // Comparator override for the rule sequences
  logic        forcing = 1'b0;
  logic        forced_low = 1'b0;
  logic        forced_below = 1'b0;
  logic        forced_above = 1'b0;
  logic        next_decision = 1'b0;
  logic        next_slow = 1'b0;
  logic        cmp;
  logic        below_in;
  logic        above_in;

  assign cmp = forcing ? forced_low : low;
  assign below_in = forcing ? forced_below : below;
  assign above_in = forcing ? forced_above : above;

  fr_control dut (
    .ctl_in({trim, ratio, above_in, below_in, cmp, en, rst_n, clk}),
    .ctl_out(ctl_out)
  );

  fr_analog analog (
    .clk(clk),
    .en(en),
    .ctl_out(ctl_out),
    .vin(vin),
    .vref(vref),
    .iload(iload),
    .vout(vout),
    .low(low),
    .below(below),
    .above(above),
    .charge_in(charge_in),
    .energy_in(energy_in)
  );

  int failures = 0;
  int checks = 0;
  int code_list [2] = '{-32, 31};

  // Record one named check
  task automatic check(input string name, input bit ok, input string detail = "");
    checks++;
    if (ok) begin
      $display("PASS %s %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // Clock at 8 MHz
  always #62.5 clk = !clk;

  // Drive the forced decision as the comparator would
  // The strobe of the decision rises 0.3 ns ahead of LOW, and a slow decision
  // raises both strobes before LOW settles.
  always @(posedge clk) begin
    #9.7;
    if (next_slow) begin
      forced_above = 1'b1;
      forced_below = 1'b1;
    end else if (next_decision) begin
      forced_below = 1'b1;
    end else begin
      forced_above = 1'b1;
    end
    #0.3 forced_low = next_decision;
  end
  always @(negedge clk) begin
    #0.2;
    forced_below = 1'b0;
    forced_above = 1'b0;
  end

  // Count the slow periods whose high half closes a switch
  int high_phases = 0;
  always @(posedge clk) begin
    logic slow_now;
    #9.7 slow_now = next_slow;
    #20.3;
    if (slow_now && ctl_out[24:0] != 0) high_phases++;
  end

  // Switches of each phase, bit i - 1 = Si
  function automatic logic [10:1] phase_switches(input logic [1:0] r, input int phase);
    case (r)
      QUARTER: return (phase == 0) ? 10'b01_0010_0001 : (phase == 1) ? 10'b10_0110_0000 : 10'b00_1000_1000;
      THIRD: return (phase == 0) ? 10'b01_0010_0001 : 10'b00_1100_1100;
      HALF: return (phase == 0) ? 10'b00_0001_0001 : (phase == 1) ? 10'b00_0100_0100 :
                   (phase == 2) ? 10'b00_0010_0010 : 10'b00_1000_1000;
      default: return (phase == 0) ? 10'b00_0011_0011 : 10'b01_1000_0100;
    endcase
  endfunction

  // Gate enables of one phase at one throttle code
  function automatic logic [24:0] phase_gates(input logic [1:0] r, input int phase, input int code);
    logic [10:1] s = phase_switches(r, phase);
    logic pmos_half = (r == TWO_THIRDS);
    logic [24:0] g = '0;
    g[5:0] = s[1] ? 6'(code) : 6'd0;
    g[11:6] = s[2] ? 6'(code) : 6'd0;
    g[12] = s[3] & !pmos_half;
    g[13] = s[3] & pmos_half;
    g[14] = s[4] & !pmos_half;
    g[15] = s[4] & pmos_half;
    g[16] = s[5] & !pmos_half;
    g[17] = s[5] & pmos_half;
    g[18] = s[6] & !pmos_half;
    g[19] = s[6] & pmos_half;
    g[20] = s[7];
    g[21] = s[8];
    g[22] = s[9] & (r != THIRD);
    g[23] = s[9] & (r == THIRD);
    g[24] = s[10];
    return g;
  endfunction

  function automatic int phases_of(input logic [1:0] r);
    return (r == QUARTER) ? 3 : (r == HALF) ? 4 : 2;
  endfunction

  // Expected state, from the burst and throttle rules
  int   level = UNLOADED;
  int   pointer = 0;
  logic [1:0] ratio_held = QUARTER;
  logic once = 1'b0;
  logic twice = 1'b0;
  int   mismatches = 0;
  int   fired_count = 0;
  int   clocks = 0;
  logic [24:0] last_gates;
  int   last_code = 0;
  int   peak_level = 0;

  always @(negedge rst_n) begin
    level = UNLOADED;
    pointer = 0;
    ratio_held = QUARTER;
    once = 1'b0;
    twice = 1'b0;
  end

  function automatic bit jumps(input logic [1:0] code);
    return code != TWO_THIRDS;
  endfunction

  // Step the expected state at each rising edge
  // The rules: a fired period after two fired periods climbs one level if it
  // closed S1 or S2 (any phase of 1/4 and 2/3), the second fired period
  // below the rated level of 1/4, 1/3 and 1/2 jumps to it, and an idle period after
  // an idle period falls one level, down to the light-load level.
  always @(posedge clk) begin
    logic fired;
    logic [10:1] s;
    logic throttled;
    if (rst_n) begin
      clocks++;
      fired = cmp && en && level != UNLOADED;
      s = phase_switches(ratio_held, pointer);
      throttled = s[1] || s[2] || ratio_held == QUARTER || ratio_held == TWO_THIRDS;
      if (fired) fired_count++;
      if (!en) begin
        level = UNLOADED;
        ratio_held = ratio;
      end else if (level == UNLOADED) begin
        level = light[ratio];
        ratio_held = ratio;
      end else if (cmp) begin
        if (once && (twice && throttled || jumps(ratio_held) && level < rated[ratio_held]) && level < STRONGEST)
          level = (jumps(ratio_held) && level < rated[ratio_held]) ? rated[ratio_held] : level + 1;
      end else if (!once && level > light[ratio_held]) begin
        level--;
      end
      if (level != UNLOADED && level > peak_level) peak_level = level;
      if (fired) twice = once;
      once = fired;
      pointer = !en ? 0 : fired ? (pointer + 1) % phases_of(ratio_held) : pointer;
    end
  end

  // Compare the outputs with the expected state late in each period
  always @(negedge clk) begin
    logic [24:0] want;
    #40;
    want = (cmp && en && level != UNLOADED) ? phase_gates(ratio_held, pointer, codes[level]) : '0;
    if (ctl_out[24:0] !== want || ctl_out[31:25] !== {trim[5], trim}) begin
      mismatches++;
      if (mismatches <= 10)
        $display("logic_bench: at %0t ns got %h want %h, dac %b", $time, ctl_out[24:0], want, ctl_out[31:25]);
    end
    last_gates = ctl_out[24:0];
    if (ctl_out[5:0] != 0) last_code = ctl_out[5:0];
    else if (ctl_out[11:6] != 0) last_code = ctl_out[11:6];
  end

  // Check that the outputs followed the rules since the last call
  task automatic check_rules(input string name);
    check({name, ", outputs follow the rules"}, mismatches == 0, $sformatf("%0d periods differ", mismatches));
    mismatches = 0;
  endtask

  // Run a number of clock periods
  task automatic clocks_of(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Mean VOUT and fire rate over a number of periods
  real vout_sum = 0.0;
  int  vout_samples = -1;
  always #5 if (vout_samples >= 0) begin
    vout_sum += vout;
    vout_samples++;
  end

  task automatic measure(input int periods, output real mean, output real fire_rate);
    int fired_start = fired_count;
    int clocks_start = clocks;
    vout_sum = 0.0;
    vout_samples = 0;
    clocks_of(periods);
    mean = vout_sum / vout_samples;
    fire_rate = real'(fired_count - fired_start) / (clocks - clocks_start);
    vout_samples = -1;
  endtask

  // Start a ratio through EN low
  task automatic start(input logic [1:0] code, input real supply, input real reference);
    @(negedge clk);
    en = 1'b0;
    clocks_of(2);
    ratio = code;
    vin = supply;
    vref = reference;
    clocks_of(2);
    #57.5 en = 1'b1;
  endtask

  // Drive forced decisions, one bit a period
  task automatic force_pattern(input int count, input logic decision);
    repeat (count) begin
      @(posedge clk);
      next_decision = decision;
    end
  endtask

  // Drive slow decisions that raise both strobes
  task automatic force_slow(input int count, input logic decision);
    repeat (count) begin
      @(posedge clk);
      next_decision = decision;
      next_slow = 1'b1;
    end
    @(posedge clk);
    next_slow = 1'b0;
  endtask

  // Code of the next fired phase that closes S1
  task automatic next_s1_code(output int code);
    code = -1;
    for (int period = 0; period < 8 && code < 0; period++) begin
      @(negedge clk);
      #40;
      if (ctl_out[5:0] != 0) code = ctl_out[5:0];
    end
  endtask

  // Watch the level at light load
  // A level clock with once low is a fall, which is gated off at height 0.
  int idle_level_clocks = 0;
  int lowest_level = UNLOADED;
  always @(negedge dut.burst.level_clk)
    if (!dut.burst.once && dut.burst.height == 0) idle_level_clocks++;
  always @(posedge clk)
    if (en && dut.burst.level < lowest_level) lowest_level = dut.burst.level;

  // Regulate one ratio at light and rated load
  task automatic regulate(input string name, input logic [1:0] code, input real supply, input real reference,
                          input real rated_load);
    real mean;
    real fire_rate;
    int  level_at_step;
    start(code, supply, reference);
    iload = 5e-6;
    clocks_of(240);
    measure(LIGHT_PERIODS, mean, fire_rate);
    $display("logic_bench: %s at 5 uA, fire rate %.3f, level %0d", name, fire_rate, level);
    check($sformatf("%s regulates at 5 uA", name), (mean - reference) ** 2 < REGULATION_TOLERANCE ** 2,
          $sformatf("mean %.2f mV from VREF", (mean - reference) * 1e3));
    peak_level = 0;
    iload = rated_load;
    #1 level_at_step = level;
    clocks_of(120);
    measure(160, mean, fire_rate);
    check($sformatf("%s regulates at %.0f uA", name, rated_load * 1e6),
          (mean - reference) ** 2 < REGULATION_TOLERANCE ** 2,
          $sformatf("mean %.2f mV from VREF", (mean - reference) * 1e3));

    // Check the climb that the rule promises
    // On 1/4, 1/3 and 1/2 a step that finds the level below the rated level
    // jumps to it.
    // From a higher level, which a light-load burst of two phases leaves for a
    // few clocks, the level climbs one step at a time until the load is carried,
    // and check_rules follows that period by period.
    check($sformatf("%s climbs to a level that carries %.0f uA", name, rated_load * 1e6),
          fire_rate < 0.9 && peak_level != UNLOADED
          && (!jumps(code) || peak_level >= rated[code]),
          $sformatf("fire rate %.2f, level %0d at the step, highest level %0d", fire_rate, level_at_step,
                    peak_level));

    // Fall back to the light-load level at 5 uA
    // The fall is gated off at the light-load level, so the level's clock
    // must stay still through the idle periods there.
    iload = 5e-6;
    clocks_of(160);
    idle_level_clocks = 0;
    lowest_level = UNLOADED;
    clocks_of(LIGHT_PERIODS / 2);
    check($sformatf("%s falls to the light-load level at 5 uA", name), lowest_level == light[code],
          $sformatf("lowest level %0d, light-load level %0d", lowest_level, light[code]));
    check($sformatf("%s leaves the level's clock still while idle at the light-load level", name),
          idle_level_clocks == 0, $sformatf("%0d level clocks", idle_level_clocks));
    check_rules(name);
  endtask

  // Hysteresis band seen by the decisions
  real rise_highest;
  real fall_lowest;
  real vout_at_edge;
  logic low_before;
  always @(posedge clk) begin
    low_before = low;
    #(20);
    if (en && !forcing && low !== low_before) begin
      if (low && vout_at_edge > rise_highest) rise_highest = vout_at_edge;
      if (!low && vout_at_edge < fall_lowest) fall_lowest = vout_at_edge;
    end
  end
  always @(posedge clk) vout_at_edge = vout;

  initial begin
    real mean;
    real fire_rate;
    int code;
    $display("logic_bench: fr_control around fr_analog");

    // Reset with EN tied high
    en = 1'b1;
    ratio = HALF;
    vref = 0.55;
    iload = 50e-6;
    #3 rst_n = 1'b0;
    clocks_of(3);
    check("reset with EN high keeps every switch open", ctl_out[24:0] === '0);
    #20 rst_n = 1'b1;
    @(posedge clk);
    #1 check("first clock after reset loads RATIO", dut.sequencer.ratio_q === HALF && level == light[HALF]);
    clocks_of(200);
    measure(160, mean, fire_rate);
    check("reset with EN high regulates", (mean - vref) ** 2 < REGULATION_TOLERANCE ** 2,
          $sformatf("mean %.2f mV from VREF", (mean - vref) * 1e3));
    check_rules("reset with EN high");

    // Regulate each ratio at 5 uA and at rated load
    regulate("1/4 at 0.35 V", QUARTER, 1.8, 0.35, 50e-6);
    regulate("1/2 at 0.55 V", HALF, 1.8, 0.55, 100e-6);
    regulate("1/3 at 0.55 V", THIRD, 1.98, 0.55, 100e-6);
    regulate("2/3 at 1.0 V", TWO_THIRDS, 1.8, 1.0, 100e-6);

    // Change the ratio through EN low
    start(HALF, 1.8, 0.55);
    iload = 50e-6;
    clocks_of(200);
    @(negedge clk);
    en = 1'b0;
    #1 check("EN low opens every switch at once", ctl_out[24:0] === '0);
    clocks_of(3);
    ratio = THIRD;
    vin = 1.98;
    clocks_of(3);
    #57.5 en = 1'b1;
    @(posedge clk);
    #1 check("EN rising starts no phase before the next edge", ctl_out[24:0] === '0);
    code = -1;
    for (int period = 0; period < 40 && code < 0; period++) begin
      @(negedge clk);
      #40;
      if (ctl_out[24:0] != 0) code = (ctl_out[24:0] === phase_gates(THIRD, 0, codes[light[THIRD]])) ? 1 : 0;
    end
    check("first phase after the change is phase 1 of 1/3 at its light-load code", code == 1);
    clocks_of(200);
    measure(160, mean, fire_rate);
    check("1/3 regulates after the change", (mean - vref) ** 2 < REGULATION_TOLERANCE ** 2,
          $sformatf("mean %.2f mV from VREF", (mean - vref) * 1e3));
    ratio = HALF;
    clocks_of(40);
    check("RATIO is ignored while EN is high", dut.sequencer.ratio_q === THIRD && ratio_held == THIRD);
    check_rules("ratio change");

    // Drop EN in the middle of a fired period at rated load, with the counts
    // or the level away from zero
    // The counts clear while EN is low, so the first phase after EN runs at
    // the light-load code and starts no jump.
    start(HALF, 1.8, 0.55);
    iload = 100e-6;
    clocks_of(120);
    code = 0;
    for (int period = 0; period < 40 && code == 0; period++) begin
      @(posedge clk);
      #30;
      if (ctl_out[24:0] != 0 && (dut.burst.once || dut.burst.height != 0)) code = 1;
    end
    en = 1'b0;
    #1 check("EN low mid-burst opens every switch at once", code == 1 && ctl_out[24:0] === '0,
             $sformatf("burst found %0d", code));
    check("EN low mid-burst clears the counts and the level",
          dut.burst.once === 1'b0 && dut.burst.twice === 1'b0 && dut.burst.height === 4'd0);
    @(negedge clk);
    #40 check("no phase in the low half after EN falls", ctl_out[24:0] === '0);
    clocks_of(2);
    #57.5 en = 1'b1;
    code = -1;
    for (int period = 0; period < 40 && code < 0; period++) begin
      @(negedge clk);
      #40;
      if (ctl_out[24:0] != 0) code = (ctl_out[24:0] === phase_gates(HALF, 0, codes[light[HALF]])) ? 1 : 0;
    end
    check("first phase after EN low mid-burst is phase 1 at the light-load code", code == 1);
    @(negedge clk);
    #40 check("second phase after EN low mid-burst stays at the light-load code",
              ctl_out[24:0] === '0 || ctl_out[24:0] === phase_gates(HALF, 1, codes[light[HALF]]),
              $sformatf("got %h", ctl_out[24:0]));
    check_rules("EN low mid-burst");

    // Take slow decisions that raise both strobes inside forced bursts
    // ABOVE blocks fire while CLK is high, so a slow decision to fire closes
    // its phase in the low half only and the pointer steps once.
    start(HALF, 1.8, 0.55);
    forcing = 1'b1;
    force_pattern(4, 1'b0);
    force_pattern(2, 1'b1);
    high_phases = 0;
    force_slow(3, 1'b1);
    check("slow decisions to fire close no switch while CLK is high", high_phases == 0,
          $sformatf("%0d periods", high_phases));
    force_slow(2, 1'b0);
    force_pattern(3, 1'b1);
    force_pattern(1, 1'b0);
    forcing = 1'b0;
    check_rules("slow decisions");

    // Show the hysteresis band at 5 uA
    start(HALF, 1.8, 0.55);
    iload = 5e-6;
    clocks_of(240);
    rise_highest = -1.0;
    fall_lowest = 1e9;
    clocks_of(320);
    check("decisions keep the hysteresis band", fall_lowest - rise_highest > 2 * HYSTERESIS - 0.5e-3,
          $sformatf("band %.2f mV", (fall_lowest - rise_highest) * 1e3));

    // Move the regulation point with TRIM
    foreach (code_list[index]) begin
      trim = 6'(code_list[index]);
      iload = 50e-6;
      clocks_of(240);
      measure(240, mean, fire_rate);
      check($sformatf("TRIM %0d moves VOUT by its DAC steps", code_list[index]),
            (mean - vref - code_list[index] * DAC_STEP) ** 2 < REGULATION_TOLERANCE ** 2,
            $sformatf("mean %.2f mV from VREF", (mean - vref) * 1e3));
    end
    trim = '0;
    check_rules("trim");

    // Force the burst rules on 1/2 and 2/3
    for (int index = 0; index < 2; index++) begin
      logic [1:0] r;
      string name;
      r = (index == 0) ? HALF : TWO_THIRDS;
      name = (index == 0) ? "1/2" : "2/3";
      start(r, 1.8, (r == HALF) ? 0.55 : 1.0);
      forcing = 1'b1;
      force_pattern(20, 1'b0);

      // Third phase of a burst at the rated level on 1/2, and still at the
      // light-load level on 2/3, which climbs one level at a time
      force_pattern(3, 1'b1);
      @(negedge clk);
      #40 check($sformatf("%s third phase of a burst at the %s level", name, jumps(r) ? "rated" : "light-load"),
                ctl_out[11:6] === 6'(codes[jumps(r) ? rated[r] : light[r]]), $sformatf("code %0d", ctl_out[11:6]));
      force_pattern(1, 1'b1);

      // Climb to the strongest code in a burst that does not end
      force_pattern(24, 1'b1);
      @(negedge clk);
      #40 check($sformatf("%s climbs to code 63", name), last_code == 63, $sformatf("code %0d", last_code));

      // Hold at half duty
      for (int burst = 0; burst < 6; burst++) begin
        force_pattern(1, 1'b0);
        force_pattern(1, 1'b1);
      end
      check($sformatf("%s holds with single idle clocks", name), level == STRONGEST, $sformatf("level %0d", level));

      // Step down after single-phase bursts with two idle clocks
      // The level register is read 1 ns into the next forced period, once
      // the edge that ends the pattern has moved it.
      for (int burst = 0; burst < 3; burst++) begin
        force_pattern(2, 1'b0);
        force_pattern(1, 1'b1);
      end
      #1 check($sformatf("%s steps down once for each single-phase burst", name),
               dut.burst.level == STRONGEST - 3, $sformatf("level %0d", dut.burst.level));

      // Step down after a two-phase burst and idle clocks
      force_pattern(1, 1'b0);
      force_pattern(2, 1'b1);
      force_pattern(5, 1'b0);
      force_pattern(1, 1'b1);
      #1 check($sformatf("%s falls four levels in five idle clocks after a two-phase burst", name),
               dut.burst.level == STRONGEST - 7, $sformatf("level %0d", dut.burst.level));
      force_pattern(1, 1'b1);
      force_pattern(16, 1'b0);
      force_pattern(1, 1'b1);
      #1 check($sformatf("%s falls to its light-load level after a two-phase burst and 16 idle clocks", name),
               dut.burst.level == light[r], $sformatf("level %0d", dut.burst.level));
      force_pattern(1, 1'b0);
      forcing = 1'b0;
      check_rules({name, " forced"});
    end

    $display("logic_bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
