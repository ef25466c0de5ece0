PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

LEAVES = freeze_buffer_1 isolation_inverter_1 regeneration_latch_1 \
	fast_buffer_1 fast_buffer_3 tap_inverter
LEAF_VIEWS = $(LEAVES:%=build/layout/leaf/%.mag)
TILES = build/layout/tdc_stage.mag build/layout/tdc_stage3.mag

.PHONY: all layout netlist signoff test clean
all: layout netlist

# LAYOUT
layout: $(LEAF_VIEWS) $(TILES)

build/layout/leaf/isolation_inverter_1.mag build/layout/leaf/tap_inverter.mag: layout/leaf/inverter.tcl
build/layout/leaf/fast_buffer_1.mag build/layout/leaf/fast_buffer_3.mag: layout/leaf/fast_buffer.tcl

build/layout/leaf/%.mag: layout/leaf/%.tcl layout/leaf/draw.tcl layout/leaf/build.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && LEAF=$* FOLDER=$(CURDIR)/$(@D) $(MAGIC) $(CURDIR)/layout/leaf/build.tcl </dev/null >$*.log 2>&1 \
		|| { cat $*.log; exit 1; }

$(TILES) &: layout/tile.tcl $(LEAF_VIEWS)
	@mkdir -p build/layout build/netlist
	@rm -f $(TILES)
	cd build/layout && $(MAGIC) $(CURDIR)/layout/tile.tcl </dev/null >tile.log 2>&1 \
		|| { cat tile.log; exit 1; }

# NETLISTS
netlist: $(TILES)

# CHECKS
.PHONY: reset-fight budget
reset-fight:
	$(PYTHON) checks/reset_fight.py --workers 2

budget: build/extracted/tdc_stage3.spice
	$(PYTHON) checks/stage_budget.py

build/extracted/tdc_stage3.spice: $(TILES)
	signoff extract signoff/tdc.toml tdc_stage3

# SIGN-OFF
signoff: layout
	signoff run signoff/tdc.toml

test: layout build/extracted/tdc_stage3.spice
	$(PYTHON) -m pytest -q tests
	$(MAKE) reset-fight
	$(MAKE) signoff

clean:
	rm -rf build
