PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

LEAVES := $(shell awk '$$1 == "variant" {print $$2}' cells/variants.tcl)
LEAF_VIEWS = $(LEAVES:%=build/layout/leaf/%.mag)
TILES = build/layout/tdc_stage.mag build/layout/tdc_stage3.mag
PAIRS := $(shell awk '$$1 !~ /^\#/ && NF {print $$1}' layout/pairs)
PAIR_VIEWS = $(PAIRS:%=build/layout/%.mag)
# Pair tiles without their boundary gates, for the loads the gates add
BARE_TILES = tdc_stage3_pair_2_long_footer_0p60_fast_1_long_bare \
	tdc_stage3_pair_2_long_footer_0p60_pullup_1p26_fast_1_long_reset_0p42_by_0p25_bare \
	tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p25_bare \
	tdc_stage3_pair_3_long_footer_0p60_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_by_0p35_bare \
	tdc_stage3_pair_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26_fast_1_long_reset_0p42_bare
BARE_VIEWS = $(BARE_TILES:%=build/layout/%.mag)

.PHONY: sizes all cells layout pairs netlist signoff test clean

# MAIN JOB
# The stage pair from the characterisation, which runs again only when one of
# its inputs changed. The inputs are compared by content, since a checkout
# gives every file a new time. The solver also takes the boundary gates' line
# loads from runs/encoder_share.csv and the chain's energy ratio from
# runs/energy_ratio.csv, which the encoder and energy runs wrote for an earlier
# pair, and stops when either lacks a corner.
sizes: stage-data
	bin/apart-time-sizer fit
	bin/apart-time-sizer solve

all: layout netlist

# SCHEMATICS
# The leaf schematics are committed. This rewrites them from the variant table.
cells:
	tclsh cells/write_cells.tcl

# LAYOUT
ENCODER_LEAVES = nand4 nor4 code_inverter end_gate
layout: $(LEAF_VIEWS) $(TILES) build/layout/tdc_encoder.mag pairs
pairs: $(PAIR_VIEWS) $(BARE_VIEWS)

