###############################################################################
# Created by write_sdc
###############################################################################
current_design mulvane_ctrl
create_clock -name ref -period 4000.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
