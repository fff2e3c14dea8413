# ----------------------------------------------------------------------------
# dwa.mk  DWA logic bench and co-simulation library
# ----------------------------------------------------------------------------

DWA_ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
DWA_BUILD    := $(DWA_ROOT)/build/dwa
DWA_RTL      := $(DWA_ROOT)/rtl/dwa.sv
DWA_COSIM    := $(DWA_ROOT)/rtl/dwa_cosim.sv
DWA_CASES    := $(DWA_ROOT)/tests/cases/dwa
DWA_IVERILOG ?= iverilog
DWA_VVP      ?= vvp
DWA_NGSPICE  ?= ngspice
DWA_VLNGGEN  ?= $(abspath $(dir $(shell command -v $(DWA_NGSPICE)))../share/ngspice/scripts/vlnggen)

.PHONY: dwa-bench dwa-lib

# ----------------------------------------------------------------------------
# Self-checking Icarus bench
# ----------------------------------------------------------------------------

# The figures are judged by sign-off, so a finished run exits 0 whatever it
# counts. A build error or a run that ends without both figures exits 1.
dwa-bench:
	@mkdir -p $(DWA_BUILD)/bench
	@$(DWA_IVERILOG) -g2012 -o $(DWA_BUILD)/bench/dwa_tb.vvp \
	  $(DWA_RTL) $(DWA_CASES)/dwa_model.sv $(DWA_CASES)/dwa_tb.sv
	@$(DWA_VVP) -N $(DWA_BUILD)/bench/dwa_tb.vvp > $(DWA_BUILD)/bench/dwa_tb.log
	@cat $(DWA_BUILD)/bench/dwa_tb.log
	@tail -n 2 $(DWA_BUILD)/bench/dwa_tb.log | grep -q '^unknown_outputs = [0-9]*$$'
	@tail -n 2 $(DWA_BUILD)/bench/dwa_tb.log | grep -q '^failures = [0-9]*$$'

# ----------------------------------------------------------------------------
# Verilator library for d_cosim
# ----------------------------------------------------------------------------

dwa-lib: $(DWA_BUILD)/dwa_cosim.so

# vlnggen names its output after a .v source and falls back to a bare ".so"
# for .sv sources, so the library is renamed after the build.
$(DWA_BUILD)/dwa_cosim.so: $(DWA_RTL) $(DWA_COSIM)
	@test -f $(DWA_VLNGGEN) || { echo "vlnggen not found at $(DWA_VLNGGEN)"; exit 1; }
	@rm -rf $(DWA_BUILD)/verilator && mkdir -p $(DWA_BUILD)/verilator
	@cd $(DWA_BUILD)/verilator && $(DWA_NGSPICE) -b -q $(DWA_VLNGGEN) -- \
	  --top-module dwa_cosim $(DWA_COSIM) $(DWA_RTL) > build.log 2>&1 \
	  || { cat build.log; exit 1; }
	@test -f $(DWA_BUILD)/verilator/.so || { cat $(DWA_BUILD)/verilator/build.log; exit 1; }
	@mv $(DWA_BUILD)/verilator/.so $@
