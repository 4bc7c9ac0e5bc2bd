# fr_control clock nets

# Leave every clock net unbuffered
set_cts_config -skip_nets {ctl_in[0] ctl_in[4] ctl_in[5] burst.fire burst.idle burst.once_clk burst.twice_clk burst.level_clk sequencer.pointer_bit[0].gate.gated sequencer.pointer_bit[1].gate.gated}
