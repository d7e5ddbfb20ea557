# ============================================================================
# Makefile  builds netlists, logic image and sign-off runs
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
CONFIGS    := $(wildcard signoff/*.toml)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist logic logic_bench layout flow pictures check signoff test conversion settings transfer soak grid crossings model_sweep trim comparator_offset plots clean

all: netlist logic layout

# ----------------------------------------------------------------------------
# Leaf schematics
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# Each netlist is written in its own folder, because xschem runs started
# together can truncate one another's output.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem/$*.d $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(BUILD)/xschem/$*.d -N $*.spice $*.sch > /dev/null
	@grep -q '^\.subckt $* ' $(BUILD)/xschem/$*.d/$*.spice || \
	  { echo "netlist of $* has no .subckt line"; exit 1; }
	mv $(BUILD)/xschem/$*.d/$*.spice $@
	@rmdir $(BUILD)/xschem/$*.d

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1 || \
	  { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout $* wrote no GDS"; exit 1; }

# Picture of the drawn OTA in the documents
pictures: layout
	for cell in ota core_sc; do \
	  klayout -zz -rd gds=$(BUILD)/layout/$$cell.gds -rd png=doc/layout_$$cell.png -r scripts/layout_png.py || exit 1; \
	done

# ----------------------------------------------------------------------------
# Logic image for d_cosim
# ----------------------------------------------------------------------------

logic: $(BUILD)/scitherm_logic.vvp

$(BUILD)/scitherm_logic.vvp: rtl/scitherm_logic.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# Logic testbenches with the real-number model
logic_bench:
	SIGNOFF_DIR=$(CURDIR)/$(BUILD)/logic tclsh scripts/logic.tcl

# ----------------------------------------------------------------------------
# Placed and routed logic
# ----------------------------------------------------------------------------

# Stock OpenROAD flow into build/flow, with its violation count and worst slack
flow:
	tclsh scripts/flow.tcl

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: all
	tclsh tests/run.tcl

signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  PATH=$(CURDIR)/scripts/bin:$$PATH signoff run $$config || exit 1; \
	done
	@tclsh scripts/cost.tcl $(patsubst signoff/%.toml,$(BUILD)/signoff/%,$(filter-out %.limits.toml,$(CONFIGS)))
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: check signoff

# Runner options of the conversion targets, empty for the runner's defaults
# (make conversion TSTOP_US=30 JOBS=2). signoff sim prints figures only, so
# the run lines with cost, retries and settings are shown from its command log.
TSTOP_US   ?=
JOBS       ?=
GRID       ?=
RUNNER_ENV := SCITHERM_TSTOP_US=$(TSTOP_US) SCITHERM_JOBS=$(JOBS) SCITHERM_GRID=$(GRID)
SIM_RUNS   := $(BUILD)/signoff/scitherm.sim
comma      := ,
space      := $(empty) $(empty)

# One conversion of the whole sensor at the typical corner, with its cost
conversion: all
	@$(RUNNER_ENV) signoff sim signoff/scitherm.toml conversion --corner tt --samples 0; \
	  status=$$?; grep -h '^#' $(SIM_RUNS).conversion/spec/conversion/tt/command.log; exit $$status

# Spread of the typical conversion over maximum step, reltol and method
settings: all
	@$(RUNNER_ENV) signoff sim signoff/scitherm.toml settings --corner tt; \
	  status=$$?; grep -h '^#' $(SIM_RUNS).settings/spec/settings/tt/command.log; exit $$status

# Datasheet constants A and B from the typical sweep
transfer: all
	@$(RUNNER_ENV) signoff sim signoff/scitherm.toml transfer --corner tt; \
	  status=$$?; grep -h '^#' $(SIM_RUNS).transfer/spec/transfer/tt/command.log; exit $$status
	tclsh scripts/fit_transfer.tcl $(SIM_RUNS).transfer/spec/transfer/tt/command.log \
	  > $(BUILD)/transfer.tcl
	mv $(BUILD)/transfer.tcl scripts/transfer.tcl

# Model sweep from -20 to 85 C in 1 C steps with the one-point trim and the
# noise estimate, parameters from block simulations at each corner
MODEL_CORNERS := tt slow_cold fast_hot
TRIM_SAMPLES  := 20

model_sweep: all
	signoff sim signoff/scitherm.toml model_sweep --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 0
	@mkdir -p $(BUILD)/model
	@for corner in $(MODEL_CORNERS); do \
	  cp $(SIM_RUNS).model_sweep/spec/model_sweep/$$corner/sweep.csv $(BUILD)/model/sweep_$$corner.csv || exit 1; \
	done

# One-point trim of the model over the mismatch samples at tt. A sample whose
# block benches fail has no sweep: it is listed, and the target then fails
# after copying the others, so that the curves of the rest can be drawn.
trim: all
	@rm -rf $(BUILD)/model/trim && mkdir -p $(BUILD)/model/trim
	-signoff sim signoff/scitherm.toml model_sweep --corner tt --samples $(TRIM_SAMPLES)
	@missing=0; for sample in $$(seq 1 $(TRIM_SAMPLES)); do \
	  run=$(SIM_RUNS).model_sweep/spec/model_sweep/tt_sample_$$sample; \
	  if [ -s $$run/sweep.csv ]; then cp $$run/sweep.csv $(BUILD)/model/trim/sample_$$sample.csv; \
	  else echo "sample $$sample: no sweep, see $$run/command.log"; missing=$$((missing + 1)); fi; \
	done; \
	echo "$$missing of $(TRIM_SAMPLES) samples without a sweep"; test $$missing -eq 0

# Model codes and second-integrator range over the comparator offsets
comparator_offset:
	@mkdir -p $(BUILD)/model_offset
	SIGNOFF_DIR=$(CURDIR)/$(BUILD)/model_offset tclsh scripts/model.tcl offset

# Datasheet curves from the two targets above
plots:
	tclsh scripts/plots.tcl $(BUILD)/model doc

# 2000 cycles of the clock generator, comparator and latches at tt,
# slow_cold and fast_hot, with the first conversion grid
soak: all
	signoff sim signoff/scitherm.toml soak --corner tt,slow_cold,fast_hot -j 2

# Shortest bench of each block at the five crossings, outside CI
CROSSINGS       := ss_cold_bcs,ss_hot_bcs,ff_hot_low,ff_hot_wcs,ff_cold_wcs
CROSSING_BENCHES := startup frontend comparator stability swap_charge reset_bias core_tran clockgen

crossings: all
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	    --out $(BUILD)/crossings/$$bench || exit 1; \
	done

# First conversion grid for the plain decks of the clocked loop
grid:
	tclsh scripts/conversion.tcl grid > $(BUILD)/edge_grid.inc
	mv $(BUILD)/edge_grid.inc benches/edge_grid.inc

clean:
	rm -rf $(BUILD)
