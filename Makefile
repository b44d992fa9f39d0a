# Tyrvik receive lane

SHELL := /bin/bash
PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := build/venv/bin/python
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists venv lane model frontend deser input logic flow channel test trim budget bathtub power ff-gds ff-layout ff-plot datasheet clean

all: netlists ff-gds

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and undo in memory for parallel runs
build/netlists/%.spice: cells/%.sch
	@mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*, see $@.log"; rm -f $@; exit 1; }

venv: build/venv/.done

build/venv/.done: scripts/requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r scripts/requirements.txt
	touch $@

clean:
	rm -rf build

# Lane on transistors at one corner: slow, typical and fast name ss_hot, tt and ff_cold
CORNER_slow := ss_hot
CORNER_typical := tt
CORNER_fast := ff_cold
LANE_CORNER = $(or $(CORNER_$(CORNER)),$(CORNER))

lane: netlists venv
	signoff sim signoff/tyrvik.toml lane --corner $(LANE_CORNER)

model: netlists venv
	signoff sim signoff/tyrvik.toml model --corner $(LANE_CORNER)

frontend: netlists venv
	signoff sim signoff/tyrvik.toml frontend --corner $(LANE_CORNER)

logic: venv
	signoff sim signoff/tyrvik.toml logic

# Logic through the kit's OpenROAD flow (flow/run.sh, work in build/flow)
flow: venv
	signoff sim signoff/tyrvik.toml flow

# Offset loop around the model at one corner, out-of-range case included, and its trace
trim: netlists venv
	signoff sim signoff/tyrvik.toml model --corner $(LANE_CORNER)
	@trace=$$(ls build/signoff/tyrvik.sim.model/spec/model/$(LANE_CORNER)/training_trace.png 2>/dev/null); \
	  [ -n "$$trace" ] || { echo "make trim: the model bench drew no training trace" >&2; exit 1; }; \
	  mkdir -p doc/plots && cp $$trace doc/plots/training_trace.png && echo "wrote doc/plots/training_trace.png"

deser: netlists venv
	signoff sim signoff/tyrvik.toml deser --corner $(LANE_CORNER)

input: netlists
	signoff sim signoff/tyrvik.toml input --corner $(LANE_CORNER)

channel: venv
	$(PYTHON) channel/fit.py

# Drawn flip-flop: the script's GDS, never committed
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

ff-gds: build/layout/ff_retime.gds

build/layout/ff_retime.gds: layout/ff_retime.py
	@mkdir -p $(@D)
	klayout -zz -rd out=$@ -r layout/ff_retime.py > build/layout/ff_retime.log 2>&1 || { cat build/layout/ff_retime.log; exit 1; }
	@[ -s $@ ] || { echo "layout/ff_retime.py wrote no GDS, see build/layout/ff_retime.log" >&2; exit 1; }

# DRC, LVS and extraction, then the lane at tt on the extracted flip-flop
ff-layout: netlists venv ff-gds
	signoff run signoff/ff_retime.toml --only drc,lvs,pex
	signoff sim signoff/tyrvik.toml lane --corner $(LANE_CORNER)

ff-plot: ff-gds
	klayout -zz -rd gds=build/layout/ff_retime.gds -rd png=doc/plots/ff_retime_layout.png -r scripts/plot_layout.py

test: netlists venv ff-gds
	$(PYTHON) -m pytest -q tests
	$(PYTHON) channel/fit.py
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run signoff/ff_retime.toml
	signoff run signoff/tyrvik.toml

# Budget at tt from the channel fit, the model bench and the frontend bench's ten samples.
# Each bench runs once, when its output is missing; make clean or delete it to rerun.
# JOBS=N limits signoff to N cores.
MODEL_TT := build/signoff/tyrvik.sim.model/spec/model/tt/command.log
FRONTEND_TT := build/signoff/tyrvik.sim.frontend/spec/values.csv
CHANNEL_FIT := build/budget/channel_fit.txt
BENCH_INPUTS := $(NETLISTS) build/venv/.done build/layout/ff_retime.gds
JOBS ?=
SIGNOFF_JOBS := $(if $(JOBS),-j $(JOBS))

$(MODEL_TT): | $(BENCH_INPUTS)
	signoff sim signoff/tyrvik.toml model --corner tt $(SIGNOFF_JOBS)

# At tt alone the frontend run exits 1, because offset_drift is measured only at
# ss_cold and ss_hot; budget.py checks every figure that it takes from the run.
$(FRONTEND_TT): | $(BENCH_INPUTS)
	signoff sim signoff/tyrvik.toml frontend --corner tt --samples 10 $(SIGNOFF_JOBS) || [ -s $@ ]

$(CHANNEL_FIT): channel/fit.py | build/venv/.done $(NETLISTS)
	@mkdir -p $(@D)
	$(PYTHON) channel/fit.py > $@.part && mv $@.part $@

budget: $(MODEL_TT) $(FRONTEND_TT) $(CHANNEL_FIT)
	$(PYTHON) scripts/budget.py --channel $(CHANNEL_FIT)

# Bathtub of the model at tt
bathtub: $(MODEL_TT)
	@[ -f $(<D)/bathtub.csv ] || { echo "make bathtub: no $(<D)/bathtub.csv; the model run is older than its bathtub, delete $< and rerun" >&2; exit 1; }
	$(PYTHON) scripts/plot_bathtub.py $(<D)/bathtub.csv doc/plots/bathtub_tt.png

# Static power of each CML block at the four corners
POWER := build/signoff/tyrvik.sim.power/spec/power/tt/command.log

power $(POWER): | $(BENCH_INPUTS)
	signoff sim signoff/tyrvik.toml power --corner tt,ss_hot,ss_cold,ff_cold $(SIGNOFF_JOBS)

# Datasheet from the last sign-off run; a missing run is made first (about 50 minutes on 8 cores).
# A run that fails still leaves its report, and the datasheet prints its verdict.
REPORTS := build/signoff/tyrvik/report.json build/signoff/ff_retime/report.json

$(REPORTS) &: | $(BENCH_INPUTS)
	@echo "make datasheet: no sign-off run in build/signoff, running both configurations (about 50 minutes on 8 cores)"
	signoff run signoff/ff_retime.toml || [ -f build/signoff/ff_retime/report.json ]
	signoff run signoff/tyrvik.toml || [ -f build/signoff/tyrvik/report.json ]

# RUN="CI on a clean clone of abc1234" names the run in the datasheet
datasheet: $(REPORTS) $(POWER)
	$(PYTHON) scripts/datasheet.py $(if $(RUN),--run "$(RUN)")
