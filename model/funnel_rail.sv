// funnel-rail macro model

`timescale 1ns / 1ps

module funnel_rail (
  input  real        VIN,
  input  real        VREF,
  output real        VOUT,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic [1:0] RATIO,
  input  logic [5:0] TRIM,
  output logic       CMP,
  input  real        ILOAD
);

  logic [13:0] ctl_in;
  logic [31:0] ctl_out;
  logic        low;
  logic        below;
  logic        above;
  real         charge_in;
  real         energy_in;

  assign ctl_in = {TRIM, RATIO, above, below, low, EN, RST_N, CLK};

  fr_control control (
    .ctl_in(ctl_in),
    .ctl_out(ctl_out)
  );

  fr_analog analog (
    .clk(CLK),
    .en(EN),
    .ctl_out(ctl_out),
    .vin(VIN),
    .vref(VREF),
    .iload(ILOAD),
    .vout(VOUT),
    .low(low),
    .below(below),
    .above(above),
    .charge_in(charge_in),
    .energy_in(energy_in)
  );

  assign CMP = low;

endmodule
