XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
CONFIG := signoff/quillo.toml

.PHONY: all netlists deps test signoff convert clean

all: netlists

netlists: $(NETLISTS)

# xschem writes the top level as a commented subcircuit, so the two comment marks are taken off
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.xschem.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.xschem.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps netlists
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

signoff: netlists
	signoff run $(CONFIG)

# the main job: 100 conversions of the 47.3 MHz tone at the typical corner
convert: deps netlists
	signoff sim $(CONFIG) convert --corner tt

clean:
	rm -rf build
