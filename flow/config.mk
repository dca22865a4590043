# Decoder logic on sky130hd

export DESIGN_NAME     = bucketphase_logic
export DESIGN_NICKNAME = bucketphase_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BUCKETPHASE_ROOT)/rtl/bucketphase_logic.sv \
                       $(BUCKETPHASE_ROOT)/rtl/bucketphase_ring_decode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BUCKETPHASE_ROOT)/flow/bucketphase_logic.sdc

# Map adders through ABC
# The platform's full-adder cells ripple the code subtraction at about 0.75 ns
# a bit at the slow library, so the adder map file is left out.
export ADDER_MAP_FILE :=

# Slow and fast libraries for repair and reports
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Timing repair
# Both checks are repaired with slack to spare, because the flow's estimate of
# the routed wires is not exact. A setup margin of 0.05 ns left 0.19 ns of
# routed slack at the slow library, and 0.4 ns leaves 0.39 ns.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.4

# Run
export NUM_CORES = 2
export OR_SEED   = 1
