# ----------------------------------------------------------------------------
# datasheet.mk  generated tables and figures of the datasheet
# ----------------------------------------------------------------------------

DATASHEET_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PYTHON         ?= python3

# other inputs, for example DATASHEET_ARGS="--values PATH --plots DIR"
DATASHEET_ARGS ?=

.PHONY: datasheet

datasheet:
	@echo "datasheet: tables and figures of doc/datasheet.rst from the last sign-off runs of signoff/coqui_sigma.toml and signoff/coqui_sigma_levels.toml"
	@cd $(DATASHEET_ROOT) && $(PYTHON) tools/datasheet.py $(DATASHEET_ARGS)
