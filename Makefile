# Skedl: dual-rail precharged standard cells for SKY130 (sky130_fd_sc_hd rows).
# Fresh machine: `make` builds the library into build/, `make test` runs every check.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
export PDK_ROOT PDK
BUILD      := $(CURDIR)/build
JOBS       ?= $(shell nproc)
PY_SYS     ?= python3
VENV       := $(CURDIR)/.venv
PY         := $(VENV)/bin/python

.PHONY: all test core cells venv clean
all: core cells

# Python venv with what the project imports (requirements.txt); rebuilt when that changes.
venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	$(PY_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# C++17 geometry core (CMake, -O2, no -march=native).
core:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/cmake -j $(JOBS)

# Layout of every cell: build/gds/<cell>.gds and build/mag/<cell>.mag.
cells: core
	$(BUILD)/cmake/bin/skedl_cells $(BUILD)

# The committed LEF copy (lef/skedl_dr.lef) is refreshed from the build; a test keeps it current.
lef/skedl_dr.lef: cells
	cp $(BUILD)/lef/skedl_dr.lef $@

# Short reports committed under reports/ (each names the command that regenerates it).
reports/and2.md: cells pex verify/report_and2.py
	$(PY) -m verify.report_and2 $(BUILD) $@

reports/cells.md: cells drc abut lvs pex verify/report_cells.py
	$(PY) -m verify.report_cells $(BUILD) $@

# Benchmark (not a test): a 1,000,000-rectangle GDS; prints time and peak memory.
.PHONY: bench-gds
bench-gds: core
	$(BUILD)/cmake/bin/skedl_bench_gds 1000000 $(BUILD)/bench_1M.gds

-include tech/tech.mk
-include char/char.mk
include verify/verify.mk
include block/block.mk
include emit/emit.mk

test: all venv pex block
	cd $(BUILD)/cmake && ctest --output-on-failure
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
