// funnel-rail phase sequencer

`timescale 1ns / 1ps

module fr_sequencer (
  input  logic       fire,
  input  logic       run_n,
  input  logic [1:0] ratio,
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
  logic [1:0] step;
  logic [1:0] flip;
  logic [1:0] pointer_clk;

  // Hold RATIO while running
  // The latches are open while EN is low or in reset, so the ratio needs no
  // clock edge to load.
`ifdef SYNTHESIS
  for (genvar i = 0; i < 2; i++) begin : ratio_latch
    sky130_fd_sc_hd__dlxtn_1 hold (
      .D(ratio[i]),
      .GATE_N(run_n),
      .Q(ratio_q[i])
    );
  end
`else
  always_latch begin
    if (!run_n) ratio_q = ratio;
  end
`endif

  // Step to the next phase of the ratio
  always_comb begin
    case (pointer)
      PHASE_1: step = PHASE_2;
      PHASE_2: step = (ratio_q == QUARTER || ratio_q == HALF) ? PHASE_3 : PHASE_1;
      PHASE_3: step = (ratio_q == HALF) ? PHASE_4 : PHASE_1;
      default: step = PHASE_1;
    endcase
  end

  // Flip each pointer bit at the end of a fired period
  // Only a bit that changes sees fire, and it toggles on fire's falling edge,
  // once every switch is open. Its enable moves only after that edge, while
  // fire is low, so the plain AND cannot glitch.
  // An unknown reset gives an unknown bit, so that in simulation an unknown
  // clock cannot toggle it forever.
  assign flip = step ^ pointer;

  for (genvar i = 0; i < 2; i++) begin : pointer_bit
    fr_pulse_gate gate (
      .pulse(fire),
      .enable(flip[i]),
      .gated(pointer_clk[i])
    );

    always_ff @(negedge pointer_clk[i] or negedge run_n) begin
      if (!run_n)
        pointer[i] <= 1'b0;
      else if (run_n)
        pointer[i] <= !pointer[i];
      else
        pointer[i] <= 1'bx;
    end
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

// Gate a pulse with an enable that moves only while the pulse is low
module fr_pulse_gate (
  input  logic pulse,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__and2_1 gate (
    .A(pulse),
    .B(enable),
    .X(gated)
  );
`else
  assign gated = pulse & enable;
`endif

endmodule

// Merge two gated pulses that are never high together
module fr_event_gate (
  input  logic fire,
  input  logic fire_enable,
  input  logic above,
  input  logic above_enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__a22o_1 gate (
    .A1(fire),
    .A2(fire_enable),
    .B1(above),
    .B2(above_enable),
    .X(gated)
  );
`else
  assign gated = fire & fire_enable | above & above_enable;
`endif

endmodule
