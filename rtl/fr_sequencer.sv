// funnel-rail phase sequencer

`timescale 1ns / 1ps

module fr_sequencer (
  input  logic       pointer_clk,
  input  logic       ratio_clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       loaded,
  input  logic [1:0] ratio,
  input  logic       fired_n,
  output logic       pointer_load,
  output logic       ratio_load,
  output logic [1:0] ratio_q,
  output logic [10:1] on,
  output logic       nmos_half,
  output logic       pmos_half,
  output logic       s9_nmos
);

  localparam logic [1:0] QUARTER = 2'b00;
  localparam logic [1:0] THIRD = 2'b01;
  localparam logic [1:0] HALF = 2'b10;
  localparam logic [1:0] TWO_THIRDS = 2'b11;

  // Phases in Gray order, so the pointer flips one bit per step except
  // on the wrap of 1/4
  localparam logic [1:0] PHASE_1 = 2'b00;
  localparam logic [1:0] PHASE_2 = 2'b01;
  localparam logic [1:0] PHASE_3 = 2'b11;
  localparam logic [1:0] PHASE_4 = 2'b10;

  logic [1:0] pointer;
  logic [1:0] pointer_next;
  logic [1:0] ratio_next;
  logic [1:0] step;

  // Step to the next phase of the ratio
  always_comb begin
    case (pointer)
      PHASE_1: step = PHASE_2;
      PHASE_2: step = (ratio_q == QUARTER || ratio_q == HALF) ? PHASE_3 : PHASE_1;
      PHASE_3: step = (ratio_q == HALF) ? PHASE_4 : PHASE_1;
      default: step = PHASE_1;
    endcase
  end

  // Load the ratio while idle and step the pointer after a fired phase
  assign pointer_next = !en ? PHASE_1 : step;
  assign pointer_load = !fired_n || (!en && pointer != PHASE_1);
  assign ratio_next = (!en || !loaded) ? ratio : ratio_q;
  assign ratio_load = ratio_next != ratio_q;

  always_ff @(posedge pointer_clk or negedge rst_n) begin
    if (!rst_n)
      pointer <= PHASE_1;
    else
      pointer <= pointer_next;
  end

  always_ff @(posedge ratio_clk or negedge rst_n) begin
    if (!rst_n)
      ratio_q <= QUARTER;
    else
      ratio_q <= ratio_next;
  end

  // Decode the switches of the pointed phase
  always_comb begin
    on = '0;
    case (ratio_q)
      QUARTER:
        case (pointer)
          PHASE_1: {on[1], on[9], on[6]} = 3'b111;
          PHASE_2: {on[10], on[6], on[7]} = 3'b111;
          PHASE_3: {on[4], on[8]} = 2'b11;
          default: ;
        endcase
      THIRD:
        case (pointer)
          PHASE_1: {on[1], on[9], on[6]} = 3'b111;
          PHASE_2: {on[3], on[4], on[7], on[8]} = 4'b1111;
          default: ;
        endcase
      HALF:
        case (pointer)
          PHASE_1: {on[1], on[5]} = 2'b11;
          PHASE_2: {on[3], on[7]} = 2'b11;
          PHASE_3: {on[2], on[6]} = 2'b11;
          PHASE_4: {on[4], on[8]} = 2'b11;
        endcase
      TWO_THIRDS:
        case (pointer)
          PHASE_1: {on[1], on[2], on[5], on[6]} = 4'b1111;
          PHASE_2: {on[3], on[9], on[8]} = 3'b111;
          default: ;
        endcase
    endcase
  end

  // Select the conducting half of each transmission gate
  assign nmos_half = ratio_q != TWO_THIRDS;
  assign pmos_half = ratio_q == TWO_THIRDS;
  assign s9_nmos = ratio_q != THIRD;

endmodule
