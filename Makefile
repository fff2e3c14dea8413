# ----------------------------------------------------------------------------
# Makefile  entry points of the coqui-sigma modulator
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/coqui_sigma.toml
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3
CORNERS := tt ss_cold ff_hot
BLOCK_BENCHES := switch quantizer ota1_noise int1_loop int2_loop int2_settle
MC_BENCHES    := int1_loop int2_loop quantizer

.PHONY: all typ corners crossings mc core model test signoff setup

all: dwa-lib core-pex

include rtl/dwa.mk
include layout/core.mk
include model/model.mk
include doc/datasheet.mk

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# ----------------------------------------------------------------------------
# Whole modulator at typical
# ----------------------------------------------------------------------------

typ: dwa-lib core-pex
	@echo "typ: whole modulator on transistors with the extracted csd_int2_core, logic in d_cosim, tt, vin = -0.25 0 +0.25 V"
	$(SIM) modulator --corner tt --at vin=-0.25,0,0.25 --samples 0

# ----------------------------------------------------------------------------
# Block benches over corners and mismatch
# ----------------------------------------------------------------------------

corners: dwa-lib core-pex
	@set -e; for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  echo "corners: $$bench at $$corner (schematic, extracted csd_int2_core)"; \
	  $(SIM) $$bench --corner $$corner; \
	done; done

# every block bench at every corner of benches/crossings.toml, in one run
# so that the short benches fill the cores beside int2_settle
crossings: dwa-lib core-pex
	@echo "crossings: $(BLOCK_BENCHES) at the five crossing corners of benches/crossings.toml (schematic, extracted csd_int2_core)"
	signoff sim benches/crossings.toml $(BLOCK_BENCHES) --out build/signoff/crossings

mc: dwa-lib core-pex
	@set -e; for bench in $(MC_BENCHES); do \
	  echo "mc: $$bench at tt, 8 fixed-seed mismatch samples (schematic, extracted csd_int2_core)"; \
	  $(SIM) $$bench --corner tt --samples 8; \
	done
	@echo "mc: modulator at tt, vin = 0.25 V, 3 fixed-seed mismatch samples (transistors, extracted csd_int2_core)"
	$(SIM) modulator --corner tt --at vin=0.25 --samples 3

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

# The model bench calibrates the blocks at tt (extracted core) and runs the
# model with and without the coupling branches.
MODEL_RUN := build/signoff/coqui_sigma.sim.model/spec/model/tt

model: core-pex model-build
	@echo "model: calibration at tt, then SQNDR against OSR with and without coupling, real-number model"
	$(SIM) model --corner tt --samples 0
	@test -f $(MODEL_RUN)/sqndr_osr.png && test -f $(MODEL_RUN)/spectrum.png \
	  || { echo "model: the model bench wrote no plots into $(MODEL_RUN)" >&2; exit 1; }
	@echo "model: plots in $(MODEL_RUN)/sqndr_osr.png and $(MODEL_RUN)/spectrum.png"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The DWA bench prints its counts and exits 0 for sign-off to judge, so the
# test target reads its log and fails on any count other than zero.
test: dwa-bench core-pex
	@echo "test: DWA bench counts, then pytest on tools/ and the integrator branch bench"
	@log=$(DWA_BUILD)/bench/dwa_tb.log; \
	  test "$$(grep -c '^failures = ' $$log)" = 1 && test "$$(grep -c '^unknown_outputs = ' $$log)" = 1 \
	  && grep -qx 'failures = 0' $$log && grep -qx 'unknown_outputs = 0' $$log \
	  || { echo "test: the DWA bench counted failures or unknown outputs ($$log)" >&2; exit 1; }
	$(PYTHON) -m pytest -q -rxX tests

# Every configuration starts at once, each into its own log, and a failure
# of any fails the target. The nine whole-modulator runs take most of the
# sign-off. The run at +0.17 V has a configuration of its own, so that it
# starts at once beside the eight of the locked rows instead of after every
# run of those rows. Eleven runs of the main configuration and that one keep
# twelve simulations going.
SIGNOFF_JOBS ?= 11
SIGNOFF_CONFIGS = $(filter-out %.limits.toml %.shared.toml,$(wildcard signoff/*.toml))

signoff: dwa-lib core-pex
	@mkdir -p build/signoff_logs; pids=""; \
	  for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff: $$config, up to $(SIGNOFF_JOBS) runs at a time, log in build/signoff_logs/$$name.log"; \
	    signoff run -j $(SIGNOFF_JOBS) $$config > build/signoff_logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	  done; \
	  status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	  for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff: $$config"; cat build/signoff_logs/$$name.log; \
	  done; exit $$status
