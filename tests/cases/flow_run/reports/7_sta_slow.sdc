###############################################################################
# Created by write_sdc
###############################################################################
current_design cdr_ctrl
create_clock -name clk_word -period 2000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk_word}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
