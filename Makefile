# wavkeel: the receiver lane's make targets.
#   make lane CORNER=tt|ss|ff   the main job: the transistor lane at 1.25 Gb/s through the channel
#   make lane-low               the lane bench at tt, with the lower band's lane at 0.5 Gb/s
#   make check                  every sign-off row: signoff run on each configuration in signoff/
#   make netlists               leaf netlists from the xschem schematics
#   make ico-layout             the ring core drawn in Magic, then its own sign-off (DRC, LVS, rows)
#   make crossed                the clock generator at the crossed corners (signoff/wk_crossed.toml)
#   make sweep-rate CORNER=tt   the model's rate sweep from cold start (signoff's sweep bench)
SHELL := /bin/bash
CORNER ?= tt
RATE ?= 1.25G
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/wk_*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(LEAVES)))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RING_GDS := build/layout/wk_ring_core.gds

.PHONY: all netlists layout model-build layout-png lane lane-low ring crossed channel test check logic flow model ico-layout sweep-rate sweep-long params-tt recentre jtol datasheet clean

all: lane

# Leaf netlists from the xschem schematics (xschem writes each as a .subckt).
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlists -N $*.spice $< > build/netlists/$*.log 2>&1 \
	  || { echo "xschem failed on $< (see build/netlists/$*.log)"; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlists/$*.log)"; rm -f $@; exit 1; }
	@! grep -nE '(^| )net[0-9]+( |$$)' $@ || { echo "$@: unnamed nets (a label off its pin)"; rm -f $@; exit 1; }

# The real-number model with the logic inside, one Verilator build for every bench that runs it.
MODEL_BIN := build/model/wk_model
model-build: $(MODEL_BIN)

$(MODEL_BIN): model/wk_model.sv model/main.cpp $(wildcard rtl/*.sv)
	python3 model/run.py --build build/model

# the registers are schematics of their own, netlisted inside the blocks that use them
build/netlists/wk_demux.spice: xschem/wk_dff.sch xschem/wk_dff.sym
build/netlists/wk_alexpd.spice: xschem/wk_dff_dynamic.sch xschem/wk_dff_dynamic.sym xschem/wk_latch.sch xschem/wk_latch.sym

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
lane: netlists layout model-build
	signoff sim signoff/wavkeel.toml lane --corner $(CORNER)

ring: netlists layout
	signoff sim signoff/wavkeel.toml ring --corner $(CORNER)

# The clock generator at the crossed corners (signoff/wk_crossed.toml), every row.
crossed: netlists layout
	signoff run signoff/wk_crossed.toml

# The transistor lane at 0.5 Gb/s in the lower band, its code from the model with the band forced:
# the lane bench at tt, which runs it beside the upper band's.
lane-low: netlists layout model-build
	signoff sim signoff/wavkeel.toml lane --corner tt

channel:
	signoff sim signoff/wavkeel.toml channel --corner tt

# The measurement code's own tests, then every row of the specification and the project's own,
# on each configuration in signoff/.
test: model-build
	python3 -m pytest -q tests

# The tests and the three configurations: side by side on four cores or more, one after the other
# on fewer, so that a small machine is not oversubscribed; the tests', the ring core's and the
# crossed corners' reports follow the lane's.
CORES := $(shell python3 -c "import os; print(len(os.sched_getaffinity(0)))")
check: netlists layout model-build
	@if [ $(CORES) -ge 4 ]; then \
	  python3 -m pytest -q tests > build/tests.log 2>&1 & tests=$$!; \
	  signoff run signoff/wk_ring_core.toml > build/wk_ring_core.signoff.log 2>&1 & core=$$!; \
	  signoff run signoff/wk_crossed.toml > build/wk_crossed.signoff.log 2>&1 & cross=$$!; \
	  signoff run signoff/wavkeel.toml; lane=$$?; \
	  wait $$tests; unit=$$?; \
	  wait $$core; ring=$$?; \
	  wait $$cross; crossed=$$?; \
	else \
	  python3 -m pytest -q tests > build/tests.log 2>&1; unit=$$?; \
	  signoff run signoff/wk_ring_core.toml > build/wk_ring_core.signoff.log 2>&1; ring=$$?; \
	  signoff run signoff/wk_crossed.toml > build/wk_crossed.signoff.log 2>&1; crossed=$$?; \
	  signoff run signoff/wavkeel.toml; lane=$$?; \
	fi; \
	echo "== python3 -m pytest -q tests"; cat build/tests.log; \
	echo "== signoff run signoff/wk_ring_core.toml"; cat build/wk_ring_core.signoff.log; \
	echo "== signoff run signoff/wk_crossed.toml"; cat build/wk_crossed.signoff.log; \
	exit $$(( lane != 0 || ring != 0 || crossed != 0 || unit != 0 ))

# The RTL bench: unit benches (Verilator), the reset test (Icarus), the model's closed-loop cases.
logic: model-build
	python3 bench/logic.py

# One re-centring move of the clock generator in transistors at the 1.25 Gb/s code (signoff's
# recentre bench, run alone; no row of signoff run reads it).
recentre: netlists layout
	signoff sim signoff/wavkeel.toml recentre --corner $(CORNER)

# The logic bench's block figures: bench/blocks.py at tt through signoff's blocks bench, so on the
# drawn ring core's extraction (whole ring table, gains, drift slopes, both DAC steps, drawn
# sampler offsets), written to the committed model/params_tt.json with a note naming the run.
PARAMS_RUN := build/params_tt
params-tt: netlists layout
	signoff sim signoff/wavkeel.toml blocks --corner tt --out $(PARAMS_RUN)
	python3 -c "import json, sys; p = json.load(open(sys.argv[1])); \
	  json.dump({'generated': sys.argv[3], **p}, open(sys.argv[2], 'w'), indent=1)" \
	  $(PARAMS_RUN)/spec/blocks/tt/params.json model/params_tt.json \
	  "written by make params-tt (bench/blocks.py --slopes through signoff sim, tt) on commit $$(git rev-parse --short HEAD)$$(git diff --quiet -- xschem spice bench layout || echo ' with changes'); do not edit"

# The logic through OpenROAD-flow-scripts (sky130hd) under build/flow, then its slack and violations.
flow:
	python3 bench/flow.py

# The real-number model at one corner on that corner's block figures (extracted ring core), with a
# training trace from the same parameters. The row jtol_mask has its points at 1.25 Gb/s alone, so
# at any other rate signoff sim reads it as not measured and ends with exit 1; the trace is still
# drawn from the run's block figures, and the target ends with the sim's status.
MODEL_DIR := build/model_$(CORNER)
RATE_HZ = $(shell python3 -c "import sys; r = sys.argv[1].upper(); print(float(r[:-1]) * 1e9 if r.endswith('G') else float(r))" $(RATE))
model: netlists layout model-build
	signoff sim signoff/wavkeel.toml model --corner $(CORNER) --at rate=$(RATE_HZ) --out $(MODEL_DIR); sim=$$?; \
	params=$$(ls $(MODEL_DIR)/spec/model/*/params.json) || exit 1; \
	python3 model/run.py --params $$params --rate $(RATE_HZ) --mode model --trace doc/training_trace.png || exit 1; \
	exit $$sim

