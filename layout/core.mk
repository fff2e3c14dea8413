# ----------------------------------------------------------------------------
# core.mk  drawing and sign-off of the integrator core
# ----------------------------------------------------------------------------

PYTHON_EXE     ?= /opt/eda/bin/python3
CORE_GDS       := build/gds/csd_int2_core.gds
CORE_PEX       := build/pex/csd_int2_core.spice
CORE_SCHEMATIC ?= design/csd_int2_core.spice

.PHONY: core core-gds core-pex

# core-gds always draws, for the planted layout fault, and the files below
# are remade only when a source changes, so make test and make signoff can
# share them in CI.
core-gds:
	@mkdir -p $(dir $(CORE_GDS))
	$(PYTHON_EXE) layout/csd_int2_core.py $(CORE_GDS)

$(CORE_GDS): layout/csd_int2_core.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/csd_int2_core.py $@

# Couplings under 1 fF go to ground on both of their nets. Magic's full
# netlist made a 16-cycle modulator run 1.49 times slower than the
# schematic, the first drawing's lumped one 1.08 times, and keeping the
# second drawing's 3,100 small couplings of the sensitive nets made a
# 28-cycle run 1.2 times slower (design notes).
$(CORE_PEX): $(CORE_GDS) $(CORE_SCHEMATIC) design/csd_ota2.spice design/csd_tgate.spice tools/lump_couplings.py
	@mkdir -p $(dir $@)
	signoff extract signoff/core.toml csd_int2_core
	python3 tools/lump_couplings.py build/extracted/csd_int2_core.spice $@ vss 1

core-pex: $(CORE_PEX)

# The budget figures come from Magic's extraction before any simulation.
core: core-gds
	@echo "core: csd_int2_core drawn into $(CORE_GDS) by layout/csd_int2_core.py"
	signoff extract signoff/core.toml csd_int2_core
	python3 tools/core_parasitics.py build/extracted/csd_int2_core.spice
	@echo "core: signoff/core.toml runs KLayout and Magic DRC, Magic and netgen LVS, extraction, the area and capacitance rows of the extraction and the reset-switch row at three corners"
	signoff run signoff/core.toml

# ----------------------------------------------------------------------------
# Bench on the extracted core
# ----------------------------------------------------------------------------
# signoff/core.toml runs this once for each corner. The OTA bias is off, so
# its outputs float, and 1 uA forced from ap to an through the closed reset
# switch gives that switch's resistance across the signal range.

define CORE_DECK
core_bench: reset switch resistance of the drawn core
.include @HEADER@
.include @NETLIST@

vvdd  vdd  0 dc {vdd}
vlo   lo   0 dc 0
vhi   hi   0 dc {vdd}
vmid  mid  0 dc 0.9
vcmi  vcmi 0 dc 0.4
van   an   0 dc 0.9
iap   0    ap dc 1u
endef

define CORE_DECK_TAIL
.control
dc van 0.3 1.5 0.05
let r = (v(ap) - v(an)) / 1u
let rmax = vecmax(r) / 1k
echo "r_on_max_kohm = $$&rmax"
.endc
.end
endef
export CORE_DECK CORE_DECK_TAIL

# the core's ports in the schematic's order, each tied to its bench net
CORE_NETS := awk '/^\.subckt csd_int2_core /{on=1; for (i = 3; i <= NF; i++) print $$i; next} \
	  on && /^\+/{for (i = 2; i <= NF; i++) print $$i; next} on{exit}' $(CORE_SCHEMATIC) | \
	awk '/^(ap|an|sump|sumn|vdd|vcmi)$$/ {print; next} /^vss$$/ {print 0; next} /^fb[pn]$$/ {print "a" substr($$0, 3); next} \
	  /^(rst|vbp|vbpc)$$/ {print "hi"; next} /^(rstb|vbn|vbnc|cmc)$$/ {print "lo"; next} \
	  /^(x1p|x1n|vinp|vinn|vcm|vrefp|vrefm)$$/ {print "mid"; next} \
	  /_b[0-7]?$$|^phi[12]d?b$$/ {print "hi"; next} {print "lo"}' | xargs -n 12 echo +

.PHONY: core-bench

core-bench:
	@test -n "$$SIGNOFF_DIR" || { echo "core-bench: run by signoff/core.toml" >&2; exit 1; }
	@{ printf '%s\n' "$$CORE_DECK" | sed -e "s#@HEADER@#$$SIGNOFF_HEADER#" -e "s#@NETLIST@#$$SIGNOFF_NETLIST#"; \
	  echo "xcore"; $(CORE_NETS); echo "+ csd_int2_core"; printf '%s\n' "$$CORE_DECK_TAIL"; } > $$SIGNOFF_DIR/core_bench.spice
	@cd $$SIGNOFF_DIR && ngspice -b core_bench.spice > core_bench.log 2>&1; \
	  grep -E '^r_on_max_kohm = [-+0-9.]' core_bench.log || { tail -20 core_bench.log >&2; exit 1; }

# ----------------------------------------------------------------------------
# Picture, committed in doc/ for the datasheet
# ----------------------------------------------------------------------------

CORE_PNG := doc/csd_int2_core.png
KIT_LYP  := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: core-png

core-png: core-gds
	$(PYTHON_EXE) -c "import klayout.lay as lay; view = lay.LayoutView(); \
	view.load_layout('$(CORE_GDS)'); view.load_layer_props('$(KIT_LYP)'); \
	view.max_hier(); view.zoom_fit(); view.save_image('$(CORE_PNG)', 500, 660)"
	@echo "core-png: $(CORE_PNG)"
