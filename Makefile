# Bucketphase build and checks

BUILD           := build
PYTHON          := python3
IVERILOG        := iverilog
IVERILOG_FLAGS  := -g2012 -Wall -Wno-timescale

LOGIC_RTL       := rtl/bucketphase_logic.sv rtl/bucketphase_ring_decode.sv
COSIM_VVP       := $(BUILD)/cosim/bucketphase_cosim.vvp
LOGIC_BUILD     := $(BUILD)/logic
LOGIC_BENCH     := $(LOGIC_BUILD)/bucketphase_logic_tb.vvp
LOGIC_RESET     := $(LOGIC_BUILD)/bucketphase_reset_tb.vvp

# Timing corner and constraints
LIBERTY         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
CLOCK_PERIOD_NS := 4.0
INPUT_DELAY_NS  ?= 1.2
ABC_DELAY_PS    := 1500

# Power corner
LIBERTY_TYPICAL := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: cosim logic-check logic-timing logic-power

# Logic for ngspice d_cosim
cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/bucketphase_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s bucketphase_cosim -o $@ $^

# Testbench and reset test
$(LOGIC_BUILD)/%.vvp: tests/logic/%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	@$(IVERILOG) $(IVERILOG_FLAGS) -s $* -o $@ $^

logic-check: $(LOGIC_BENCH) $(LOGIC_RESET)
	@$(PYTHON) tests/logic/logic_check.py --bench $(LOGIC_BENCH) --reset $(LOGIC_RESET) --logs $(LOGIC_BUILD)

# Synthesis and static timing at the slow library
logic-timing:
	@TMPDIR=/tmp $(PYTHON) tests/logic/logic_timing.py --liberty $(LIBERTY) \
	    --period-ns $(CLOCK_PERIOD_NS) --input-delay-ns $(INPUT_DELAY_NS) \
	    --abc-delay-ps $(ABC_DELAY_PS) --out $(BUILD)/logic_timing $(LOGIC_RTL)

# Routed logic from the stock OpenROAD flow
# The flow runs again whenever the routed netlist is older than one of its inputs. The
# lock keeps the flow, its checks and the power estimate from reading a folder that
# another of them is rebuilding when they run at once.
FLOW_WORK       := $(BUILD)/flow
FLOW_RESULTS    := $(FLOW_WORK)/results/sky130hd/bucketphase_logic/base
FLOW_NETLIST    := $(FLOW_RESULTS)/6_final.v
FLOW_INPUTS     := $(LOGIC_RTL) flow/config.mk flow/bucketphase_logic.sdc bucketphase/flow.py
FLOW_LOCK       := $(BUILD)/flow.lock

.PHONY: flow

flow:
	@mkdir -p $(BUILD)
	@flock $(FLOW_LOCK) $(PYTHON) -m bucketphase.flow --work $(FLOW_WORK) --inputs $(FLOW_INPUTS)

$(FLOW_NETLIST): $(FLOW_INPUTS)
	@mkdir -p $(BUILD)
	@flock $(FLOW_LOCK) $(PYTHON) -m bucketphase.flow --work $(FLOW_WORK) --inputs $(FLOW_INPUTS) --route-only >&2

# Power at the typical library from a simulation VCD
# The VCD's port activity is replayed on the routed netlist in Icarus with the kit's
# cell models, and OpenSTA takes every pin's activity from that run.
CELL_MODELS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_POWER     := $(BUILD)/logic_power

logic-power: $(FLOW_NETLIST)
	@mkdir -p $(LOGIC_POWER)
	@flock $(FLOW_LOCK) cp $(FLOW_NETLIST) $(FLOW_RESULTS)/6_final.spef $(LOGIC_POWER)/
	@TMPDIR=/tmp $(PYTHON) tests/logic/logic_power.py --liberty $(LIBERTY_TYPICAL) \
	    --netlist $(LOGIC_POWER)/6_final.v --spef $(LOGIC_POWER)/6_final.spef \
	    --sdc flow/bucketphase_logic.sdc --cell-models $(CELL_MODELS) --vcd "$(VCD)" \
	    $(if $(FROM_NS),--from-ns $(FROM_NS)) $(if $(TO_NS),--to-ns $(TO_NS)) \
	    --out $(LOGIC_POWER)

# Layout of vi_ring and its picture
LAYOUT_PYTHON   ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_GDS      := $(BUILD)/layout/bucketphase_vi_ring.gds
LAYOUT_REGIONS  := $(BUILD)/layout/bucketphase_vi_ring.json
LAYOUT_PNG      := doc/bucketphase_vi_ring_layout.png

.PHONY: layout

layout: $(LAYOUT_GDS) $(LAYOUT_PNG)

