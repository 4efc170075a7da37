# wavkeel: the receiver lane's make targets.
#   make lane CORNER=tt|ss|ff   the main job: the transistor lane at 1.25 Gb/s through the channel
#   make check                  every sign-off row: signoff run signoff/wavkeel.toml
#   make netlists               leaf netlists from the xschem schematics
SHELL := /bin/bash
CORNER ?= tt
RATE ?= 1.25G
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/wk_*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists lane ring channel test check logic model ico-layout sweep-rate datasheet clean

all: lane

# Leaf netlists from the xschem schematics (xschem writes each as a .subckt).
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlists -N $*.spice $< > build/netlists/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlists/$*.log)"; rm -f $@; exit 1; }
	@! grep -nE '(^| )net[0-9]+( |$$)' $@ || { echo "$@: unnamed nets (a label off its pin)"; rm -f $@; exit 1; }

# The transistor lane at one corner (signoff's lane bench, run alone).
lane: netlists
	signoff sim signoff/wavkeel.toml lane --corner $(CORNER)

ring: netlists
	signoff sim signoff/wavkeel.toml ring --corner $(CORNER)

channel:
	signoff sim signoff/wavkeel.toml channel --corner tt

# The measurement code's own tests, then every row of the specification and the project's own.
test:
	python3 -m pytest -q tests

check: netlists test
	signoff run signoff/wavkeel.toml

# The RTL bench: unit benches (Verilator), the reset test (Icarus), the model's closed-loop cases.
logic:
	python3 bench/logic.py

# The real-number model at tt on that corner's block figures, with a training trace.
MODEL_DIR := build/model_tt
model: netlists
	@mkdir -p $(MODEL_DIR)
	python3 bench/blocks.py --corner tt --out $(MODEL_DIR)/params.json
	python3 model/run.py --params $(MODEL_DIR)/params.json --rate $(RATE) --mode model --trace doc/training_trace.png

# Not built yet (see signoff/pending): each says so and fails.
ico-layout sweep-rate datasheet:
	@echo "make $@: not built yet in this revision of wavkeel (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
