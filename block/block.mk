# The dual-rail S-box block (issue 9): netlist generator + OpenROAD-flow-scripts (sky130hd).
# `make block` writes build/block/sbox_dr.v and runs the flow in build/block/work.
BLOCK_DIR := $(BUILD)/block
.PHONY: block
block: cells venv
	@mkdir -p $(BLOCK_DIR)
	rm -rf $(BLOCK_DIR)/work
	$(PY) block/gen_sbox.py $(BLOCK_DIR)/sbox_dr.v --cells "$$($(BUILD)/cmake/bin/skedl_cells --list)"
	cd $(BLOCK_DIR) && TMPDIR=/tmp SKEDL_ROOT=$(CURDIR) SKEDL_BUILD=$(BUILD) \
	  SKEDL_BLOCK_NETLIST=$(BLOCK_DIR)/sbox_dr.v \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(BLOCK_DIR)/work NUM_CORES=$(JOBS)

# Baseline: the same block without the pair-aware placement (what block/pair_place.tcl buys).
BASE_DIR := $(BUILD)/block_baseline
.PHONY: block-baseline
block-baseline: cells venv
	@mkdir -p $(BASE_DIR)
	rm -rf $(BASE_DIR)/work
	$(PY) block/gen_sbox.py $(BASE_DIR)/sbox_dr.v --cells "$$($(BUILD)/cmake/bin/skedl_cells --list)"
	cd $(BASE_DIR) && TMPDIR=/tmp SKEDL_ROOT=$(CURDIR) SKEDL_BUILD=$(BUILD) SKEDL_NO_PAIR_PLACE=1 \
	  SKEDL_BLOCK_NETLIST=$(BASE_DIR)/sbox_dr.v \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(BASE_DIR)/work NUM_CORES=$(JOBS)

# Route trial: every library cell once, through the same flow (finds pins the router cannot reach).
ROUTE_TRIAL_DIR := $(BUILD)/route_trial
.PHONY: route-trial
route-trial: cells venv
	@mkdir -p $(ROUTE_TRIAL_DIR)
	rm -rf $(ROUTE_TRIAL_DIR)/work
	$(PY) block/gen_route_trial.py $(BUILD)/cmake/bin/skedl_cells $(ROUTE_TRIAL_DIR)/route_trial.v
	cd $(ROUTE_TRIAL_DIR) && TMPDIR=/tmp SKEDL_ROOT=$(CURDIR) SKEDL_BUILD=$(BUILD) \
	  SKEDL_BLOCK_NETLIST=$(ROUTE_TRIAL_DIR)/route_trial.v \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	  WORK_HOME=$(ROUTE_TRIAL_DIR)/work NUM_CORES=$(JOBS)

# Gate-level simulation (Icarus) of the routed block over all 256 (x, k) combinations.
BLOCK_FINAL := $(BLOCK_DIR)/work/results/sky130hd/sbox_dr/base/6_final.v
.PHONY: block-sim
block-sim: venv
	$(PY) block/sim_sbox.py $(BLOCK_FINAL)

# reports/block.md, block_pairs.csv, block.png from the finished flow (three corners), with the
# baseline's pair figures.
.PHONY: block-report
block-report: venv
	$(PY) block/report_block.py $(BLOCK_DIR)/work --baseline $(BASE_DIR)/work
