# bioslope: netlists from the xschem leaf cells, the logic for d_cosim, and the tests.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := pixel3t colload storage rampgen comparator bias lsup
NETLISTS := $(CELLS:%=build/cells/%.spice)

LOGIC := $(wildcard rtl/*.sv) benches/cosim/cosim_top.sv

.PHONY: all netlists rtl test conversion mismatch crossings clean

VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists rtl

rtl: build/logic/cosim.vvp

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt; the kit's symbols need PDK set
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
		-o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@

build/logic/cosim.vvp: $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s cosim_top $(LOGIC)

# the trim tests, then the whole sign-off on each configuration
test: all $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit $$?; done

# one whole conversion at typical: trim, then pixel to code
conversion: all
	signoff sim signoff/bioslope.toml channel --corner tt --samples 0

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

# Sweeps outside CI, recorded in doc/: 30 dies a corner, and the crossings of the ranges.
JOBS ?= 8
CORNERS := tt,ss_cold,ff_hot
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs

mismatch: all
	signoff sim benches/sweeps/mismatch.toml zero --corner $(CORNERS) --samples 30 -j $(JOBS) --out build/mismatch/zero
	signoff sim benches/sweeps/mismatch.toml gain --corner $(CORNERS) --at vdd=3.15 --at temp=85 --samples 30 -j $(JOBS) --out build/mismatch/gain
	python3 -m benches.sweeps.dies build/mismatch/zero build/mismatch/gain

# each block's shortest bench once at every crossing
crossings: all
	signoff sim benches/sweeps/crossings.toml headroom ramp comp_delay noise powerdown zero \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

clean:
	rm -rf build

# comparator: input offset over 100 dies at tt, on the schematic
.PHONY: offset
offset: netlists
	rm -rf build/offset
	signoff sim signoff/comparator.toml offset --corner tt --schematic --samples 100 --seed 1 -j 2 --out build/offset
	python3 -m benches.comparator.offset build/offset/spec/offset

# comparator layout: Magic with the kit's generators, then EXTBlock over the rppd bodies
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl layout/extblock.py
	rm -rf build/layout/magic && mkdir -p build/layout/magic
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl >build/layout/magic.log 2>&1 </dev/null
	@test -s build/layout/magic/comparator.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/magic/comparator.gds $@
all: layout

# wiring capacitance of the differential nets, from the netlist of the last `signoff run signoff/comparator.toml`
.PHONY: parasitics
parasitics:
	python3 -m layout.parasitics build/signoff/comparator/netlists/comparator.spice

# a picture of the layout for the docs
.PHONY: layout-png
layout-png: doc/comparator-layout.png

doc/comparator-layout.png: build/layout/comparator.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# Datasheet curves. `make curves` runs the comparator's step response at typical; `make plots`
# draws every curve from a whole signoff run's folder (RUN), named in the titles by RUN_NAME.
.PHONY: curves plots
RUN ?= build/signoff/bioslope
RUN_NAME ?= $(shell git rev-parse --short HEAD)
HEAD_NAME := $(shell git rev-parse --short HEAD)
PLOT := $(VENV)/bin/python doc/plots/curves.py

$(VENV)/.matplotlib: $(VENV)/bin/pytest
	$(VENV)/bin/pip install --quiet matplotlib
	touch $@

curves: all
	rm -rf build/curves
	signoff sim benches/sweeps/curves.toml overdrive --corner tt --out build/curves

plots: $(VENV)/.matplotlib
	$(PLOT) slope $(RUN) doc/datasheet-slope.png --title "Slope against TS, ramp bench, schematic ($(RUN_NAME))"
	$(PLOT) pedestal $(RUN) doc/datasheet-pedestal.png --title "Pedestal against TO, ramp bench, schematic ($(RUN_NAME))"
	$(PLOT) wake $(RUN) doc/datasheet-wakeup.png --title "Wake-up, wakeup bench, schematic ($(RUN_NAME))"
	$(PLOT) overdrive build/curves doc/datasheet-overdrive.png --title "Comparator delay at tt, extracted (make curves on $(HEAD_NAME))"
	$(VENV)/bin/python doc/plots/inl.py $(RUN)/spec/inl/tt/inl.csv doc/model-inl-tt.png \
		--title "Transfer and INL at tt, inl bench, model ($(RUN_NAME))"

# the datasheet's electrical table from the same run
.PHONY: table
table:
	@$(VENV)/bin/python doc/plots/corners.py $(RUN)

# transistor linearity near zero after trim, at tt, ss_cold and ff_hot
.PHONY: linearity
linearity: all
	signoff sim benches/sweeps/linearity.toml linearity --corner tt,ss_cold,ff_hot -j 2 --out build/linearity
