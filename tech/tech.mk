# Rule table (see tech/README.md). Included by the top Makefile.
RULES_CSV := $(CURDIR)/tech/sky130_rules.csv
export RULES_CSV
