# Library views written by emit/ (issue 7). Included by the top Makefile; uses $(PY), $(BUILD).
# datasheets: one PDF page per cell in $(BUILD)/gds -> $(BUILD)/datasheets/<cell>.pdf.
# Reads the LEF of the build, the committed Liberty (lib/, `make lib`), reports/proofs.csv
# (`make proofs`) and reports/keeper.md + keeper.csv (`make keeper`) as they are: it does not
# re-run those (minutes of simulation each); a quantity a source lacks is printed as 'not measured'.
# The layout picture is rendered by KLayout in batch with the kit's sky130A.lyp.
DATASHEET_DIR := $(BUILD)/datasheets

.PHONY: datasheets
datasheets: cells venv
	$(PY) -m emit.datasheet --gds $(BUILD)/gds --lef $(BUILD)/lef/skedl_dr.lef --lib lib \
	  --reports reports --cdl cdl --out $(DATASHEET_DIR)
