// funnel-rail control logic

`timescale 1ns / 1ps

// d_cosim (ivlng) maps the nodes of each vector port MSB first, so the first
// input node is ctl_in[12] (trim[5]), the last is ctl_in[0] (clk), and the
// first output node is ctl_out[31] (dac[6]).

// The throttle levels come from fr_levels. Holding the floor and the ceiling
// of a ratio at one level holds its code.
module fr_control #(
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
  input  logic [12:0] ctl_in,
  output logic [31:0] ctl_out
);

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       cmp;
  logic       rdy;
  logic [1:0] ratio;
  logic [5:0] trim;
  logic [1:0] ratio_q;
  logic       loaded;
  logic       fired;
  logic       fired_n;
  logic [5:0] throttle;
  logic [10:1] on;
  logic       nmos_half;
  logic       pmos_half;
  logic       s9_nmos;
  logic [24:0] gates;
  logic [6:0] dac;
  logic       pointer_load;
  logic       level_load;
  logic       ratio_load;
  logic [1:0] clock_enable;
  logic [1:0] gated_clock;

  // Unpack the input vector
  assign clk = ctl_in[0];
  assign rst_n = ctl_in[1];
  assign en = ctl_in[2];
  assign cmp = ctl_in[3];
  assign rdy = ctl_in[4];
  assign ratio = ctl_in[6:5];
  assign trim = ctl_in[12:7];

  // Clock each register group only when it changes
  assign clock_enable[0] = pointer_load;
  assign clock_enable[1] = level_load;

  // Gate the clock of each register group
  // The behavioural gate latches the enable while the clock is low, as the
  // kit cell does, so both see the same edges.
  for (genvar i = 0; i < 2; i++) begin : clock_gate
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 icg (
      .CLK(clk),
      .GATE(clock_enable[i]),
      .GCLK(gated_clock[i])
    );
`else
    logic enable;
    logic latched;

    assign enable = clock_enable[i];

    always_latch begin
      if (!clk) latched = enable;
    end

    assign gated_clock[i] = clk & latched;
`endif
  end

  fr_burst #(
    .RATED_QUARTER(RATED_QUARTER),
    .RATED_THIRD(RATED_THIRD),
    .RATED_HALF(RATED_HALF),
    .RATED_TWO_THIRDS(RATED_TWO_THIRDS),
    .LIGHT_QUARTER(LIGHT_QUARTER),
    .LIGHT_THIRD(LIGHT_THIRD),
    .LIGHT_HALF(LIGHT_HALF),
    .LIGHT_TWO_THIRDS(LIGHT_TWO_THIRDS),
    .STRONGEST_QUARTER(STRONGEST_QUARTER),
    .STRONGEST_THIRD(STRONGEST_THIRD),
    .STRONGEST_HALF(STRONGEST_HALF),
    .STRONGEST_TWO_THIRDS(STRONGEST_TWO_THIRDS)
  ) burst (
    .clk(clk),
    .level_clk(gated_clock[1]),
    .pointer_clk(gated_clock[0]),
    .rst_n(rst_n),
    .en(en),
    .cmp(cmp),
    .ratio(ratio),
    .ratio_q(ratio_q),
    .throttled(on[1] | on[2] | ratio_q == 2'b00 | ratio_q == 2'b11),
    .ratio_load(ratio_load),
    .loaded(loaded),
    .fired(fired),
    .fired_n(fired_n),
    .level_load(level_load),
    .throttle(throttle)
  );

  fr_sequencer sequencer (
    .pointer_clk(gated_clock[0]),
    .ratio_clk(gated_clock[1]),
    .rst_n(rst_n),
    .en(en),
    .loaded(loaded),
    .ratio(ratio),
    .fired_n(fired_n),
    .pointer_load(pointer_load),
    .ratio_load(ratio_load),
    .ratio_q(ratio_q),
    .on(on),
    .nmos_half(nmos_half),
    .pmos_half(pmos_half),
    .s9_nmos(s9_nmos)
  );

  fr_drive drive (
    .clk(clk),
    .rdy(rdy),
    .fired(fired),
    .fired_n(fired_n),
    .on(on),
    .throttle(throttle),
    .nmos_half(nmos_half),
    .pmos_half(pmos_half),
    .s9_nmos(s9_nmos),
    .gates(gates)
  );

  // Pack the output vector
  // The comparator carries its own hysteresis, so the DAC takes TRIM alone,
  // sign-extended, in every state.
  assign dac = 7'(signed'(trim));
  assign ctl_out = {dac, gates};

endmodule

// Synthesis keeps the next two modules whole. Fire then loads one gate per
// switch, only the switches of the pointed phase carry it on to their
// segments and halves, and the decoded phase and throttle stay still while
// fire and the decision toggle.
(* keep_hierarchy *)
module fr_fire (
  input  logic        clk,
  input  logic        rdy,
  input  logic        fired,
  input  logic        fired_n,
  input  logic [10:1] on,
  output logic [10:1] closed
);

  logic fire;
  logic decided_n;

  // Enable the pointed phase from the decision until the next rising edge
  // rdy enters only through a NAND with the decision, and the clock only
  // beside the inverted decision, so neither toggles a node between bursts
  // and no cell inverts them internally. Fire falls at the edge, ahead of the
  // pointer, because rdy is low then. Gating each switch last with it keeps
  // the enables from glitching while the pointer settles.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__nand2_1 ready_gate (
    .A(rdy),
    .B(fired),
    .Y(decided_n)
  );

  sky130_fd_sc_hd__o21ai_0 fire_gate (
    .A1(fired_n),
    .A2(clk),
    .B1(decided_n),
    .Y(fire)
  );
`else
  assign fire = fired & (rdy | ~clk);
`endif

  assign closed = fire ? on : 10'd0;

endmodule

(* keep_hierarchy *)
module fr_drive (
  input  logic        clk,
  input  logic        rdy,
  input  logic        fired,
  input  logic        fired_n,
  input  logic [10:1] on,
  input  logic [5:0]  throttle,
  input  logic        nmos_half,
  input  logic        pmos_half,
  input  logic        s9_nmos,
  output logic [24:0] gates
);

  logic [10:1] closed;

  fr_fire fire (
    .clk(clk),
    .rdy(rdy),
    .fired(fired),
    .fired_n(fired_n),
    .on(on),
    .closed(closed)
  );

  // Expand the closed switches to segments and halves
  assign gates[5:0]   = closed[1] ? throttle : 6'd0;
  assign gates[11:6]  = closed[2] ? throttle : 6'd0;
  assign gates[12]    = closed[3] & nmos_half;
  assign gates[13]    = closed[3] & pmos_half;
  assign gates[14]    = closed[4] & nmos_half;
  assign gates[15]    = closed[4] & pmos_half;
  assign gates[16]    = closed[5] & nmos_half;
  assign gates[17]    = closed[5] & pmos_half;
  assign gates[18]    = closed[6] & nmos_half;
  assign gates[19]    = closed[6] & pmos_half;
  assign gates[20]    = closed[7];
  assign gates[21]    = closed[8];
  assign gates[22]    = closed[9] & s9_nmos;
  assign gates[23]    = closed[9] & !s9_nmos;
  assign gates[24]    = closed[10];

endmodule
