# Decoder logic constraints

current_design bucketphase_logic

# Logic clock
# The port takes clk_logic from the clock buffer. Every time here counts from
# that port's rising edge, and the tree behind it is propagated by the flow.
create_clock -name clk -period 4.0 [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# Sampler words
# The latest time is the sampler's latest clock-to-output from the clk pin, an
# upper bound because clk_logic rises after that pin. The earliest time is the
# sampler's earliest clock-to-output less the clock buffer's longest delay to
# clk_logic, so that hold is judged against the latest logic clock.
set_input_delay -max 0.900 -clock clk [get_ports {q_p[*] q_n[*]}]
set_input_delay -min 0.150 -clock clk [get_ports {q_p[*] q_n[*]}]
set_input_transition -max 0.41 [get_ports {q_p[*] q_n[*]}]
set_input_transition -min 0.26 [get_ports {q_p[*] q_n[*]}]

# Reset
# rst_n only reaches the two-flop synchroniser, which releases the reset on
# the clock, so the port has no timing relation to clk.
set_false_path -from [get_ports rst_n]
set_input_transition 0.41 [get_ports rst_n]

# Code outputs
set_output_delay 0 -clock clk [get_ports {code[*] valid}]
set_load 0.01 [get_ports {code[*] valid}]

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95