$(LAYOUT_GDS): layout/bucketphase_vi_ring.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) $< $@

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/snapshot.py
	klayout -zz -rd gds=$< -rd regions=$(LAYOUT_REGIONS) -rd png=$@ -r layout/snapshot.py

# Main job and tests
CONFIG := signoff/bucketphase.toml
LAYOUT_CONFIG := signoff/bucketphase_vi_ring.toml

.PHONY: sndr test pytest reference cost signoff pending

sndr: cosim
	signoff sim $(CONFIG) sndr --corner tt
	$(PYTHON) -m bucketphase.plots spectrum $(BUILD)/signoff/bucketphase.sim.sndr/spec/sndr/tt/sndr_codes.txt $(BUILD)/sndr_spectrum.png

pytest: cosim
	$(PYTHON) -m pytest -q tests

# Fixed ngspice run that the cost table divides by
reference:
	@$(PYTHON) -m bucketphase.reference

# CPU of the last signoff run, bench by bench
cost:
	@$(PYTHON) -m bucketphase.cost

# Print the pending list whatever the verdict, then return signoff's status
signoff: cosim layout
	@status=0; signoff run $(LAYOUT_CONFIG) || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Mismatch sweep of the ring and the sampler at the typical corner
# The ring runs at 85 C, where its span is smallest. Every draw is summarised, failed ones too.
MISMATCH_SAMPLES ?= 30
MISMATCH_CORES   ?= 4
MISMATCH_TEMP    ?= 85
MISMATCH_OUT     := $(BUILD)/mismatch

.PHONY: mismatch

mismatch:
	@status=0; \
	signoff sim $(CONFIG) ring --corner tt --at temp=$(MISMATCH_TEMP) --samples $(MISMATCH_SAMPLES) \
	    -j $(MISMATCH_CORES) --out $(MISMATCH_OUT)/ring || status=1; \
	signoff sim $(CONFIG) sampler --corner tt --samples $(MISMATCH_SAMPLES) \
	    -j $(MISMATCH_CORES) --out $(MISMATCH_OUT)/sampler || status=1; \
	$(PYTHON) -m bucketphase.mismatch --config $(CONFIG) --samples $(MISMATCH_SAMPLES) \
	    $(MISMATCH_OUT)/ring $(MISMATCH_OUT)/sampler || status=1; \
	exit $$status

test: pytest reference signoff

# Behavioural model at each corner, as signoff runs it; MODEL_BENCH=model_long reads every level
# over longer windows, to check the figures' repeatability
MODEL_CORNERS ?= tt,slow_cold,fast_hot
MODEL_CORES   ?= 3
MODEL_BENCH   ?= model

.PHONY: model

model: layout
	signoff sim sweeps/model.toml $(MODEL_BENCH) --corner $(MODEL_CORNERS) -j $(MODEL_CORES) --out $(BUILD)/$(MODEL_BENCH)

# Model at the crossings of 0 and 85 C with 1.71 and 1.89 V on each corner's process and passives,
# once outside CI; the figures go in the crossing table of doc/model.rst
MODEL_CROSSINGS_CORES ?= 4

.PHONY: model-crossings

model-crossings: layout
	signoff sim sweeps/model.toml model --corner tt,slow_cold,fast_hot --at vdd=1.71,1.89 --at temp=0,85 \
	    -j $(MODEL_CROSSINGS_CORES) --out $(BUILD)/model_crossings

# Datasheet and plots from the last signoff run, its model run at tt included
.PHONY: datasheet

datasheet:
	$(PYTHON) -m bucketphase.datasheet datasheet $(LAYOUT_CONFIG) $(CONFIG) $(BUILD)/signoff signoff/pending doc/datasheet.md
	$(PYTHON) -m bucketphase.plots spectrum $(BUILD)/signoff/bucketphase/spec/sndr/tt/sndr_codes.txt doc/sndr_spectrum.png
	$(PYTHON) -m bucketphase.plots model $(BUILD)/signoff/bucketphase/spec/model/tt doc tt

# Crossed corners, once outside CI; the figures go in the README's crossing table
CROSSINGS        := sf_0,sf_85,fs_0,fs_85,ff_1v71_85,ss_1v89_85,ss_lowrc_0,ff_highrc_85,tt_1v71_0,tt_1v71_85,tt_1v89_0,tt_1v89_85
CROSSINGS_CORES  ?= 4

.PHONY: crossings

crossings: cosim layout
	@status=0; \
	signoff sim sweeps/crossings.toml ring --corner $(CROSSINGS) -j $(CROSSINGS_CORES) --out $(BUILD)/crossings/ring || status=1; \
	signoff sim sweeps/crossings.toml sampler --corner $(CROSSINGS) -j $(CROSSINGS_CORES) --out $(BUILD)/crossings/sampler || status=1; \
	exit $$status