build/layout/leaf/%.mag: cells/variants.tcl $(wildcard layout/leaf/*.tcl)
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && LEAF=$* FOLDER=$(CURDIR)/$(@D) $(MAGIC) $(CURDIR)/layout/leaf/build.tcl </dev/null >$*.log 2>&1 \
		|| { cat $*.log; exit 1; }

$(TILES) &: layout/tile.tcl $(LEAF_VIEWS)
	@mkdir -p build/layout build/netlist
	@rm -f $(TILES)
	cd build/layout && $(MAGIC) $(CURDIR)/layout/tile.tcl </dev/null >tile.log 2>&1 \
		|| { cat tile.log; exit 1; }

build/layout/tdc_stage3_%.mag: layout/pairs layout/tile.tcl $(LEAF_VIEWS)
	@mkdir -p build/layout build/netlist
	@rm -f $@
	cd build/layout && TILE=tdc_stage3_$* $(MAGIC) $(CURDIR)/layout/tile.tcl </dev/null >tdc_stage3_$*.log 2>&1 \
		|| { cat tdc_stage3_$*.log; exit 1; }

build/layout/tdc_encoder.mag: layout/encoder.tcl cells/encoder.tcl $(ENCODER_LEAVES:%=build/layout/leaf/%.mag)
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) $(CURDIR)/layout/encoder.tcl </dev/null >tdc_encoder.log 2>&1 \
		|| { cat tdc_encoder.log; exit 1; }

# NETLISTS
netlist: $(TILES)

# CHECKS
.PHONY: reset-fight budget stage-grid characterise
STAGE_CORNERS ?= tt_27C
WORKERS ?= 2
reset-fight:
	$(PYTHON) checks/reset_fight.py --workers 2

budget: build/extracted/tdc_stage3.spice
	$(PYTHON) checks/stage_budget.py

# Free-running delays and wiring of every variant's tile. It takes about 30
# CPU-minutes a corner, so it stays out of make test.
stage-grid: layout
	signoff extract signoff/tdc.toml tdc_stage3 $(PAIRS)
	$(PYTHON) checks/stage_grid.py --corners $(STAGE_CORNERS) --workers 2

# CHARACTERISATION
# Every line variant's tile at the eleven corners and its mismatch at tt. It
# writes runs/stage/ and stays out of make test.
characterise: layout
	bin/apart-time-sizer characterise --workers $(WORKERS)
	bin/apart-time-sizer capacitance --workers $(WORKERS)

# The encoder's own gates do not reach a stage tile, so they stay out of the
# stage data's inputs.
ENCODER_SOURCES = cells/encoder.tcl cells/tdc_encoder.spice $(ENCODER_LEAVES:%=cells/%.spice)
CHARACTERISE_INPUTS = $(sort $(filter-out $(ENCODER_SOURCES),$(wildcard cells/*.spice layout/leaf/*.tcl))) \
	layout/tile.tcl layout/pairs \
	benches/stage3_characterise.sp benches/stage3_mismatch.sp benches/stage3_transient.sp benches/stage3_nodes.sp \
	tcl/characterise.tcl tcl/ngspice.tcl tcl/corners.tcl tcl/tiles.tcl tcl/energy.tcl signoff/tdc.limits.toml

.PHONY: stage-data stage-inputs
stage-data:
	@if sha256sum $(CHARACTERISE_INPUTS) | cmp -s - runs/stage/inputs.sha256; then \
		echo "runs/stage is up to date with its inputs"; \
	else \
		$(MAKE) characterise && $(MAKE) stage-inputs; \
	fi

# CHECKS OF THE CHOSEN PAIR
# Its own tile at every corner with its mismatch, from the characterisation,
# and whole conversions on chains of its tile without and with the boundary
# gates at every corner, each against the solver's prediction.
.PHONY: prediction energy
prediction: sizes
	bin/apart-time-sizer predict

energy: layout build/sizes.tcl
	bin/apart-time-sizer energy --workers $(WORKERS)

# REGENERATION
# The pair tile's middle stage frozen at its decision point at every corner.
.PHONY: regeneration
regeneration: layout build/sizes.tcl
	bin/apart-time-sizer regeneration --workers $(WORKERS)

# ENCODER
# All 33 codes, their edges and the energy of a whole cycle on the extracted
# encoder behind 32 extracted boundary gates, at every corner, with the loads
# the gates add to the nearest pair's tile.
.PHONY: encoder
ENCODER_INPUTS = $(ENCODER_SOURCES) cells/nand3.spice cells/variants.tcl layout/encoder.tcl layout/leaf/draw.tcl \
	layout/leaf/inverter.tcl layout/leaf/nand.tcl layout/leaf/logic_gate.tcl layout/tile.tcl layout/pairs \
	benches/encoder_codes.sp benches/stage3_nodes.sp tcl/encoder.tcl tcl/energy.tcl tcl/ngspice.tcl tcl/corners.tcl \
	signoff/tdc.limits.toml
encoder: build/extracted/tdc_encoder.spice build/extracted/nand3.spice build/sizes.tcl
	bin/apart-time-sizer encoder --workers $(WORKERS)
	sha256sum $(ENCODER_INPUTS) > runs/encoder.inputs.sha256

# The nearest pair from the committed stage data. solve fails while no pair
# is inside every limit, but it still writes the nearest pair, which the
# regeneration and encoder runs take.
build/sizes.tcl:
	bin/apart-time-sizer fit
	bin/apart-time-sizer solve || test -f build/sizes.tcl

build/extracted/tdc_encoder.spice: build/layout/tdc_encoder.mag
	signoff extract signoff/tdc.toml tdc_encoder

build/extracted/nand3.spice: build/layout/leaf/nand3.mag
	signoff extract signoff/tdc.toml nand3

# Records the inputs that runs/stage was made from.
stage-inputs:
	sha256sum $(CHARACTERISE_INPUTS) > runs/stage/inputs.sha256

build/extracted/tdc_stage3.spice: $(TILES)
	signoff extract signoff/tdc.toml tdc_stage3

# SIGN-OFF
signoff: layout
	signoff run signoff/tdc.toml

test: layout build/extracted/tdc_stage3.spice
	$(PYTHON) -m pytest -q -rxX tests
	tclsh tests/tcl/all.tcl
	$(MAKE) reset-fight
	$(MAKE) signoff

clean:
	rm -rf build
