# fr_control clock nets

# Leave every clock net unbuffered
set_cts_config -skip_nets {ctl_in[0] burst.level_clk burst.pointer_clk}
