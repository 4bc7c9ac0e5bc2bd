// funnel-rail control logic

`timescale 1ns / 1ps

// d_cosim (ivlng) maps the nodes of each vector port MSB first, so the first
// input node is ctl_in[13] (trim[5]), the last is ctl_in[0] (clk), and the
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
  input  logic [13:0] ctl_in,
  output logic [31:0] ctl_out
);

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       low;
  logic       below;
  logic       above;
  logic [1:0] ratio;
  logic [5:0] trim;
  logic       run_n;
  logic       armed;
  logic       arm_clk;
  logic       idle;
  logic       fire;
  logic [1:0] ratio_q;
  logic [3:0] level;
  logic [5:0] throttle;
  logic [10:1] on;
  logic       nmos_half;
  logic       pmos_half;
  logic       s9_nmos;
  logic [24:0] gates;
  logic [6:0] dac;

  // Unpack the input vector
  assign clk = ctl_in[0];
  assign rst_n = ctl_in[1];
  assign en = ctl_in[2];
  assign low = ctl_in[3];
  assign below = ctl_in[4];
  assign above = ctl_in[5];
  assign ratio = ctl_in[7:6];
  assign trim = ctl_in[13:8];

  // Clear the state in reset and while EN is low
  // LOW reads as fired whenever VOUT sits below VREF with EN low, so no count
  // may run then.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__and2_1 run_gate (
    .A(rst_n),
    .B(en),
    .X(run_n)
  );
`else
  assign run_n = rst_n & en;
`endif

  // Strobe the idle periods
  // A slow decision that raises ABOVE but leaves LOW high fires in the low
  // half, so it must not count as idle as well.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__and2b_1 idle_gate (
    .A_N(low),
    .B(above),
    .X(idle)
  );
`else
  assign idle = above & !low;
`endif

  // Arm fire on the first decision to fire after EN rises
  // A decision held from EN low would otherwise fire in the low half of the
  // clock in which EN rises, so the first phase waits for BELOW.
  // The flop takes run_n as its data, which is high whenever it is clocked,
  // so that no tie cell hangs on an unextracted net. Its clock is BELOW
  // until it is armed, and its own output then ends the pulse. The pulse
  // lasts the flop's clock-to-output delay and a gate, 0.56 ns at ss, -40 C
  // and 1.62 V against the cell's 0.34 ns minimum width, and STA cannot see
  // it. The flop then stays still for the rest of the run.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__and2b_1 arm_gate (
    .A_N(armed),
    .B(below),
    .X(arm_clk)
  );
`else
  assign arm_clk = below & !armed;
`endif

  always_ff @(posedge arm_clk or negedge run_n) begin
    if (!run_n)
      armed <= 1'b0;
    else
      armed <= run_n;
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
    .fire(fire),
    .idle(idle),
    .run_n(run_n),
    .ratio_q(ratio_q),
    .throttled(on[1] | on[2] | ratio_q == 2'b00 | ratio_q == 2'b11),
    .level(level),
    .throttle(throttle)
  );

  fr_sequencer sequencer (
    .fire(fire),
    .run_n(run_n),
    .ratio(ratio),
    .ratio_q(ratio_q),
    .on(on),
    .nmos_half(nmos_half),
    .pmos_half(pmos_half),
    .s9_nmos(s9_nmos)
  );

  fr_drive drive (
    .clk(clk),
    .low(low),
    .below(below),
    .above(above),
    .armed(armed),
    .on(on),
    .throttle(throttle),
    .nmos_half(nmos_half),
    .pmos_half(pmos_half),
    .s9_nmos(s9_nmos),
    .fire(fire),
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
// fire toggles.
(* keep_hierarchy *)
module fr_fire (
  input  logic        clk,
  input  logic        low,
  input  logic        below,
  input  logic        above,
  input  logic        armed,
  input  logic [10:1] on,
  output logic        fire,
  output logic [10:1] closed
);

  logic held_n;
  logic below_n;

  // Fire from BELOW until the next rising edge
  // Both strobes are low at every rising edge, so fire falls there. ABOVE
  // blocks both terms, so a slow decision that raises both strobes starts no
  // phase while CLK is high, and one that leaves LOW high fires only once
  // ABOVE has fallen in the low half. Fire and ABOVE are then never high
  // together, which the counts on their falling edges rely on. ABOVE enters
  // the last gate directly and BELOW through an inverter, so when the two
  // rise together ABOVE wins. CLK enters only beside the inverted BELOW, so
  // between bursts it toggles no output.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__nand2_1 hold_gate (
    .A(armed),
    .B(low),
    .Y(held_n)
  );

  sky130_fd_sc_hd__inv_1 strobe_gate (
    .A(below),
    .Y(below_n)
  );

  sky130_fd_sc_hd__a211oi_1 fire_gate (
    .A1(below_n),
    .A2(clk),
    .B1(above),
    .C1(held_n),
    .Y(fire)
  );
`else
  assign held_n = !(armed & low);
  assign below_n = !below;
  assign fire = !(below_n & clk | above | held_n);
`endif

  assign closed = fire ? on : 10'd0;

endmodule

(* keep_hierarchy *)
module fr_drive (
  input  logic        clk,
  input  logic        low,
  input  logic        below,
  input  logic        above,
  input  logic        armed,
  input  logic [10:1] on,
  input  logic [5:0]  throttle,
  input  logic        nmos_half,
  input  logic        pmos_half,
  input  logic        s9_nmos,
  output logic        fire,
  output logic [24:0] gates
);

  logic [10:1] closed;

  fr_fire fire_stage (
    .clk(clk),
    .low(low),
    .below(below),
    .above(above),
    .armed(armed),
    .on(on),
    .fire(fire),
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
