# =============================================================================
# Makefile  Build and check of the dsm library
# =============================================================================

CELLS    := dsm_inv_2 dsm_tap_1 dsm_tie_1 dsm_xnor2_2 dsm_and2_2 dsm_fill_1 dsm_buf_4 dsm_xor2_2 \
            dsm_fa_2
BUILD    := build
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TEMPLATE := tech/dsm_template.tcl tech/dsm_layers.tcl tech/build_cell.tcl

CORNERS  := tt_025C_0v50 ss_025C_0v50
CHAR     := $(wildcard char/*.tcl) bench/ngspice.tcl bench/limits.tcl bench/rst.tcl

GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
CDL       := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
LEF       := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY   := $(CORNERS:%=$(BUILD)/lib/dsm_%.lib)
VERILOG   := $(CELLS:%=$(BUILD)/verilog/%.v)

.PHONY: all cells extract lib views block picture check test corners sizing booth mult signoff clean

all: cells extract lib views block

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------

cells: $(GDS)

.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl $(TEMPLATE)
	@rm -rf $(BUILD)/run/$* && mkdir -p $(BUILD)/run/$*
	@for step in draw views; do \
	    echo "magic $* $$step"; \
	    ( cd $(BUILD)/run/$* && DSM_CELL=$* DSM_STEP=$$step DSM_BUILD=$(abspath $(BUILD)) \
	        $(MAGIC) $(abspath tech/build_cell.tcl) > $$step.log 2>&1 ) \
	        || { tail -5 $(BUILD)/run/$*/$$step.log; exit 1; }; \
	    if grep -q "build_cell:" $(BUILD)/run/$*/$$step.log; then \
	        cat $(BUILD)/run/$*/$$step.log; exit 1; fi; \
	done
	@test -s $@

# -----------------------------------------------------------------------------
# Extraction and views
# -----------------------------------------------------------------------------

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(CDL) signoff/dsm.toml
	signoff extract signoff/dsm.toml $(CELLS)

# signoff's check rebuilt compares these with the committed views.
views: cells lib
	@echo "views: LEF in $(BUILD)/lef, Liberty in $(BUILD)/lib, Verilog in $(BUILD)/verilog"

# -----------------------------------------------------------------------------
# Characterisation
# -----------------------------------------------------------------------------

# One run writes the Liberty of every corner and the Verilog of every cell.
lib: $(LIBERTY)

$(LIBERTY) $(VERILOG) &: $(EXTRACTED) $(LEF) $(CHAR) signoff/dsm.limits.toml
	@start=$$(date +%s); tclsh char/characterise.tcl; status=$$?; \
	    echo "stage lib: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status

# -----------------------------------------------------------------------------
# Routed block
# -----------------------------------------------------------------------------

BLOCK      := mult
OPENROAD   := openroad -exit -no_init
FLOW_STEPS := floorplan taps pdn place route fill gates
ROUTED     := $(BUILD)/block/6_final.gds

block: $(ROUTED)

# The flow fails on a step that fails, on a slew, capacitance or antenna past
# the limits, and on a routed netlist that differs from the model.
BLOCK_SRC  := $(addprefix block/$(BLOCK)/,$(BLOCK).v $(BLOCK).sdc settings.tcl check.tcl model.tcl $(BLOCK)_tb.v)

$(ROUTED): $(GDS) $(LEF) $(CORNERS:%=lib/dsm_%.lib) $(wildcard block/flow/*.tcl) $(BLOCK_SRC)
	@start=$$(date +%s); status=0; mkdir -p $(BUILD)/block; \
	for step in $(FLOW_STEPS); do \
	    echo "openroad $$step"; \
	    BLOCK=$(BLOCK) $(OPENROAD) block/flow/$$step.tcl > $(BUILD)/block/$$step.log 2>&1 \
	        && ! grep -q "^\[ERROR" $(BUILD)/block/$$step.log \
	        || { tail -20 $(BUILD)/block/$$step.log; status=1; break; }; \
	done; \
	if [ $$status -eq 0 ]; then \
	    echo "magic gds"; \
	    ( cd $(BUILD)/block && BLOCK=$(BLOCK) $(MAGIC) $(abspath block/flow/gds.tcl) > gds.log 2>&1 ) \
	        && ! grep -q "^gds:.*\(error\|failed\)" $(BUILD)/block/gds.log \
	        || { tail -20 $(BUILD)/block/gds.log; status=1; }; \
	fi; \
	if [ $$status -eq 0 ]; then \
	    tclsh block/flow/judge.tcl $(BUILD)/block/limits.rpt tt ss || status=1; \
	fi; \
	if [ $$status -eq 0 ]; then \
	    tclsh block/$(BLOCK)/check.tcl $(BUILD)/block/6_final.v || status=1; \
	fi; \
	echo "stage block: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	if [ $$status -ne 0 ]; then rm -f $@; exit 1; fi; test -s $@

# The picture of the block's datasheet, drawn without a display
picture: $(ROUTED)
	BLOCK=$(BLOCK) QT_QPA_PLATFORM=offscreen $(OPENROAD) block/flow/picture.tcl > $(BUILD)/block/picture.log 2>&1

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# Each stage prints its wall time, so that the CI budget is kept from runs.
STAMP = echo "stage $@: $$(( $$(date +%s) - start )) s on $$(nproc) cores"

test: extract $(ROUTED)
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; $(STAMP); exit $$status

# signoff signs off tt and ss; the own runs below add ff, sf and fs
corners: extract
	@start=$$(date +%s); tclsh bench/corners.tcl tie_dc xnor2_levels and2_levels buf4_levels xor2_levels \
	    fa2_levels; \
	    status=$$?; $(STAMP); exit $$status

# The sizing driver writes every table afresh; a table that moves must be
# committed. The drive benches compare with the extracted dsm_inv_2.
sizing: extract
	@start=$$(date +%s); tclsh bench/sizing.tcl \
	    && git diff --exit-code -- 'cells/*/sizing.rst'; status=$$?; $(STAMP); exit $$status

# The netlist is generated, and the committed one must be what its generator
# writes. Every operand pair then runs in Icarus against the model.
booth:
	@start=$$(date +%s); tclsh block/booth/netlist.tcl $(BUILD)/booth/booth.v \
	    && diff -q $(BUILD)/booth/booth.v block/booth/booth.v \
	    && tclsh block/booth/check.tcl; status=$$?; $(STAMP); exit $$status

# The multiplier in the same way, on the dsm_fa_2 model and Liberty
mult:
	@start=$$(date +%s); tclsh block/mult/netlist.tcl $(BUILD)/mult/mult.v \
	    && diff -q $(BUILD)/mult/mult.v block/mult/mult.v \
	    && tclsh block/mult/check.tcl; status=$$?; $(STAMP); exit $$status

signoff: cells $(ROUTED)
	@start=$$(date +%s); signoff run signoff/dsm.toml; status=$$?; $(STAMP); exit $$status

# Tests and sign-off both run whatever the other gives, and either fails check.
check: extract
	@status=0; \
	$(MAKE) --no-print-directory test    || status=1; \
	$(MAKE) --no-print-directory corners || status=1; \
	$(MAKE) --no-print-directory sizing  || status=1; \
	$(MAKE) --no-print-directory booth   || status=1; \
	$(MAKE) --no-print-directory mult    || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
