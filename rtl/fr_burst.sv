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
  input  logic       clk,
  input  logic       level_clk,
  input  logic       pointer_clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  input  logic [1:0] ratio,
  input  logic [1:0] ratio_q,
  input  logic       throttled,
  input  logic       ratio_load,
  output logic       loaded,
  output logic       fired,
  output logic       fired_n,
  output logic       level_load,
  output logic [5:0] throttle
);

  // Level 15 marks reset and EN low
  localparam logic [3:0] UNLOADED = 4'd15;

  logic [3:0] level;
  logic [3:0] level_next;
  logic [3:0] level_step;
  logic [3:0] rated;
  logic [3:0] light;
  logic [3:0] strongest;
  logic [3:0] start;
  logic       once;
  logic       twice;
  logic       hold_load;

  function automatic logic [3:0] pick(input logic [1:0] code, input int quarter, input int third,
                                      input int half, input int two_thirds);
    case (code)
      2'b00:   return 4'(quarter);
      2'b01:   return 4'(third);
      2'b10:   return 4'(half);
      default: return 4'(two_thirds);
    endcase
  endfunction

  // Fire only once the first clock with EN high has loaded the ratio
  assign loaded = level != UNLOADED;

  // Remember whether the last period fired
  // This register is clocked directly. At rated load the decision changes in
  // most periods, so a clock gate would pass nearly every edge and cost more
  // than the edges it blocks.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      once <= 1'b0;
    else
      once <= fired;
  end

  // Remember whether the period before it fired too
  // This register moves with the pointer, on fired periods only, so it is
  // stale after an idle period. It is only read together with once, which is
  // low then.
  always_ff @(posedge pointer_clk or negedge rst_n) begin
    if (!rst_n)
      twice <= 1'b0;
    else
      twice <= once;
  end

  // Climb after a throttled phase that is the third fired period in a row,
  // and fall on a second idle period in a row
  // The level persists across bursts. Bursts of one and two phases with single
  // idle clocks between them hold it, which is a duty of 1/2 to 2/3, so the
  // level settles where the packet is 2 to 1.5 times the load's charge per
  // clock. Only S1 and S2 carry the throttle, so a climb after a phase that
  // does not use them would only skip a level. On 1/4 and 2/3 every phase
  // counts, because a climb on one phase in three, or in two on 2/3, follows a
  // load step too slowly where the stage is weakest (ss, 1.0 V). The second
  // fired period of a burst at the light-load level goes straight to the rated
  // level, so that a load step is met within three clocks. The loaded ratio's
  // light-load level is the floor, and the pins' one is the start, because the
  // ratio loads on the same edge.
  assign rated = pick(ratio_q, RATED_QUARTER, RATED_THIRD, RATED_HALF, RATED_TWO_THIRDS);
  assign light = pick(ratio_q, LIGHT_QUARTER, LIGHT_THIRD, LIGHT_HALF, LIGHT_TWO_THIRDS);
  assign strongest = pick(ratio_q, STRONGEST_QUARTER, STRONGEST_THIRD, STRONGEST_HALF,
                          STRONGEST_TWO_THIRDS);
  assign start = pick(ratio, LIGHT_QUARTER, LIGHT_THIRD, LIGHT_HALF, LIGHT_TWO_THIRDS);

  fr_decide decide (
    .cmp(cmp),
    .once(once),
    .twice(twice),
    .throttled(throttled),
    .ready(en & loaded),
    .at_light(level == light),
    .can_climb(level < strongest),
    .can_fall(level > light),
    .level_up((level == light && rated > light) ? rated : level + 4'd1),
    .level_down(level - 4'd1),
    .hold_load(hold_load),
    .fired(fired),
    .fired_n(fired_n),
    .level_load(level_load),
    .level_step(level_step)
  );

  // Load the level and the ratio apart from a step
  // The ratio shares the level's clock gate, so its load joins here.
  assign level_next = !en ? UNLOADED : !loaded ? start : level_step;
  assign hold_load = (!en ? level != UNLOADED : !loaded) | ratio_load;

  always_ff @(posedge level_clk or negedge rst_n) begin
    if (!rst_n)
      level <= UNLOADED;
    else
      level <= level_next;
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

// Synthesis keeps this module whole, so that the decision and the history,
// which toggle in most periods, reach only these gates. Everything else they
// steer is computed from the registers and stays still.
(* keep_hierarchy *)
module fr_decide (
  input  logic       cmp,
  input  logic       once,
  input  logic       twice,
  input  logic       throttled,
  input  logic       ready,
  input  logic       at_light,
  input  logic       can_climb,
  input  logic       can_fall,
  input  logic [3:0] level_up,
  input  logic [3:0] level_down,
  input  logic       hold_load,
  output logic       fired,
  output logic       fired_n,
  output logic       level_load,
  output logic [3:0] level_step
);

  logic climb;
  logic climb_load;
  logic fall_load;

  // Take the decision in both polarities
  // Each reader takes the polarity that enters its first stage, so a change
  // of decision toggles one inverter and no inverter inside a kit cell.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__nand2_1 fire_decision (
    .A(cmp),
    .B(ready),
    .Y(fired_n)
  );

  sky130_fd_sc_hd__inv_1 fire_polarity (
    .A(fired_n),
    .Y(fired)
  );
`else
  assign fired_n = !(cmp & ready);
  assign fired = !fired_n;
`endif

  // Choose the next level by a climb alone
  // The next level then stays still while the level holds.
  assign climb = cmp & once & (twice & throttled | at_light);
  assign level_step = climb ? level_up : level_down;

  // Step only when the period extends a run of its own kind
  // Until the comparator decides, cmp repeats the last decision, which the
  // history has just taken, so the enable pulses after every edge that ends
  // an idle period. The history prepares both enables and the decision
  // selects one in a single kit cell, so the pulse reaches no other gate.
  assign climb_load = ready & can_climb & once & (twice & throttled | at_light) | hold_load;
  assign fall_load = ready & can_fall & !once | hold_load;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__a2bb2o_1 load_select (
    .A1_N(cmp),
    .A2_N(~fall_load),
    .B1(cmp),
    .B2(climb_load),
    .X(level_load)
  );
`else
  assign level_load = cmp ? climb_load : fall_load;
`endif

endmodule
