// funnel-rail burst control and throttle

`timescale 1ns / 1ps

module fr_burst #(
  parameter int RATED_QUARTER = fr_levels::RATED_QUARTER,
  parameter int RATED_THIRD = fr_levels::RATED_THIRD,
  parameter int RATED_HALF = fr_levels::RATED_HALF,
  parameter int RATED_TWO_THIRDS = fr_levels::RATED_TWO_THIRDS,
  parameter int LIGHT_QUARTER = fr_levels::LIGHT_QUARTER,
  parameter int LIGHT_THIRD = fr_levels::LIGHT_THIRD,
  parameter int LIGHT_HALF = fr_levels::LIGHT_HALF,
  parameter int LIGHT_TWO_THIRDS = fr_levels::LIGHT_TWO_THIRDS,
  parameter int STRONGEST_QUARTER = fr_levels::STRONGEST_QUARTER,
  parameter int STRONGEST_THIRD = fr_levels::STRONGEST_THIRD,
  parameter int STRONGEST_HALF = fr_levels::STRONGEST_HALF,
  parameter int STRONGEST_TWO_THIRDS = fr_levels::STRONGEST_TWO_THIRDS
) (
  input  logic       fire,
  input  logic       idle,
  input  logic       run_n,
  input  logic [1:0] ratio_q,
  input  logic       throttled,
  output logic [3:0] level,
  output logic [5:0] throttle
);

  logic [3:0] light;
  logic [3:0] jump;
  logic [3:0] ceiling;
  logic [3:0] height;
  logic [3:0] height_next;
  logic       once;
  logic       twice;
  logic       climb;
  logic       fall;
  logic       once_clk;
  logic       twice_clk;
  logic       level_clk;
  logic       jumps;

  // Pick a ratio's constant from the level table
  function automatic logic [3:0] pick(input logic [1:0] code, input int quarter, input int third,
                                      input int half, input int two_thirds);
    case (code)
      2'b00:   return 4'(quarter);
      2'b01:   return 4'(third);
      2'b10:   return 4'(half);
      default: return 4'(two_thirds);
    endcase
  endfunction

  function automatic int above_floor(input int target, input int floor);
    return (target > floor) ? target - floor : 0;
  endfunction

  // Count the level from the light-load level
  // The height clears with the rest of the state while EN is low, so EN
  // rising starts at the ratio's light-load level without a clock edge.
  assign light = pick(ratio_q, LIGHT_QUARTER, LIGHT_THIRD, LIGHT_HALF, LIGHT_TWO_THIRDS);
  assign jump = pick(ratio_q, above_floor(RATED_QUARTER, LIGHT_QUARTER), above_floor(RATED_THIRD, LIGHT_THIRD),
                     above_floor(RATED_HALF, LIGHT_HALF), above_floor(RATED_TWO_THIRDS, LIGHT_TWO_THIRDS));
  assign ceiling = pick(ratio_q, above_floor(STRONGEST_QUARTER, LIGHT_QUARTER),
                        above_floor(STRONGEST_THIRD, LIGHT_THIRD), above_floor(STRONGEST_HALF, LIGHT_HALF),
                        above_floor(STRONGEST_TWO_THIRDS, LIGHT_TWO_THIRDS));
  assign level = light + height;

  // Count the run of fired periods
  // once marks a fired last period and twice a fired period before it too.
  // Each bit toggles only when it changes, on fire's falling edge at the end
  // of a fired period or at the end of the ABOVE strobe in an idle one. An
  // unknown reset gives unknown bits, as on the pointer.
  fr_event_gate once_gate (
    .fire(fire),
    .fire_enable(!once),
    .above(idle),
    .above_enable(once),
    .gated(once_clk)
  );

  fr_event_gate twice_gate (
    .fire(fire),
    .fire_enable(once & !twice),
    .above(idle),
    .above_enable(twice),
    .gated(twice_clk)
  );

  always_ff @(negedge once_clk or negedge run_n) begin
    if (!run_n)
      once <= 1'b0;
    else if (run_n)
      once <= !once;
    else
      once <= 1'bx;
  end

  always_ff @(negedge twice_clk or negedge run_n) begin
    if (!run_n)
      twice <= 1'b0;
    else if (run_n)
      twice <= !twice;
    else
      twice <= 1'bx;
  end

  // Choose the next level
  // A fired period climbs one level when it closed S1 or S2 (any phase on
  // 1/4 and 2/3) and the two periods before it fired. On 1/4, 1/3 and
  // 1/2 it jumps from any level below the rated level to the rated level
  // when the period before it fired, so that a load step is met within three
  // clocks and rated-load packets stay large. On 2/3 a light-load phase can
  // carry less than the hysteresis band at ss, and a jump there would fire a
  // rated phase inside a light-load burst, so 2/3 climbs one level at a time. An
  // idle period falls one level when the period before it was idle, down to
  // the light-load level. A fall needs once low, so climb is low at every
  // fall and selects the step at either edge. once itself toggles in most
  // periods at rated load, and selecting on it would toggle the whole step.
  assign jumps = ratio_q != 2'b11;
  assign climb = once & (twice & throttled | jumps & height < jump) & height < ceiling;
  assign fall = !once & height != 4'd0;
  assign height_next = !climb ? height - 4'd1 : (jumps && height < jump) ? jump : height + 4'd1;

  // Step the level at the end of the period that moves it
  fr_event_gate level_gate (
    .fire(fire),
    .fire_enable(climb),
    .above(idle),
    .above_enable(fall),
    .gated(level_clk)
  );

  always_ff @(negedge level_clk or negedge run_n) begin
    if (!run_n)
      height <= 4'd0;
    else if (run_n)
      height <= height_next;
    else
      height <= 'x;
  end

  // Drive the throttle segments
  always_comb begin
    case (level)
      4'd0:    throttle = 6'd1;
      4'd1:    throttle = 6'd2;
      4'd2:    throttle = 6'd3;
      4'd3:    throttle = 6'd4;
      4'd4:    throttle = 6'd6;
      4'd5:    throttle = 6'd8;
      4'd6:    throttle = 6'd10;
      4'd7:    throttle = 6'd12;
      4'd8:    throttle = 6'd14;
      4'd9:    throttle = 6'd16;
      4'd10:   throttle = 6'd20;
      4'd11:   throttle = 6'd24;
      4'd12:   throttle = 6'd32;
      4'd13:   throttle = 6'd48;
      default: throttle = 6'd63;
    endcase
  end

endmodule
