# fr_control in the stock flow, sky130hd

export DESIGN_NAME = fr_control
export DESIGN_NICKNAME = fr_control
export PLATFORM = sky130hd

# Place the project's own netlist
# make synth writes it with the kit cells that the RTL places by hand, and the
# gate-level testbench and the power replay check exactly this netlist.
export SYNTH_NETLIST_FILES = $(FR_ROOT)/build/logic/fr_control_syn.v
export SDC_FILE = $(FR_ROOT)/flow/fr_control.sdc
export FR_SDC = $(SDC_FILE)

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Repair timing after the clock step with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FR_ROOT)/flow/post_cts.tcl

# Build no clock tree
# The macro's clkbuf_1 on CLK drives two clock gates, one flop and the fire
# gate, and each gate drives three or six flops, all within 60 um. A tree
# would add its buffers and the delay buffers that balance the gated flops,
# every one switching at 8 MHz, so the clock nets are left to the router.
export PRE_CTS_TCL = $(FR_ROOT)/flow/pre_cts.tcl

# Keep the ports bare
# The macro's netlist already places a buf_1 on every logic pin and a
# clkbuf_1 on CLK.
export DONT_BUFFER_PORTS = 1

# Size the core
# A dense core keeps the wires short, because their charge is most of what
# routing adds to the logic's power.
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.70

# Place for wire length alone
# At 125 ns no path is critical, and the timing-driven placer keeps the
# buffers its trial repairs insert, one of them on the fire net.
export GPL_TIMING_DRIVEN = 0
