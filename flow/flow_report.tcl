# Routed logic timing and antenna check

read_db $::env(RESULTS_DIR)/6_final.odb

# Load both libraries
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

# Time against the committed constraints
# The committed SDC is read rather than the copy that the flow rewrites, so
# that the figures rest on the constraints as written.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report the worst paths of each corner
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -digits 3 > $::env(REPORTS_DIR)/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -digits 3 > $::env(REPORTS_DIR)/hold_$corner.rpt
}
check_setup -verbose

# Check the antenna rule on the routed nets
check_antennas

# Report cells and area
report_cell_usage
report_design_area
