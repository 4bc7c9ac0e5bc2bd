// funnel-rail burst control and throttle

`timescale 1ns / 1ps

module fr_burst #(
  parameter int RATED_QUARTER = 9,
  parameter int RATED_THIRD = 8,
  parameter int RATED_HALF = 6,
  parameter int RATED_TWO_THIRDS = 7,
  parameter int LIGHT_QUARTER = 2,
  parameter int LIGHT_THIRD = 3,
  parameter int LIGHT_HALF = 3,
  parameter int LIGHT_TWO_THIRDS = 3,
  parameter int STRONGEST_QUARTER = 11,
  parameter int STRONGEST_THIRD = 11,
  parameter int STRONGEST_HALF = 11,
  parameter int STRONGEST_TWO_THIRDS = 11
) (
  input  logic       level_clk,
  input  logic       ran_clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  input  logic [1:0] ratio,
  input  logic [1:0] ratio_q,
  input  logic [5:0] trim,
  output logic       loaded,
  output logic       fired,
  output logic       level_load,
  output logic       ran_load,
  output logic [5:0] throttle,
  output logic [6:0] dac_base,
  output logic [6:2] dac_step
);

  // Level 15 marks reset and EN low
  localparam logic [3:0] UNLOADED = 4'd15;
  localparam logic signed [6:0] HYSTERESIS = 7'sd2;

  logic [3:0] level;
  logic [3:0] level_next;
  logic [3:0] rated;
  logic [3:0] light;
  logic [3:0] strongest;
  logic [3:0] start;
  logic       ran;
  logic       step;
  logic [3:0] level_step;
  logic signed [6:0] trim_wide;
  logic signed [6:0] dac_up;
  logic signed [6:0] dac_down;

  function automatic logic [3:0] light_level(input logic [1:0] code);
    case (code)
      2'b00:   return 4'(LIGHT_QUARTER);
      2'b01:   return 4'(LIGHT_THIRD);
      2'b10:   return 4'(LIGHT_HALF);
      default: return 4'(LIGHT_TWO_THIRDS);
    endcase
  endfunction

  function automatic logic [3:0] rated_level(input logic [1:0] code);
    case (code)
      2'b00:   return 4'(RATED_QUARTER);
      2'b01:   return 4'(RATED_THIRD);
      2'b10:   return 4'(RATED_HALF);
      default: return 4'(RATED_TWO_THIRDS);
    endcase
  endfunction

  function automatic logic [3:0] strongest_level(input logic [1:0] code);
    case (code)
      2'b00:   return 4'(STRONGEST_QUARTER);
      2'b01:   return 4'(STRONGEST_THIRD);
      2'b10:   return 4'(STRONGEST_HALF);
      default: return 4'(STRONGEST_TWO_THIRDS);
    endcase
  endfunction

  // Fire only once the first clock with EN high has loaded the ratio
  assign loaded = level != UNLOADED;

  // Remember whether the last period fired
  always_ff @(posedge ran_clk or negedge rst_n) begin
    if (!rst_n)
      ran <= 1'b0;
    else
      ran <= fired;
  end

  // Climb on a second fired period in a row and fall on a second idle one
  // The level persists across bursts, so it settles where fired and idle
  // periods alternate, which is half duty at any load the stage can carry.
  // A climb from below the rated level goes straight to it, so that a load
  // step is met within three clocks. The loaded ratio's light-load level is
  // the floor, and the pins' one is the start, because the ratio loads on the
  // same edge.
  assign rated = rated_level(ratio_q);
  assign light = light_level(ratio_q);
  assign strongest = strongest_level(ratio_q);
  assign start = light_level(ratio);

  fr_decide decide (
    .cmp(cmp),
    .ran(ran),
    .ready(en & loaded),
    .can_climb(level < strongest),
    .can_fall(level > light),
    .level_up((level < rated) ? rated : level + 4'd1),
    .level_down(level - 4'd1),
    .fired(fired),
    .ran_load(ran_load),
    .step(step),
    .level_step(level_step)
  );

  assign level_next = !en ? UNLOADED : !loaded ? start : level_step;
  assign level_load = !en ? level != UNLOADED : !loaded | step;

  always_ff @(posedge level_clk or negedge rst_n) begin
    if (!rst_n)
      level <= UNLOADED;
    else
      level <= level_next;
  end

  // Drive the throttle segments, in steps of about half an octave
  always_comb begin
    case (level)
      4'd0:    throttle = 6'd1;
      4'd1:    throttle = 6'd2;
      4'd2:    throttle = 6'd3;
      4'd3:    throttle = 6'd4;
      4'd4:    throttle = 6'd6;
      4'd5:    throttle = 6'd8;
      4'd6:    throttle = 6'd12;
      4'd7:    throttle = 6'd16;
      4'd8:    throttle = 6'd24;
      4'd9:    throttle = 6'd32;
      4'd10:   throttle = 6'd48;
      default: throttle = 6'd63;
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

// Synthesis keeps this module whole, so that the decision and the last
// period's decision, which toggle in most periods, reach only these gates.
// Everything else they steer is computed from the registers and stays still.
(* keep_hierarchy *)
module fr_decide (
  input  logic       cmp,
  input  logic       ran,
  input  logic       ready,
  input  logic       can_climb,
  input  logic       can_fall,
  input  logic [3:0] level_up,
  input  logic [3:0] level_down,
  output logic       fired,
  output logic       ran_load,
  output logic       step,
  output logic [3:0] level_step
);

  assign fired = cmp & ready;
  assign ran_load = fired ^ ran;

  // Step only when this period repeats the last one
  // The next level is chosen by a climb alone, so that it stays still while
  // fired and idle periods alternate.
  assign step = ready & (cmp ? ran & can_climb : !ran & can_fall);
  assign level_step = (cmp & ran) ? level_up : level_down;

endmodule
