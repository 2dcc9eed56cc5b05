# cdr_ctrl on the word clock. Units of the asap7 Liberty: ps and fF.
# The word clock clk_word comes from the deserialiser (500 MHz, 2000 ps, duty 0.50) to port clk.
current_design cdr_ctrl

set period 2000
create_clock -name clk_word -period $period [get_ports clk]
set_clock_uncertainty 20 [get_clocks clk_word]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_word]
}

# On-chip variation: 5 % early and late on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The deserialiser's words change 40.8 to 71.6 ps after the rising edge of clk_word at its pins
# (40.8 to 45.3 ff, 49.9 to 54.8 tt, 66.2 to 71.6 ss, with junction areas, at 8 and 4 Gb/s: the
# deserialiser's header), rail to rail for the rest of the word; the latest is taken as 80 ps,
# about 8 ps for the cross pairings, which that bench has not run. With every wire load doubled
# the latest is 99.2 ps at ss, past it (an open item).
set words [get_ports {data[*] up[*] dn[*]}]
set_input_delay -clock clk_word -max 80 $words
set_input_delay -clock clk_word -min 25 $words
# The frequency detector's flags (fd_sw) change at the falling edge of clk_word and hold a word.
set flags [get_ports {fd_up fd_dn}]
set_input_delay -clock clk_word -clock_fall -max 60 $flags
set_input_delay -clock clk_word -clock_fall -min 25 $flags
# The host's controls and the reset's release come from registers on clk_word: a fifth of the word.
set host [get_ports {en warm init_band[*] init_code[*] rst_n}]
set_input_delay -clock clk_word -max 400 $host
set_input_delay -clock clk_word -min 0 $host

# The ring's DAC code and band (band[1:0], the ring's band0 and band1), and fd_en, go to analog
# blocks that settle within the word: half the word is theirs. lock, cal_fail and state go to the
# host's registers: a fifth of the word.
set analog [get_ports {code[*] band[*] fd_en}]
set_output_delay -clock clk_word -max 1000 $analog
set_output_delay -clock clk_word -min 0 $analog
set status [get_ports {lock cal_fail state[*]}]
set_output_delay -clock clk_word -max 400 $status
set_output_delay -clock clk_word -min 0 $status

# Drive and load: a 2x buffer behind every input, and about 2 fF of wire on each output with the
# gate it drives (fd_sw's gates, a host register, the band switches). The code pins drive idac's
# switch networks, whose gates are far larger: each code pin's input capacitance at ff, the largest
# of the three corners, at code 255 (bench idac_op, `python3 -m skacq.bench
# benches/blocks/idac_op.sp --corner ff`: code0..3 0.93 / 1.85 / 3.71 / 7.41 fF, code4..7 117.2 /
# 201.6 / 339.8 / 351.2 fF; at code 0 about half), plus the 2 fF of wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
foreach {pin cin} {0 0.93 1 1.85 2 3.71 3 7.41 4 117.2 5 201.6 6 339.8 7 351.2} {
    set_load [expr {2 + $cin}] [get_ports "code\[$pin\]"]
}
