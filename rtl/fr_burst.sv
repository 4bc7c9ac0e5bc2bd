// funnel-rail burst control and throttle

`timescale 1ns / 1ps

module fr_burst #(
  parameter int RATED_QUARTER = 6,
  parameter int RATED_THIRD = 6,
  parameter int RATED_HALF = 6,
  parameter int RATED_TWO_THIRDS = 6,
  parameter int LIGHT_QUARTER = 0,
  parameter int LIGHT_THIRD = 0,
  parameter int LIGHT_HALF = 0,
  parameter int LIGHT_TWO_THIRDS = 0
) (
  input  logic       run_clk,
  input  logic       level_clk,
  input  logic       idle_clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  input  logic [1:0] ratio_q,
  input  logic [5:0] trim,
  output logic       loaded,
  output logic       fired,
  output logic       run_load,
  output logic       level_load,
  output logic       idle_load,
  output logic [5:0] throttle,
  output logic [6:0] dac_base,
  output logic [6:2] dac_step
);

  // Burst length, coded so that each fired clock flips one bit
  localparam logic [1:0] QUIET = 2'b00;
  localparam logic [1:0] ONE = 2'b01;
  localparam logic [1:0] TWO = 2'b11;
  localparam logic [1:0] MORE = 2'b10;

  localparam logic [3:0] IDLE_LAST = 4'd15;
  localparam logic [3:0] IDLE_RESET = 4'd8;
  localparam logic signed [6:0] HYSTERESIS = 7'sd2;

  logic [1:0] run;
  logic [1:0] run_next;
  logic [3:0] idle;
  logic [3:0] idle_next;
  logic [2:0] level;
  logic [2:0] level_next;
  logic [2:0] rated;
  logic [2:0] light;
  logic [2:0] strength;
  logic       long_burst;
  logic       step_down;
  logic signed [6:0] trim_wide;
  logic signed [6:0] dac_up;
  logic signed [6:0] dac_down;

  // Mark reset and EN low with a long burst and a late idle count
  // The pair never occurs while running, because the first fired clock of a
  // burst clears the idle count. It holds every switch open until the first
  // clock edge with EN high has loaded the ratio.
  assign loaded = !(run[1] && idle[3]);
  assign fired = cmp & en & loaded;
  assign long_burst = run[1];

  // Pick the rated and light-load levels of the ratio
  always_comb begin
    case (ratio_q)
      2'b00:   rated = 3'(RATED_QUARTER);
      2'b01:   rated = 3'(RATED_THIRD);
      2'b10:   rated = 3'(RATED_HALF);
      default: rated = 3'(RATED_TWO_THIRDS);
    endcase
    case (ratio_q)
      2'b00:   light = 3'(LIGHT_QUARTER);
      2'b01:   light = 3'(LIGHT_THIRD);
      2'b10:   light = 3'(LIGHT_HALF);
      default: light = 3'(LIGHT_TWO_THIRDS);
    endcase
  end

  // Count fired phases up to the third and clear after an idle clock
  // EN low parks the count in the unloaded mark, as reset does, so a decision
  // latched while EN was low is never counted as a fired phase and the first
  // phase after EN rises starts on a clock edge.
  assign run_next = !en ? MORE : fired ? {|run, ~run[1]} : QUIET;
  assign run_load = run_next != run;

  always_ff @(posedge run_clk or negedge rst_n) begin
    if (!rst_n)
      run <= MORE;
    else
      run <= run_next;
  end

  // Count 16 idle clocks after a two-phase burst
  always_comb begin
    idle_next = en ? 4'd0 : IDLE_RESET;
    if (en && loaded && !fired) begin
      if (run == TWO)
        idle_next = 4'd1;
      else if (idle != 4'd0 && idle != IDLE_LAST)
        idle_next = idle + 4'd1;
    end
  end

  assign idle_load = idle_next != idle;
  assign step_down = en && loaded && !fired && (run == ONE || idle == IDLE_LAST);

  // Raise to rated from the third phase and step down after short bursts
  // A raise only comes in a long burst and a step only outside one, so the
  // next level does not wait for the decision and only the enable does.
  always_comb begin
    if (!en || !loaded)
      level_next = 3'd0;
    else if (long_burst)
      level_next = rated;
    else
      level_next = level - 3'd1;
  end

  always_comb begin
    if (!en || !loaded)
      level_load = level != 3'd0;
    else if (long_burst)
      level_load = fired && level != rated;
    else
      level_load = step_down && level > light;
  end

  always_ff @(posedge idle_clk or negedge rst_n) begin
    if (!rst_n)
      idle <= IDLE_RESET;
    else
      idle <= idle_next;
  end

  always_ff @(posedge level_clk or negedge rst_n) begin
    if (!rst_n)
      level <= 3'd0;
    else
      level <= level_next;
  end

  // Drive the throttle segments, never below the light-load level
  assign strength = long_burst ? rated : (level < light ? light : level);

  always_comb begin
    case (strength)
      3'd0:    throttle = 6'b000001;
      3'd1:    throttle = 6'b000010;
      3'd2:    throttle = 6'b000100;
      3'd3:    throttle = 6'b001000;
      3'd4:    throttle = 6'b010000;
      3'd5:    throttle = 6'b100000;
      default: throttle = 6'b111111;
    endcase
  end

  // Offset the comparator by the hysteresis in the running direction
  // The decision only flips the bits in dac_step, so the sums stay still
  // while the comparator toggles. The two sums share bits 1 and 0.
  assign trim_wide = 7'(signed'(trim));
  assign dac_up = trim_wide + HYSTERESIS;
  assign dac_down = trim_wide - HYSTERESIS;
  assign dac_base = en ? dac_down : trim_wide;
  assign dac_step = en ? dac_up[6:2] ^ dac_down[6:2] : 5'd0;

endmodule
