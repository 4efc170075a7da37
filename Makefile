# wavkeel: the receiver lane's make targets.
#   make lane CORNER=tt|ss|ff   the main job: the transistor lane at 1.25 Gb/s through the channel
#   make check                  every sign-off row: signoff run on each configuration in signoff/
#   make netlists               leaf netlists from the xschem schematics
#   make ico-layout             the ring core drawn in Magic, then its own sign-off (DRC, LVS, rows)
SHELL := /bin/bash
CORNER ?= tt
RATE ?= 1.25G
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/wk_*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(LEAVES)))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RING_GDS := build/layout/wk_ring_core.gds

.PHONY: all netlists layout layout-png lane ring channel test check logic flow model ico-layout sweep-rate datasheet clean

all: lane

# Leaf netlists from the xschem schematics (xschem writes each as a .subckt).
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlists -N $*.spice $< > build/netlists/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlists/$*.log)"; rm -f $@; exit 1; }
	@! grep -nE '(^| )net[0-9]+( |$$)' $@ || { echo "$@: unnamed nets (a label off its pin)"; rm -f $@; exit 1; }

# The ring core drawn in Magic from the kit's device generators; every bench simulates its extraction.
layout: $(RING_GDS)

$(RING_GDS): layout/wk_ring_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wk_ring_core.tcl < /dev/null > build/layout/wk_ring_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/wk_ring_core.log)"; exit 1; }

# The drawn ring core and its own configuration: DRC, LVS, extraction and its rows at tt, ss, ff.
ico-layout: netlists layout
	signoff run signoff/wk_ring_core.toml

# The layout's picture in doc/ (committed; this target is its generator).
layout-png: layout
	klayout -zz -rd gds=$(RING_GDS) -rd png=doc/ring_core_layout.png -r layout/png.py

# The transistor lane at one corner (signoff's lane bench, run alone).
lane: netlists layout
	signoff sim signoff/wavkeel.toml lane --corner $(CORNER)

ring: netlists layout
	signoff sim signoff/wavkeel.toml ring --corner $(CORNER)

channel:
	signoff sim signoff/wavkeel.toml channel --corner tt

# The measurement code's own tests, then every row of the specification and the project's own,
# on each configuration in signoff/.
test:
	python3 -m pytest -q tests

# The two configurations run side by side; the ring core's report follows the lane's.
check: netlists layout test
	@signoff run signoff/wk_ring_core.toml > build/wk_ring_core.signoff.log 2>&1 & core=$$!; \
	signoff run signoff/wavkeel.toml; lane=$$?; \
	wait $$core; ring=$$?; \
	echo "== signoff run signoff/wk_ring_core.toml"; cat build/wk_ring_core.signoff.log; \
	exit $$(( lane != 0 || ring != 0 ))

# The RTL bench: unit benches (Verilator), the reset test (Icarus), the model's closed-loop cases.
logic:
	python3 bench/logic.py

# The logic through OpenROAD-flow-scripts (sky130hd) under build/flow, then its slack and violations.
flow:
	python3 bench/flow.py

# The real-number model at tt on that corner's block figures, with a training trace.
MODEL_DIR := build/model_tt
model: netlists layout
	@mkdir -p $(MODEL_DIR)
	python3 bench/blocks.py --corner tt --out $(MODEL_DIR)/params.json
	python3 model/run.py --params $(MODEL_DIR)/params.json --rate $(RATE) --mode model --trace doc/training_trace.png

# Not built yet (see signoff/pending): each says so and fails.
sweep-rate datasheet:
	@echo "make $@: not built yet in this revision of wavkeel (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
