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

  logic [31:0] ctl_out;
  logic        low;
  logic        rdy;
  real         charge_in;
  real         energy_in;

  fr_control control (
    .ctl_in({TRIM, RATIO, rdy, low, EN, RST_N, CLK}),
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
    .rdy(rdy),
    .charge_in(charge_in),
    .energy_in(energy_in)
  );

  assign CMP = low;

endmodule
