# olocomparator: netlists, one bench at one corner, tests

BLOCKS := bias preamp latch apc srlatch testmux
CONFIG := signoff/olocomparator.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
BENCH ?= function
CORNER ?= tt

CORE_LEAVES := testmux preamp latch apc
SCHEMATICS := $(BLOCKS:%=xschem/%.sch)
NETLISTS := $(BLOCKS:%=build/netlist/%.spice) build/netlist/core.spice build/netlist/bias_srlatch.spice \
	$(CORE_LEAVES:%=build/lvs/%.spice) build/lvs/core.spice

.PHONY: all deps netlists schematics layout sim main test signoff check plots crossings clean
.DELETE_ON_ERROR:
.SECONDARY: $(SCHEMATICS) $(BLOCKS:%=xschem/%.sym)

all: netlists

# PYTHON PACKAGES THE MEASUREMENTS AND TESTS IMPORT
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# SCHEMATICS FROM THE BLOCK SOURCES
schematics: $(SCHEMATICS)

xschem/%.sch xschem/%.sym: blocks/%.spice scripts/typeout_xschem.py
	$(PYTHON) scripts/typeout_xschem.py $< xschem/

# NETLISTS FROM XSCHEM
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
		-o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for $*"; rm -f $@; exit 1; }

# The drawn core's schematic for LVS: its subcircuit and leaves without the estimated wire loads, above the
# leaves' netlists, whose top subcircuit lines xschem writes as comments; and the bias cell and SR latch as subcircuits for
# the core's own bench, which simulates them beside the extracted core
SUBCKTS := sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d'

build/netlist/core.spice: spice/core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	{ sed -e '/^C/d' spice/core.spice; $(SUBCKTS) $(CORE_LEAVES:%=build/netlist/%.spice) | sed -e '/^C/d'; } >$@

build/netlist/bias_srlatch.spice: build/netlist/bias.spice build/netlist/srlatch.spice
	$(SUBCKTS) $^ >$@

# The core's leaves for LVS (signoff/core.toml): the schematics without their estimated wire loads,
# which are capacitors that no layout draws as devices
build/lvs/%.spice: build/netlist/%.spice
	@mkdir -p build/lvs
	sed -e '/^C/d' $< >$@

# LAYOUT OF THE CORE IN MAGIC, AND ITS PICTURE (needs klayout)
layout: build/layout/core.gds

build/layout/core.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r scripts/layout_png.py

# THE DRAWN CORE AS ITS SCHEMATIC'S DEVICES, WITH THE LAYOUT'S JUNCTIONS AND WIRING
# Magic's flat netlist of the core, then its fingers lumped onto the schematic's devices under
# the schematic's dotted names, for simulation
build/extracted/core_lumped.spice: build/layout/core.gds build/netlist/core.spice scripts/lumped_core.py
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/lumped_core.py build/extracted/core.spice build/netlist/core.spice $@

# ONE BENCH AT ONE CORNER
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MAIN JOB: THE WHOLE CIRCUIT AT TYPICAL
main: deps netlists
	signoff sim $(CONFIG) function --corner tt

# TESTS
test: deps netlists
	$(PYTHON) -m pytest -q tests

# SIGN-OFF OF EVERY CONFIGURATION
signoff: netlists layout
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; signoff run $$config; done

check: test signoff

# DATASHEET PLOTS FROM THE RUN FOLDERS OF THE LAST `make check` (needs matplotlib)
RUN ?= signoff run of $(shell date +%F)
plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/olocomparator --source "$(RUN)"

# CROSSINGS OF THE SPECIFICATION'S RANGES: EACH BLOCK'S SHORTEST BENCH, RUN ONCE OUTSIDE CI
CROSSINGS := ss_cold,ff_hot_low,ff_cold_high,sf,fs,ff_rc_high,ss_rc_low
crossings: netlists
	signoff sim crossings/olocomparator.toml handover idle preamp_current testleak \
		--corner $(CROSSINGS) --out build/crossings

clean:
	rm -rf build
