# Mulvane control logic (mulvane_ctrl). Times in ps, loads in fF (the asap7 Liberty's units).
current_design mulvane_ctrl

# The reference clock: 250 MHz.
set ref_period 4000
# fb, the divider's output: at most 465 MHz (the ring's top, 5.58 GHz at fast, at N = 12);
# constrained at 500 MHz for margin. It clocks only the 8-bit count in mulvane_fbcnt.
set fb_period  2000
set io_pct     0.2

create_clock -name ref -period $ref_period [get_ports clk]
create_clock -name fb  -period $fb_period  [get_ports fb]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports: a fifth of the reference period outside on each side, as the register port and the
# analog blocks' enables are driven and read on ref edges.
# lup and ldn move at any phase of ref (mulvane_sync's two stages take them); timed here like
# the rest, which bounds their wire to the first stage.
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr $ref_period * $io_pct] -clock ref $non_clock_inputs
set_output_delay [expr $ref_period * $io_pct] -clock ref [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $non_clock_inputs
set_load 2 [all_outputs]

# The crossing fb -> ref, as built (mulvane_fbcnt): the Gray register gray_fb (fb domain) is
# sampled by s1 (ref domain), then s2. The two clocks have no fixed phase, so no edge pair of
# the two periods is the true one. What the Gray code needs is that all eight bits reach s1
# within one fb period (2000 ps), so that a ref sample sees at most one bit moving: a bound on
# the data path from gray_fb's clock pin to s1, clock latency left out, and no hold check
# (a ref edge may fall anywhere in an fb period by design). Half an fb period leaves the other
# half for the skew between the bits and the sampling window.
set crossing_max [expr $fb_period / 2]
set_max_delay $crossing_max -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# The crossing ref -> fb: the only path is the synchronised reset (mulvane_rstsync) into the
# fb register's asynchronous clear. It leaves while div_run is low, so fb is not toggling
# then; it keeps a bound of one fb period and no removal check.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