# The model's rate sweep at one corner (signoff's sweep bench, run alone).
sweep-rate: netlists layout model-build
	signoff sim signoff/wavkeel.toml sweep --corner $(CORNER)

# The longer sweep, every 25 Mb/s from 0.2 to 1.3 Gb/s with PRBS7 and PRBS31 and six starts a
# rate, on the block figures that each corner's sweep bench measured with the extracted ring;
# its table and plot are committed in doc/.
LONG_CORNERS ?= tt ss ff
LONG_DIR := build/sweep_long
SWEEP_RUNS := build/signoff/wavkeel.sim.sweep/spec/sweep
sweep-long: netlists layout model-build
	@mkdir -p $(LONG_DIR)
	for c in $(LONG_CORNERS); do \
	  signoff sim signoff/wavkeel.toml sweep --corner $$c; \
	  cp $(SWEEP_RUNS)/$$c/params.json $(LONG_DIR)/params_$$c.json || exit 1; \
	done
	python3 model/rate_sweep.py --long --params $(foreach c,$(LONG_CORNERS),$(LONG_DIR)/params_$(c).json) \
	  --work $(LONG_DIR) --table doc/sweep.md --plot doc/sweep.png

# The model's jitter tolerance at 1.25 Gb/s, tt, ss and ff, each scan on the block figures that its
# own jtol bench measured (no row of signoff run reads it); its table and plot are committed in doc/.
JTOL_CORNERS := tt ss ff
JTOL_DIR := build/jtol
jtol: netlists layout model-build
	for c in $(JTOL_CORNERS); do \
	  signoff sim signoff/wavkeel.toml jtol --corner $$c --out $(JTOL_DIR)/$$c || exit 1; \
	done
	python3 model/jtol.py --report $(foreach c,$(JTOL_CORNERS),$(JTOL_DIR)/$(c)/spec/jtol/$(c)/jtol.json) \
	  --table doc/jtol.md --plot doc/jtol.png \
	  --label "the jtol bench at $(JTOL_CORNERS) (signoff sim signoff/wavkeel.toml jtol --corner C) on commit $$(git rev-parse --short HEAD)$$(git diff --quiet -- rtl model bench xschem spice layout || echo ' with changes')"

# The datasheet and the plots that come from the last signoff run (make check writes it).
SIGNOFF_RUNS := build/signoff
LAST_RUN := $(SIGNOFF_RUNS)/wavkeel
datasheet:
	@test -f $(LAST_RUN)/report.json || { echo "make datasheet: no last run ($(LAST_RUN)/report.json is missing; make check writes it)"; exit 1; }
	SIGNOFF_DIR=$(LAST_RUN)/spec/channel/tt python3 bench/channel_bench.py --post --plot doc/channel_loss.png
	python3 bench/plot_eye.py $(LAST_RUN)/spec/lane/tt doc/eye_tt.png --corner tt
	python3 bench/plot_eye.py $(LAST_RUN)/spec/lane/ss doc/eye_ss.png --corner ss
	python3 bench/plot_eye.py $(LAST_RUN)/spec/lane/ff doc/eye_ff.png --corner ff
	python3 model/bathtub.py --run $(LAST_RUN) --png doc/bathtub.png
	python3 doc/datasheet.py --run $(SIGNOFF_RUNS) --out doc/datasheet.md $(if $(RUN_LABEL),--label "$(RUN_LABEL)")

clean:
	rm -rf build
