# Logic power at the typical library

source [file join [file dirname [info script]] logic_design.tcl]

# Annotate the simulated activity
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
report_activity_annotation

# Report the power
report_power -digits 6
