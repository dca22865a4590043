# Routed logic power at the typical library

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design bucketphase_logic
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Annotate the gate-level activity
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
report_activity_annotation

# Report the power
report_power -digits 6
