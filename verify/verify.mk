# Verification targets (included from the top Makefile, which defines PY, BUILD and `cells`).
# Each target runs one Magic process for all cells; reports land in $(BUILD)/<target>/.
CELLS ?= $(notdir $(basename $(wildcard $(BUILD)/gds/*.gds)))
CDL_DIR ?= $(CURDIR)/cdl
VERIFY = cd $(CURDIR) && $(PY) -m verify.flow

.PHONY: drc lvs pex abut verify
drc: cells venv
	$(VERIFY) drc --gds $(BUILD)/gds --out $(BUILD)/drc $(CELLS)
abut: cells venv
	$(VERIFY) abut --gds $(BUILD)/gds --out $(BUILD)/abut $(CELLS)
	$(VERIFY) pairs --gds $(BUILD)/gds --out $(BUILD)/pairs $(CELLS)
lvs: cells venv
	$(VERIFY) lvs --gds $(BUILD)/gds --cdl $(CDL_DIR) --out $(BUILD)/lvs $(CELLS)
pex: cells venv
	$(VERIFY) pex --gds $(BUILD)/gds --cdl $(CDL_DIR) --out $(BUILD)/pex $(CELLS)
verify: drc abut lvs pex
