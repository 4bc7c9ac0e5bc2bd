// fr_control reset test

`timescale 1ns / 1ps

module fr_control_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        en = 1'bx;
  logic        low = 1'bx;
  logic        below = 1'bx;
  logic        above = 1'bx;
  logic [1:0]  ratio = 2'bxx;
  logic [5:0]  trim = 6'bxxxxxx;
  wire  [31:0] ctl_out;

  logic [31:0] unknown_after = '0;
  logic [24:0] unknown_in_reset = '0;
  int seed = 7;
  int cases = 0;

  fr_control dut (
    .ctl_in({trim, ratio, above, below, low, en, rst_n, clk}),
    .ctl_out(ctl_out)
  );

  // Draw one data bit as 0, 1 or x
  function automatic logic draw_bit();
    int value = $urandom % 3;
    return (value == 0) ? 1'b0 : (value == 1) ? 1'b1 : 1'bx;
  endfunction

  // Scramble every data input, unknowns included
  task automatic scramble();
    en = draw_bit();
    low = draw_bit();
    below = draw_bit();
    above = draw_bit();
    ratio = {draw_bit(), draw_bit()};
    for (int bit_index = 0; bit_index < 6; bit_index++) trim[bit_index] = draw_bit();
  endtask

  // Record the unknown bits of one sample
  task automatic sample(input bit in_reset);
    logic [31:0] found;
    found = mask(ctl_out);
    if (in_reset)
      unknown_in_reset |= found[24:0];
    else
      unknown_after |= found;
  endtask

  function automatic logic [31:0] mask(input logic [31:0] word);
    logic [31:0] found = '0;
    for (int bit_index = 0; bit_index < 32; bit_index++)
      found[bit_index] = (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1);
    return found;
  endfunction

  // Run one 125 ns period in reset, with the data inputs scrambled twice
  task automatic reset_period();
    clk = 1'b1;
    scramble();
    #30 sample(1);
    #32.5 clk = 1'b0;
    scramble();
    #30 sample(1);
    #32.5;
  endtask

  // Run one period with known inputs and the given decision
  task automatic run_period(input logic decision);
    clk = 1'b1;
    below = 1'b0;
    above = 1'b0;
    #9.7;
    if (decision) below = 1'b1;
    else above = 1'b1;
    #0.3 low = decision;
    #20 sample(0);
    #32.5 clk = 1'b0;
    #0.2;
    below = 1'b0;
    above = 1'b0;
    #30.8 sample(0);
    #31.5;
  endtask

  initial begin
    $display("logic_reset: fr_control from unknown inputs through reset");
    void'($urandom(seed));

    for (int enable_after = 0; enable_after < 2; enable_after++) begin
      for (int ratio_after = 0; ratio_after < 4; ratio_after++) begin
        // Enter reset from unknown, with an edge on rst_n
        rst_n = 1'bx;
        scramble();
        #5 rst_n = 1'b0;
        #1 sample(1);
        for (int period = 0; period < 3; period++) reset_period();

        // Release reset with known inputs in the low half of the clock
        en = 1'(enable_after);
        ratio = 2'(ratio_after);
        trim = 6'($urandom);
        low = 1'b0;
        below = 1'b0;
        above = 1'b0;
        #20 rst_n = 1'b1;
        #20;

        // Give the first clock, which loads RATIO, then check every period
        run_period(1'b0);
        for (int period = 0; period < 24; period++) begin
          if (period == 8) en = 1'b1;
          run_period(1'($urandom % 2));
        end
        cases++;
        $display("logic_reset: case EN %0d RATIO %0d, unknown after reset %b", enable_after, ratio_after,
                 unknown_after);
      end
    end

    $display("logic_reset: %0d cases, switch enables unknown in reset %b", cases, unknown_in_reset);
    $display("unknown_in_reset = %0d", $countones(unknown_in_reset));
    $display("unknown_after_reset = %0d", $countones(unknown_after));
    $display("unknown_outputs = %0d", $countones(unknown_after | {7'd0, unknown_in_reset}));
    $finish;
  end

endmodule
