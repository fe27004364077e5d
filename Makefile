SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
CONFIG := signoff/quillo.toml

.PHONY: all netlists layout picture core-signoff deps test signoff convert skew mismatch-margins clean

all: netlists

netlists: $(NETLISTS)

# xschem writes the top level as a commented subcircuit, so its comment marks are taken off,
# those of a wrapped port list too
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.xschem.spice $<
	awk '/^\*\*\.subckt/ { sub(/^\*\*/, ""); head = 1; print; next } \
	     head && /^\*\+/ { sub(/^\*/, ""); print; next } { head = 0 } \
	     /^\*\*\.ends/ { sub(/^\*\*/, "") } !/^\.end$$/' build/netlist/$*.xschem.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# one Magic run for each drawn cell (layout/core.tcl says why), with the device tables read from the
# netlists; Magic keeps going after an error in a batch script, so each GDS is checked for
DRAWN := comparator delay_line clock_gen core

layout: build/netlist/comparator.spice build/netlist/delay_line.spice build/netlist/clock_gen.spice
	@mkdir -p build/gds
	rm -f build/gds/*.gds
	for cell in $(DRAWN); do \
	    LAYOUT_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/gds/$$cell.log 2>&1; \
	    test -s build/gds/$$cell.gds || { echo "layout/core.tcl wrote no $$cell.gds, see build/gds/$$cell.log"; exit 1; }; \
	done

PYTHON_EXE ?= python3

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/core.gds doc/core_layout.png

core-signoff: netlists layout
	signoff run signoff/core.toml

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the drawn core's own configuration runs beside the stage's, on two of the cores
test: deps netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run -j 2 signoff/core.toml > build/core-signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); stage=$$?; \
	wait $$core; drawn=$$?; \
	echo "signoff/core.toml:"; cat build/core-signoff.log; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	test $$stage -eq 0 && test $$drawn -eq 0

signoff: netlists
	signoff run $(CONFIG)

CONVERT_RUN := build/signoff/quillo.sim.convert/spec/convert/tt

# the main job: 100 conversions of the 47.3 MHz tone at the typical corner, with its picture in doc/;
# it succeeds when the conversions ran, whatever rows without a model report
convert: deps netlists
	@mkdir -p runs
	-signoff sim $(CONFIG) convert --corner tt --samples 0 2>&1 | tee runs/convert.txt
	grep -q 'conversions=100' runs/convert.txt
	cp $(CONVERT_RUN)/convert.png doc/convert.png

# held-sample skew after trim at every corner and on 20 mismatch samples, as CI judges it (pass or fail)
skew: deps netlists
	@mkdir -p runs
	signoff sim $(CONFIG) skew 2>&1 | tee runs/skew.txt

# full-scale residue margin on ten mismatch seeds, recorded in runs/ (pass or fail)
mismatch-margins: deps netlists
	@mkdir -p runs
	signoff sim $(CONFIG) function --corner tt --samples 10 2>&1 | tee runs/mismatch-margins-function.txt
	signoff sim $(CONFIG) convert --corner tt --samples 10 2>&1 | tee runs/mismatch-margins-convert.txt

clean:
	rm -rf build

# block benches, the delay bench, the op-amp loop and start-up at the crossings of supply, temperature and passives
# that the three locked corners leave out, three runs at a time, recorded in runs/ (pass or fail)
crossed-corners: deps netlists
	@mkdir -p runs
	signoff sim -j 3 --out build/crossed crossed/quillo_crossed.toml delay loop startup comparator_frontend comparator_threshold \
	    ladder_taps decoder_truth delay_line_steps clock_gen_timing mdac_track opamp_settling \
	    --corner slow_cold_1v89,slow_hot,fast_hot_1v71,fast_cold,slow_low_passives,fast_high_passives,sf,fs \
	    2>&1 | tee runs/crossed-corners.txt
