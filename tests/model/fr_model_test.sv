// funnel-rail model known answers

`timescale 1ns / 1ps

module fr_model_test;

  localparam real VIN = 1.8;
  localparam real START = 0.5;
  localparam real CAPACITANCE = 1e-9;
  localparam real CONDUCTANCE = 1e-3;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic [31:0] ctl_out = '0;
  real         vout;
  real         charge_in;
  real         energy_in;
  real         expected;
  real         start_vout;
  real         start_charge;
  logic        low;
  logic        below;
  logic        above;
  int          passed = 0;
  int          failed = 0;

  real         macro_vout [4];
  logic        macro_clk = 1'b0;
  logic        macro_rst_n = 1'b0;
  logic        macro_en = 1'b0;
  logic [3:0]  macro_cmp;

  fr_analog analog (
    .clk(clk),
    .en(en),
    .ctl_out(ctl_out),
    .vin(VIN),
    .vref(0.55),
    .iload(0.0),
    .vout(vout),
    .low(low),
    .below(below),
    .above(above),
    .charge_in(charge_in),
    .energy_in(energy_in)
  );

  // One macro on each ratio, with no load and VREF out of reach
  for (genvar ratio = 0; ratio < 4; ratio++) begin : macro
    funnel_rail dut (
      .VIN(VIN),
      .VREF(1.5),
      .VOUT(macro_vout[ratio]),
      .CLK(macro_clk),
      .RST_N(macro_rst_n),
      .EN(macro_en),
      .RATIO(2'(ratio)),
      .TRIM(6'd0),
      .CMP(macro_cmp[ratio]),
      .ILOAD(0.0)
    );
  end

  task automatic check(input string name, input real value, input real want, input real tolerance);
    if (value - want <= tolerance && want - value <= tolerance) begin
      passed++;
      $display("model_test: pass %s = %.6g (%.6g)", name, value, want);
    end else begin
      failed++;
      $display("model_test: FAIL %s = %.6g, expected %.6g within %.3g", name, value, want, tolerance);
    end
  endtask

  task automatic check_bit(input string name, input logic value, input logic want);
    check(name, real'(value === want), 1.0, 0.0);
  endtask

  initial begin
    // Close phase 1 of 1/2 at code 12 for 100 ns from VOUT = 0.5 V
    // VOUT approaches 0.9 V with the time constant C / G = 1 us.
    #10.25;
    start_vout = vout;
    start_charge = charge_in;
    check("starting VOUT", start_vout, START, 1e-12);
    ctl_out[5:0] = 6'd12;
    ctl_out[16] = 1'b1;
    #100;
    ctl_out = '0;
    #1;
    expected = 0.5 * VIN - (0.5 * VIN - START) * $exp(-CONDUCTANCE * 100e-9 / CAPACITANCE);
    check("VOUT after 100 ns of 1/2 phase 1", vout, expected, 0.05e-3);
    check("input charge, half the output charge", charge_in - start_charge,
          0.5 * CAPACITANCE * (vout - start_vout), 1e-16);

    // Decide below the threshold, code 0, EN low: threshold 0.55 V + 1 mV
    #13.75;
    clk = 1'b1;
    #4.6;
    check_bit("BELOW before the strobe lead", below, 1'b0);
    #0.2;
    check_bit("BELOW within the strobe lead of LOW", below, 1'b1);
    check_bit("LOW before the decision delay", low, 1'b0);
    check_bit("ABOVE still low on a decision to fire", above, 1'b0);
    #0.25;
    check_bit("LOW after the decision delay", low, 1'b1);
    #57.45;
    clk = 1'b0;
    #0.1;
    check_bit("BELOW held just after the clock falls", below, 1'b1);
    #0.2;
    check_bit("BELOW falls after the clock", below, 1'b0);
    #0.7;

    // Lower the threshold by the DAC code with EN high and LOW high
    // VOUT (538.07 mV) sits above 550 + 1 + 2 - 16 mV. Once LOW is low, code -12 puts the
    // threshold at 551 - 12 - 2 mV, below VOUT only by the hysteresis.
    ctl_out[31:25] = 7'(-16);
    en = 1'b1;
    #61.5;
    expected = vout;
    check("VOUT held with every switch open", expected, 0.5 * VIN - (0.5 * VIN - START) * 0.904837418, 0.05e-3);
    clk = 1'b1;
    #6;
    check_bit("LOW falls above the trimmed threshold", low, 1'b0);
    check_bit("ABOVE strobes an idle decision", above, 1'b1);
    check_bit("BELOW stays low on an idle decision", below, 1'b0);
    #56.5;
    clk = 1'b0;
    #62.5;
    ctl_out[31:25] = 7'(-12);
    clk = 1'b1;
    #6;
    check_bit("LOW stays low within the hysteresis", low, 1'b0);
    #56.5;
    clk = 1'b0;
  end

  // Run the macros to their no-load outputs
  initial begin
    #200 macro_rst_n = 1'b1;
    #300 macro_en = 1'b1;
  end

  initial begin
    #20;
    repeat (400) begin
      macro_clk = 1'b1;
      #62.5;
      macro_clk = 1'b0;
      #62.5;
    end
    check("no-load VOUT on 1/4", macro_vout[0], VIN / 4, 1e-3);
    check("no-load VOUT on 1/3", macro_vout[1], VIN / 3, 1e-3);
    check("no-load VOUT on 1/2", macro_vout[2], VIN / 2, 1e-3);
    check("no-load VOUT on 2/3", macro_vout[3], 2 * VIN / 3, 1e-3);
    $display("model_test: %0d passed %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "model_test: %0d checks failed", failed);
    $finish;
  end

endmodule
