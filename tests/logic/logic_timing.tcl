# Logic timing at the slow library

source [file join [file dirname [info script]] logic_design.tcl]

# Constrain the port timing
set_input_delay $::env(INPUT_DELAY_NS) -clock clk [get_ports {q_p[*] q_n[*]}]
set_output_delay 0 -clock clk [get_ports {code[*] valid}]

# rst_n is released through the two-flop synchroniser, so its port has no
# timing relation to clk.
set_false_path -from [get_ports rst_n]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
