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
DWA_CELLS    ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: dwa-bench dwa-bench-gl dwa-lib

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
# The same bench on a gate-level netlist (NETLIST=...)
# ----------------------------------------------------------------------------

# The cells' functional models are compiled first, so that their timescale of
# 1 ns holds for the netlist and the bench too. Their flops switch one unit
# delay after the edge and the gates have none, so the checks sample 2 ns
# after the edge.
dwa-bench-gl:
	@test -n "$(NETLIST)" || { echo "dwa-bench-gl: give the netlist as NETLIST=..." >&2; exit 1; }
	@test -f "$(NETLIST)" || { echo "dwa-bench-gl: no netlist at $(NETLIST)" >&2; exit 1; }
	@test -f $(DWA_CELLS)/sky130_fd_sc_hd.v || { echo "dwa-bench-gl: no cell models in $(DWA_CELLS)" >&2; exit 1; }
	@mkdir -p $(DWA_BUILD)/bench-gl
	@$(DWA_IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DDWA_SAMPLE_DELAY=2 \
	  -o $(DWA_BUILD)/bench-gl/dwa_tb.vvp \
	  $(DWA_CELLS)/primitives.v $(DWA_CELLS)/sky130_fd_sc_hd.v $(NETLIST) \
	  $(DWA_CASES)/dwa_model.sv $(DWA_CASES)/dwa_tb.sv
	@$(DWA_VVP) -N $(DWA_BUILD)/bench-gl/dwa_tb.vvp > $(DWA_BUILD)/bench-gl/dwa_tb.log
	@cat $(DWA_BUILD)/bench-gl/dwa_tb.log
	@tail -n 2 $(DWA_BUILD)/bench-gl/dwa_tb.log | grep -q '^unknown_outputs = [0-9]*$$'
	@tail -n 2 $(DWA_BUILD)/bench-gl/dwa_tb.log | grep -q '^failures = [0-9]*$$'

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
