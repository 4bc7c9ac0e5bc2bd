// fr_control netlist stand-in

// Each parameter set of the testbench is synthesised on its own, and this
// module picks the netlist that matches the parameters it is given. The
// testbench reads the product's levels from here, so they default to the
// same package as the logic.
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
