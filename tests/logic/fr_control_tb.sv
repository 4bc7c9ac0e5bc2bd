// fr_control directed testbench

`timescale 1ns / 1ps

module fr_control_tb;

  localparam logic [1:0] QUARTER = 2'b00;
  localparam logic [1:0] THIRD = 2'b01;
  localparam logic [1:0] HALF = 2'b10;
  localparam logic [1:0] TWO_THIRDS = 2'b11;
  localparam int STRONGEST = 14;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic        low = 1'b0;
  logic        below = 1'b0;
  logic        above = 1'b0;
  logic [1:0]  ratio = QUARTER;
  logic [5:0]  trim = 6'd0;
  logic [31:0] ctl_out;

  logic [31:0] product_out;
  logic [31:0] held_out;
  logic [24:0] held;
  logic [24:0] held_product;
  int passed = 0;
  int failed = 0;
  int break_errors = 0;
  int unknown_errors = 0;
  int periods = 0;
  logic [5:0] last_code = '0;  // S1 code of the last period that closed S1
  int high_phases = 0;         // periods whose high half closed a switch

  // Put every rated and light-load level at the bottom, so that the climb and
  // the fall walk the whole table one level at a time
  fr_control #(
    .RATED_QUARTER(0),
    .RATED_THIRD(0),
    .RATED_HALF(0),
    .RATED_TWO_THIRDS(0),
    .LIGHT_QUARTER(0),
    .LIGHT_THIRD(0),
    .LIGHT_HALF(0),
    .LIGHT_TWO_THIRDS(0)
  ) dut (
    .ctl_in({trim, ratio, above, below, low, en, rst_n, clk}),
    .ctl_out(ctl_out)
  );

  // The same logic with the product's own rated and light-load levels
  fr_control product (
    .ctl_in({trim, ratio, above, below, low, en, rst_n, clk}),
    .ctl_out(product_out)
  );

  // The same logic with the 1/2 throttle held at code 12, as a sweep holds it
  fr_control #(
    .LIGHT_HALF(7),
    .STRONGEST_HALF(7)
  ) holding (
    .ctl_in({trim, ratio, above, below, low, en, rst_n, clk}),
    .ctl_out(held_out)
  );

  // Record one check
  task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // Switches of each phase, bit i - 1 = Si
  function automatic logic [10:1] phase_switches(input logic [1:0] r, input int phase);
    logic [10:1] s = '0;
    case (r)
      QUARTER:
        case (phase)
          0: s = 10'b01_0010_0001;
          1: s = 10'b10_0110_0000;
          2: s = 10'b00_1000_1000;
          default: ;
        endcase
      THIRD:
        case (phase)
          0: s = 10'b01_0010_0001;
          1: s = 10'b00_1100_1100;
          default: ;
        endcase
      HALF:
        case (phase)
          0: s = 10'b00_0001_0001;
          1: s = 10'b00_0100_0100;
          2: s = 10'b00_0010_0010;
          3: s = 10'b00_1000_1000;
          default: ;
        endcase
      TWO_THIRDS:
        case (phase)
          0: s = 10'b00_0011_0011;
          1: s = 10'b01_1000_0100;
          default: ;
        endcase
    endcase
    return s;
  endfunction

  // Expand switches to the gate enables of the output word
  function automatic logic [24:0] expected_gates(input logic [1:0] r, input int phase,
                                                 input logic [5:0] code);
    logic [10:1] s = phase_switches(r, phase);
    logic nmos_half = (r == QUARTER || r == THIRD || r == HALF);
    logic pmos_half = (r == TWO_THIRDS);
    logic [24:0] g = '0;
    g[5:0] = s[1] ? code : 6'd0;
    g[11:6] = s[2] ? code : 6'd0;
    g[13:12] = {s[3] & pmos_half, s[3] & nmos_half};
    g[15:14] = {s[4] & pmos_half, s[4] & nmos_half};
    g[17:16] = {s[5] & pmos_half, s[5] & nmos_half};
    g[19:18] = {s[6] & pmos_half, s[6] & nmos_half};
    g[20] = s[7];
    g[21] = s[8];
    g[22] = s[9] & (r != THIRD);
    g[23] = s[9] & (r == THIRD);
    g[24] = s[10];
    return g;
  endfunction

  // Throttle code of each level
  function automatic logic [5:0] level_code(input int level);
    int codes[15] = '{1, 2, 3, 4, 6, 8, 10, 12, 14, 16, 20, 24, 32, 48, 63};
    return 6'(codes[(level > STRONGEST) ? STRONGEST : level]);
  endfunction

  // Run one 125 ns clock period with the given decision
  // The edge opens every switch. The strobe of the decision rises 9.7 ns
  // later and LOW follows it 0.3 ns after, and the strobe falls 0.2 ns after
  // the clock. A slow decision raises both strobes at once, or ABOVE first
  // when above_first is set, and LOW settles last. held is the low-half sample.
  task automatic run_period(input logic decision, input bit slow = 0, input bit above_first = 0);
    logic [24:0] high_sample;
    clk = 1'b1;
    #1;
    if (ctl_out[24:0] !== '0) break_errors++;
    #8.7;
    if (slow) begin
      above = 1'b1;
      if (above_first) #0.1;
      below = 1'b1;
      if (!above_first) #0.1;
    end else if (decision) begin
      below = 1'b1;
      #0.1;
    end else begin
      above = 1'b1;
      #0.1;
    end
    #0.2 low = decision;
    #20 high_sample = ctl_out[24:0];
    if (high_sample !== '0) high_phases++;
    if ($isunknown(ctl_out) && rst_n) unknown_errors++;
    #32.5 clk = 1'b0;
    #0.2;
    below = 1'b0;
    above = 1'b0;
    #30.8 held = ctl_out[24:0];
    held_product = product_out[24:0];
    if (held[5:0] != 6'd0) last_code = held[5:0];
    if ($isunknown(ctl_out) && rst_n) unknown_errors++;
    if (!slow && held !== high_sample) break_errors++;
    #31.5;
    periods++;
  endtask

  // Level of the k-th fired period of a burst that starts at level 0, with
  // every rated and light-load level at 0
  // With the rated level at the light-load level no jump is left, so from
  // the third fired period on each phase that closes S1 or S2 climbs one
  // level, as does every phase of 1/4 and 2/3.
  function automatic int walk_level(input logic [1:0] r, input int k);
    int phases = (r == QUARTER) ? 3 : (r == HALF) ? 4 : 2;
    int level = 0;
    logic [10:1] s;
    for (int j = 2; j < k; j++) begin
      s = phase_switches(r, j % phases);
      if (s[1] || s[2] || r == QUARTER || r == TWO_THIRDS) level++;
    end
    return (level > STRONGEST) ? STRONGEST : level;
  endfunction

  task automatic idle_periods(input int count);
    for (int i = 0; i < count; i++) run_period(1'b0);
  endtask

  // Start a ratio from EN low, as the pin rule requires
  // EN is a synchronous pin, so it rises 5 ns ahead of the next clock edge.
  task automatic start(input logic [1:0] r);
    en = 1'b0;
    ratio = r;
    run_period(1'b0);
    run_period(1'b0);
    en = 1'b1;
    #5;
  endtask

  // Check a fired period against the table
  task automatic expect_phase(input string name, input logic [1:0] r, input int phase,
                              input logic [5:0] code);
    logic [24:0] want = expected_gates(r, phase, code);
    check(name, held === want, $sformatf("got %h want %h", held, want));
  endtask

  initial begin
    $display("fr_control testbench");

    // Reset with EN high and a decision pending
    // rst_n falls after time 0 so that the asynchronous reset sees an edge.
    en = 1'b1;
    low = 1'b1;
    ratio = THIRD;
    #1 rst_n = 1'b0;
    #4;
    check("outputs known in reset", !$isunknown(ctl_out));
    check("no enable in reset", ctl_out[24:0] === '0);
    run_period(1'b1);
    check("no phase while reset", held === '0);
    fork
      run_period(1'b1);
      #90 rst_n = 1'b1;
    join
    check("no phase after reset before the first clock", held === '0);
    run_period(1'b1);
    expect_phase("ratio 1/3 loaded on the first clock, phase 1", THIRD, 0, level_code(0));
    run_period(1'b1);
    expect_phase("ratio 1/3 phase 2 after reset", THIRD, 1, level_code(0));
    idle_periods(2);

    // Walk every ratio through two cycles of a long burst
    // The fourth phase of a burst runs one level up, and the level climbs
    // again after each later phase that closes S1 or S2.
    for (int i = 0; i < 4; i++) begin
      logic [1:0] r;
      int phases;
      r = 2'(i);
      phases = (r == QUARTER) ? 3 : (r == HALF) ? 4 : 2;
      start(r);
      for (int k = 0; k < 2 * phases; k++) begin
        run_period(1'b1);
        expect_phase($sformatf("ratio %0d burst step %0d", r, k), r, k % phases,
                     level_code(walk_level(r, k)));
      end
      idle_periods(1);
    end

    // Hold the ratio while EN is high
    start(HALF);
    run_period(1'b1);
    ratio = THIRD;
    run_period(1'b1);
    expect_phase("RATIO change ignored while EN is high", HALF, 1, level_code(0));
    idle_periods(1);

    // Check that EN low opens every switch
    en = 1'b0;
    run_period(1'b1);
    check("EN low opens every switch", held === '0);

    // Stop a 1/4 burst after one phase and resume at phase 2
    start(QUARTER);
    run_period(1'b1);
    expect_phase("1/4 single phase", QUARTER, 0, level_code(0));
    idle_periods(3);
    check("idle after a single phase", held === '0);
    run_period(1'b1);
    expect_phase("1/4 pointer held, next burst at phase 2", QUARTER, 1, level_code(0));
    idle_periods(1);

    // Climb to the strongest code in a burst that does not end
    // A stage too weak for its load fires in every period, as at the slow
    // corner, and must reach code 63 by its 16th fired period and stay there.
    start(TWO_THIRDS);
    for (int k = 0; k < 32; k++) begin
      run_period(1'b1);
      if (k % 2 == 0)
        expect_phase($sformatf("2/3 climb, fired period %0d", k + 1), TWO_THIRDS, 0,
                     level_code(walk_level(TWO_THIRDS, k)));
    end
    check("2/3 climb stops at code 63", last_code === 6'd63,
          $sformatf("got %b", last_code));

    // Hold the level while bursts of one and two phases alternate with single
    // idle clocks, which is the rule's settling band
    for (int k = 0; k < 12; k++) begin
      idle_periods(1);
      run_period(1'b1);
      if (k % 2 == 0)
        expect_phase($sformatf("2/3 level held at half duty, burst %0d", k + 1), TWO_THIRDS, 0, 6'd63);
    end
    for (int k = 0; k < 6; k++) begin
      idle_periods(1);
      run_period(1'b1);
      expect_phase($sformatf("2/3 level held in two-phase bursts, burst %0d", k + 1), TWO_THIRDS, 0, 6'd63);
      run_period(1'b1);
    end

    // Fall one level on every idle period after the first
    idle_periods(2);
    run_period(1'b1);
    expect_phase("2/3 one level down after two idle periods", TWO_THIRDS, 0, level_code(13));
    idle_periods(4);
    run_period(1'b1);
    idle_periods(1);
    run_period(1'b1);
    expect_phase("2/3 three more levels down after four idle periods", TWO_THIRDS, 0, level_code(10));
    run_period(1'b1);
    idle_periods(1);
    run_period(1'b1);
    expect_phase("2/3 second fired period above the light-load level holds", TWO_THIRDS, 0,
                 level_code(10));
    idle_periods(20);
    run_period(1'b1);
    idle_periods(1);
    run_period(1'b1);
    expect_phase("2/3 falls to the light-load level and no lower", TWO_THIRDS, 0, level_code(0));
    idle_periods(1);

    // Restart at the lowest strength after EN low
    start(TWO_THIRDS);
    for (int k = 0; k < 8; k++) run_period(1'b1);
    idle_periods(1);
    en = 1'b0;
    run_period(1'b0);
    start(TWO_THIRDS);
    run_period(1'b1);
    expect_phase("EN low and high again restarts at phase 1 and the lowest code",
                 TWO_THIRDS, 0, level_code(0));
    idle_periods(1);

    // Raise EN in the middle of a period with a decision latched while EN was low
    en = 1'b0;
    ratio = HALF;
    run_period(1'b1);
    run_period(1'b1);
    clk = 1'b1;
    #9.7 below = 1'b1;
    #0.3 low = 1'b1;
    #20 en = 1'b1;
    #1 check("no phase in the period in which EN rises", ctl_out[24:0] === '0);
    #31.5 clk = 1'b0;
    #0.2 below = 1'b0;
    #30.8 check("no phase in its low half either", ctl_out[24:0] === '0);
    #31.5;
    run_period(1'b1);
    expect_phase("first phase after EN is phase 1", HALF, 0, level_code(0));
    idle_periods(1);

    // Drop EN in the middle of a burst
    start(HALF);
    run_period(1'b1);
    run_period(1'b1);
    run_period(1'b1);
    clk = 1'b1;
    #9.7 below = 1'b1;
    #0.3 low = 1'b1;
    #10 check("burst fires before EN falls", ctl_out[24:0] !== '0);
    en = 1'b0;
    #0.5 check("EN low mid-burst opens every switch at once", ctl_out[24:0] === '0);
    #42 clk = 1'b0;
    #0.2 below = 1'b0;
    #30.8 check("no phase in the low half after EN falls", ctl_out[24:0] === '0);
    #31.5;
    en = 1'b1;
    #5;
    run_period(1'b1);
    expect_phase("EN high after a burst restarts at phase 1 and the lowest code", HALF, 0, level_code(0));
    run_period(1'b1);
    expect_phase("the next phase after the restart is phase 2", HALF, 1, level_code(0));
    idle_periods(1);

    // Take a slow decision that raises both strobes inside a burst
    // ABOVE blocks the strobe term, so no phase runs while CLK is high. When
    // LOW settles high the phase runs in the low half and the pointer steps
    // once, and when it settles low no phase runs and the pointer holds. A
    // slow decision counts as fired or idle as LOW settles, so the level
    // climbs as in any burst.
    start(HALF);
    high_phases = 0;
    run_period(1'b1);
    run_period(1'b1, 1, 0);
    expect_phase("slow decision to fire with both strobes at once runs phase 2 in the low half", HALF, 1, level_code(0));
    run_period(1'b1, 1, 1);
    expect_phase("slow decision with ABOVE first runs phase 3 in the low half", HALF, 2, level_code(0));
    check("slow decisions start no phase while CLK is high", high_phases == 1,
          $sformatf("%0d periods with a high-half phase", high_phases));
    run_period(1'b0, 1, 0);
    check("slow idle decision runs no phase", held === '0);
    run_period(1'b1);
    expect_phase("pointer held through the slow idle decision", HALF, 3, level_code(2));
    idle_periods(1);

    // Keep the product's 1/2 throttle between its light-load and strongest codes
    start(HALF);
    run_period(1'b1);
    check("product 1/2 starts at its light-load code",
          held_product[5:0] === level_code(product.LIGHT_HALF), $sformatf("got %b", held_product[5:0]));
    run_period(1'b1);
    run_period(1'b1);
    check("product 1/2 third phase jumps to its rated code",
          held_product[11:6] === level_code(product.RATED_HALF), $sformatf("got %b", held_product[11:6]));
    run_period(1'b1);
    run_period(1'b1);
    check("product 1/2 fifth phase one level above its rated code",
          held_product[5:0] === level_code(product.RATED_HALF + 1), $sformatf("got %b", held_product[5:0]));
    for (int k = 0; k < 12; k++) run_period(1'b1);
    check("product 1/2 reaches code 63",
          held_product[5:0] === 6'd63, $sformatf("got %b", held_product[5:0]));
    idle_periods(20);
    run_period(1'b1);
    idle_periods(1);
    run_period(1'b1);
    check("product 1/2 falls no lower than its light-load code",
          (held_product[5:0] | held_product[11:6]) === level_code(product.LIGHT_HALF),
          $sformatf("got %b %b", held_product[5:0], held_product[11:6]));
    idle_periods(1);

    // Hold the code where the floor and the ceiling meet
    start(HALF);
    for (int k = 0; k < 9; k++) run_period(1'b1);
    check("1/2 held at code 12 through a long burst", held_out[5:0] === 6'd12,
          $sformatf("got %b", held_out[5:0]));
    idle_periods(8);
    run_period(1'b1);
    run_period(1'b1);
    check("1/2 held at code 12 after idle periods", held_out[11:6] === 6'd12,
          $sformatf("got %b", held_out[11:6]));
    idle_periods(1);

    // Check the DAC at both ends of the trim range
    // The comparator carries the hysteresis, so the DAC holds TRIM in every
    // state.
    for (int i = 0; i < 2; i++) begin
      logic signed [5:0] t;
      logic signed [6:0] want;
      t = (i == 0) ? 6'sd31 : -6'sd32;
      want = 7'(t);
      trim = t;
      en = 1'b0;
      run_period(1'b0);
      check($sformatf("DAC with EN low at trim %0d", t), $signed(ctl_out[31:25]) == want,
            $sformatf("got %0d", $signed(ctl_out[31:25])));
      start(QUARTER);
      run_period(1'b1);
      check($sformatf("DAC bursting at trim %0d", t), $signed(ctl_out[31:25]) == want,
            $sformatf("got %0d", $signed(ctl_out[31:25])));
      run_period(1'b0);
      check($sformatf("DAC idle at trim %0d", t), $signed(ctl_out[31:25]) == want,
            $sformatf("got %0d", $signed(ctl_out[31:25])));
    end

    // Summarise the per-period checks
    check($sformatf("every switch open at each rising edge, %0d periods", periods),
          break_errors == 0, $sformatf("%0d errors", break_errors));
    check("no unknown output after reset", unknown_errors == 0,
          $sformatf("%0d samples", unknown_errors));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "fr_control testbench failed");
    $finish;
  end

endmodule
