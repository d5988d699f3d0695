# olocomparator: netlists, one bench at one corner, tests

BLOCKS := bias preamp latch apc srlatch testmux
CONFIG := signoff/olocomparator.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BENCH ?= function
CORNER ?= tt

SCHEMATICS := $(BLOCKS:%=xschem/%.sch)
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)

.PHONY: all netlists schematics sim main test signoff clean
.DELETE_ON_ERROR:
.SECONDARY: $(SCHEMATICS) $(BLOCKS:%=xschem/%.sym)

all: netlists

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

# ONE BENCH AT ONE CORNER
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MAIN JOB: THE WHOLE CIRCUIT AT TYPICAL
main: netlists
	signoff sim $(CONFIG) function --corner tt

# TESTS
test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
