# ----------------------------------------------------------------------------
# model.mk  real-number model build and SQNDR against OSR
# ----------------------------------------------------------------------------

MODEL_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
MODEL_BUILD  := $(MODEL_ROOT)/build/model
MODEL_PYTHON ?= $(if $(PYTHON),$(PYTHON),python3)
MODEL_TOOL   := $(MODEL_PYTHON) $(MODEL_ROOT)/tools/csd_model.py --build $(MODEL_BUILD)
MODEL_IDEAL  := $(MODEL_BUILD)/ideal.params
MODEL_PARAMS ?= $(MODEL_IDEAL)

.PHONY: model-build model-osr

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# The runner rebuilds the Icarus image when any model source is newer.
model-build:
	@$(MODEL_TOOL) build

$(MODEL_IDEAL): $(MODEL_ROOT)/tools/csd_model.py
	@mkdir -p $(MODEL_BUILD)
	@$(MODEL_TOOL) ideal $@

# ----------------------------------------------------------------------------
# SQNDR against OSR
# ----------------------------------------------------------------------------

model-osr: model-build $(MODEL_IDEAL)
	@echo "model-osr: SQNDR against OSR with and without coupling, real-number model, $(MODEL_PARAMS)"
	@$(MODEL_TOOL) osr --params $(MODEL_PARAMS) \
	  --plot $(MODEL_BUILD)/sqndr_osr.png --spectrum $(MODEL_BUILD)/spectrum.png
