// fr_control netlist stand-in

// Each parameter set of the testbench is synthesised on its own, and this
// module picks the netlist that matches the parameters it is given.
module fr_control #(
  parameter int RATED_QUARTER = 12,
  parameter int RATED_THIRD = 11,
  parameter int RATED_HALF = 7,
  parameter int RATED_TWO_THIRDS = 9,
  parameter int LIGHT_QUARTER = 2,
  parameter int LIGHT_THIRD = 2,
  parameter int LIGHT_HALF = 1,
  parameter int LIGHT_TWO_THIRDS = 1,
  parameter int STRONGEST_QUARTER = 14,
  parameter int STRONGEST_THIRD = 14,
  parameter int STRONGEST_HALF = 14,
  parameter int STRONGEST_TWO_THIRDS = 14
) (
  input  logic [12:0] ctl_in,
  output wire  [31:0] ctl_out
);

  if (RATED_HALF == 0 && LIGHT_HALF == 0) begin : netlist
    fr_control_walk walk (.ctl_in(ctl_in), .ctl_out(ctl_out));
  end else if (STRONGEST_HALF == LIGHT_HALF) begin : netlist
    fr_control_hold hold (.ctl_in(ctl_in), .ctl_out(ctl_out));
  end else begin : netlist
    fr_control_product product (.ctl_in(ctl_in), .ctl_out(ctl_out));
  end

endmodule
