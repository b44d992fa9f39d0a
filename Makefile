# Tyrvik receive lane

SHELL := /bin/bash
# These machines set PDK=sky130A in the environment, so the kit is set here
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := build/venv/bin/python
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists venv lane lane-untrimmed model frontend deser input logic flow channel test trim budget bathtub power ff-gds ff-layout ff-plot divider-gds divider-layout divider-plot clock-gds clock-layout clock-plot rx-gds rx-layout rx-plot layouts datasheet solver-compare clean

all: netlists layouts

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and undo in memory for parallel runs
build/netlists/%.spice: cells/%.sch
	@[ -f "$(XSCHEMRC)" ] || { echo "make: no xschemrc at $(XSCHEMRC); set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; }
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

# Benches that hold the drawn cells simulate their extraction, so they need their GDS
lane: netlists venv layouts
	signoff sim signoff/tyrvik.toml lane --corner $(LANE_CORNER)

# Lane at one corner with the trim code held at 32, the middle of the range
lane-untrimmed: netlists venv layouts
	LANE_CODE=32 signoff sim signoff/tyrvik.toml lane --corner $(LANE_CORNER)

model: netlists venv layouts
	signoff sim signoff/tyrvik.toml model --corner $(LANE_CORNER)

frontend: netlists venv
	signoff sim signoff/tyrvik.toml frontend --corner $(LANE_CORNER)

logic: venv
	signoff sim signoff/tyrvik.toml logic

# Logic through the kit's OpenROAD flow (flow/run.sh, work in build/flow)
flow: venv
	signoff sim signoff/tyrvik.toml flow

# Offset loop around the model at one corner, out-of-range case included, and its trace
trim: netlists venv layouts
	signoff sim signoff/tyrvik.toml model --corner $(LANE_CORNER)
	@trace=$$(ls build/signoff/tyrvik.sim.model/spec/model/$(LANE_CORNER)/training_trace.png 2>/dev/null); \
	  [ -n "$$trace" ] || { echo "make trim: the model bench drew no training trace" >&2; exit 1; }; \
	  mkdir -p doc/plots && cp $$trace doc/plots/training_trace.png && echo "wrote doc/plots/training_trace.png"

deser: netlists venv layouts
	signoff sim signoff/tyrvik.toml deser --corner $(LANE_CORNER)

input: netlists venv
	signoff sim signoff/tyrvik.toml input --corner $(LANE_CORNER)

channel: venv
	$(PYTHON) channel/fit.py

# Drawn flip-flop: the script's GDS, never committed
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

ff-gds: build/layout/ff_retime.gds

build/layout/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	klayout -zz -rd out=$@ -r $< > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@[ -s $@ ] || { echo "$< wrote no GDS, see build/layout/$*.log" >&2; exit 1; }

# DRC, LVS and extraction, then the lane at tt on the extracted flip-flop
ff-layout: netlists venv layouts
	signoff run signoff/ff_retime.toml --only drc,lvs,pex
	signoff sim signoff/tyrvik.toml lane --corner $(LANE_CORNER)

ff-plot: ff-gds
	klayout -zz -rd gds=build/layout/ff_retime.gds -rd png=doc/plots/ff_retime_layout.png -r scripts/plot_layout.py

# Drawn latches, clock follower and tail bias of the demux tree
DIVIDER_CELLS := cml_latch_8g cml_latch clk_ef tail_bias
DIVIDER_GDS := $(DIVIDER_CELLS:%=build/layout/%.gds)

divider-gds: $(DIVIDER_GDS)

# DRC, LVS and extraction of the four cells, then the divider bench at one corner on them
divider-layout: netlists venv layouts
	signoff run signoff/divider.toml --only drc,lvs,pex
	signoff sim signoff/divider.toml divider --corner $(LANE_CORNER)

divider-plot: divider-gds
	@for cell in $(DIVIDER_CELLS); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$${cell}_layout.png -r scripts/plot_layout.py || exit 1; \
	done

# Drawn clock path, bias and converter. ck_term holds the kit's ESD clamps,
# which signoff's LVS does not match, so its netlist is our own extraction
# (kit LVS deck for the devices, area and fringe capacitance for the wiring).
CLOCK_CELLS := ck_term clk_buf bias_gen cml2cmos
CLOCK_GDS := $(CLOCK_CELLS:%=build/layout/%.gds)
CK_TERM_EXTRACTED := build/layout/ck_term_extracted.spice

clock-gds: $(CLOCK_GDS) $(CK_TERM_EXTRACTED)

# DRC, LVS and extraction of the four cells, then their own benches at one corner
clock-layout: netlists venv layouts
	@for config in ck_term clk_buf bias_gen; do signoff run signoff/$$config.toml --only drc,lvs,pex || exit 1; done
	signoff sim signoff/clk_buf.toml clk_buf --corner $(LANE_CORNER)
	signoff sim signoff/bias_gen.toml bias --corner $(LANE_CORNER)
	signoff sim signoff/ck_term.toml ck_input --corner $(LANE_CORNER)

clock-plot: clock-gds
	@for cell in $(CLOCK_CELLS); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$${cell}_layout.png -r scripts/plot_layout.py || exit 1; \
	done

# Drawn data input termination, ck_term's drawing with ctap as a port, and its
# own extraction by the same script as ck_term's
RX_CELLS := rx_term
RX_GDS := $(RX_CELLS:%=build/layout/%.gds)
RX_TERM_EXTRACTED := build/layout/rx_term_extracted.spice

build/layout/ck_term.gds build/layout/rx_term.gds: layout/termination.py

rx-gds: $(RX_GDS) $(RX_TERM_EXTRACTED)

# The termination cells' own extraction, one script for both
$(CK_TERM_EXTRACTED) $(RX_TERM_EXTRACTED): build/layout/%_extracted.spice: build/layout/%.gds layout/ck_term_extract.py
	@[ -n "$(PYTHON_EXE)" ] || { echo "PYTHON_EXE is not set: the $* extraction needs a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/ck_term_extract.py $< $@ $*

# DRC, the match of our own extraction and Magic's capacitance, then the input bench at one corner
rx-layout: netlists venv layouts
	signoff run signoff/rx_term.toml --only drc,lvs,pex
	signoff sim signoff/rx_term.toml input --corner $(LANE_CORNER)

rx-plot: rx-gds
	@for cell in $(RX_CELLS); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$${cell}_layout.png -r scripts/plot_layout.py || exit 1; \
	done

# Every drawn cell and the ck_term and rx_term extractions
layouts: ff-gds divider-gds clock-gds rx-gds

# Every configuration runs in its own folder under build/signoff and must end with
# SIGNOFF PASS under --release, where nothing may stay open. The job counts follow
# the machine's cores: from six cores up, tyrvik runs on all of them beside two
# queues of the drawn blocks' configurations on two cores each, which end within
# its first minutes; below that every configuration runs in turn on all the cores.
# The same checks run either way. The
# divider and follower configurations run the same divider bench, so they go in
# different queues. A queue's output is printed when it ends.
CORES ?= $(shell nproc)
ifneq ($(shell [ "$(CORES)" -ge 1 ] 2>/dev/null && echo ok),ok)
$(error CORES must be a whole number of cores, got '$(CORES)')
endif
DRAWN_QUEUE_A := divider clk_buf bias_gen
DRAWN_QUEUE_B := clk_ef ff_retime ck_term
DRAWN_CONFIGS := $(DRAWN_QUEUE_A) $(DRAWN_QUEUE_B)
SIDE_BY_SIDE := $(shell [ $(CORES) -ge 6 ] && echo yes)
LANE_JOBS := $(CORES)
QUEUE_JOBS := $(if $(SIDE_BY_SIDE),2,$(CORES))

define drawn_queue
for config in $(1); do \
  echo "== signoff run signoff/$$config.toml -j $(QUEUE_JOBS) --release"; \
  signoff run signoff/$$config.toml -j $(QUEUE_JOBS) --release || failed=1; \
done; exit $$failed
endef

test: netlists venv layouts
	$(PYTHON) -m pytest -q tests
	$(PYTHON) channel/fit.py
	@echo "== signoff/pending"
	@cat signoff/pending
	@mkdir -p build
	@echo "$(CORES) cores: tyrvik on $(LANE_JOBS), the drawn blocks' configurations on $(QUEUE_JOBS)$(if $(SIDE_BY_SIDE), in two queues beside it, before it)"
	@if [ -n "$(SIDE_BY_SIDE)" ]; then \
	  signoff run signoff/tyrvik.toml -j $(LANE_JOBS) --release > build/tyrvik.run.log 2>&1 & tyrvik=$$!; \
	  echo "signoff run signoff/tyrvik.toml -j $(LANE_JOBS) --release (output in build/tyrvik.run.log)"; \
	  (failed=0; $(call drawn_queue,$(DRAWN_QUEUE_A))) > build/drawn_a.run.log 2>&1 & queue_a=$$!; \
	  (failed=0; $(call drawn_queue,$(DRAWN_QUEUE_B))) > build/drawn_b.run.log 2>&1 & queue_b=$$!; \
	  wait $$queue_a; status_a=$$?; cat build/drawn_a.run.log; \
	  wait $$queue_b; status_b=$$?; cat build/drawn_b.run.log; \
	  wait $$tyrvik; status=$$?; \
	else \
	  (failed=0; $(call drawn_queue,$(DRAWN_QUEUE_A) $(DRAWN_QUEUE_B))); status_a=$$?; status_b=0; \
	  signoff run signoff/tyrvik.toml -j $(LANE_JOBS) --release > build/tyrvik.run.log 2>&1; status=$$?; \
	fi; \
	echo "== signoff run signoff/tyrvik.toml -j $(LANE_JOBS) --release"; cat build/tyrvik.run.log; \
	exit $$(( status_a || status_b || status ))

# Budget at tt from the channel fit, the model bench and the frontend bench's ten samples.
# Each bench runs once, when its output is missing; make clean or delete it to rerun.
# JOBS=N limits signoff to N cores.
MODEL_TT := build/signoff/tyrvik.sim.model/spec/model/tt/command.log
FRONTEND_TT := build/signoff/tyrvik.sim.frontend/spec/values.csv
CHANNEL_FIT := build/budget/channel_fit.txt
BENCH_INPUTS := $(NETLISTS) build/venv/.done build/layout/ff_retime.gds $(DIVIDER_GDS) $(CLOCK_GDS) $(CK_TERM_EXTRACTED) $(RX_GDS) $(RX_TERM_EXTRACTED)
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

# Say what will run before the benches start, since make prints nothing while they run
missing = $(filter-out $(wildcard $(1)),$(1))
MODEL_NOTE := the model bench at tt
FRONTEND_NOTE := the frontend bench at tt with ten samples

BUDGET_RUNS := $(if $(call missing,$(MODEL_TT)),model)$(if $(call missing,$(FRONTEND_TT)),frontend)
BUDGET_NOTE_model := runs $(MODEL_NOTE) first, because its output is missing. It takes
BUDGET_NOTE_frontend := runs $(FRONTEND_NOTE) first, because its output is missing. It takes
BUDGET_NOTE_modelfrontend := runs $(MODEL_NOTE) and $(FRONTEND_NOTE) first, because their output is missing. Each takes

ifneq ($(filter budget,$(MAKECMDGOALS)),)
ifneq ($(BUDGET_RUNS),)
$(info make budget: $(BUDGET_NOTE_$(BUDGET_RUNS)) a few minutes on a quiet machine, and the channel fit and the budget a few seconds.)
else
$(info make budget: the model and frontend benches have run at tt, so only the channel fit and the budget run, in a few seconds.)
endif
endif

budget: $(MODEL_TT) $(FRONTEND_TT) $(CHANNEL_FIT) venv
	$(PYTHON) scripts/budget.py --channel $(CHANNEL_FIT)

ifneq ($(filter bathtub,$(MAKECMDGOALS)),)
ifneq ($(call missing,$(MODEL_TT)),)
$(info make bathtub: runs $(MODEL_NOTE) first, because its output is missing, which takes a few minutes on a quiet machine.)
endif
endif

# Bathtub of the model at tt
bathtub: $(MODEL_TT) venv
	@[ -f $(<D)/bathtub.csv ] || { echo "make bathtub: no $(<D)/bathtub.csv; the model run is older than its bathtub, delete $< and rerun" >&2; exit 1; }
	$(PYTHON) scripts/plot_bathtub.py $(<D)/bathtub.csv doc/plots/bathtub_tt.png

# Bits, crossings and printed figures of two runs of the same benches,
# BEFORE and AFTER, each a folder that signoff sim --out wrote
solver-compare: venv
	@[ -n "$(BEFORE)" ] && [ -n "$(AFTER)" ] || { echo "make solver-compare: give BEFORE=FOLDER AFTER=FOLDER, two signoff run folders" >&2; exit 1; }
	$(PYTHON) scripts/solver_compare.py $(BEFORE) $(AFTER)

# Static power of each CML block at the four corners
POWER := build/signoff/tyrvik.sim.power/spec/power/tt/command.log

# A power run that fails leaves its log, and the datasheet says where it stopped
power $(POWER): | $(BENCH_INPUTS)
	signoff sim signoff/tyrvik.toml power --corner tt,ss_hot,ss_cold,ff_cold $(SIGNOFF_JOBS) || [ -f $(POWER) ]

# Datasheet from the last sign-off run; a missing run is made first.
# A run that fails still leaves its report, and the datasheet prints its verdict.
REPORTS := build/signoff/tyrvik/report.json $(DRAWN_CONFIGS:%=build/signoff/%/report.json)

$(REPORTS) &: | $(BENCH_INPUTS)
	@for config in $(DRAWN_CONFIGS); do \
	  signoff run signoff/$$config.toml || [ -f build/signoff/$$config/report.json ] || exit 1; \
	done
	signoff run signoff/tyrvik.toml || [ -f build/signoff/tyrvik/report.json ]

ifneq ($(filter datasheet,$(MAKECMDGOALS)),)
ifneq ($(call missing,$(REPORTS)),)
$(info make datasheet: runs the sign-off configurations first, because build/signoff holds no report of some of them, which takes about an hour on 8 cores.)
endif
ifneq ($(call missing,$(POWER)),)
$(info make datasheet: runs the power bench at the four corners first, because its output is missing, and signoff allows it 45 minutes a corner.)
endif
ifeq ($(call missing,$(REPORTS) $(POWER)),)
$(info make datasheet: the sign-off reports and the power bench's output are there, so only the datasheet is written, in a few seconds.)
endif
endif

# RUN="CI on a clean clone of abc1234" names the run in the datasheet
datasheet: $(REPORTS) $(POWER) venv
	$(PYTHON) scripts/datasheet.py $(if $(RUN),--run "$(RUN)")
