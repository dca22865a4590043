# Logic netlist and clock

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design bucketphase_logic

# Constrain the clock and port drive
create_clock -name clk -period $::env(CLOCK_PERIOD_NS) [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {q_p[*] q_n[*] rst_n}]
set_load 0.01 [get_ports {code[*] valid}]
