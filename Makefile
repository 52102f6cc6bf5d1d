# Cedova

PYTHON := .venv/bin/python
VENV_PATH := PATH=$(CURDIR)/.venv/bin:$$PATH
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Keep numpy's BLAS on one thread: its spinning threads stalled the link tests for minutes on a
# loaded machine, while one thread runs the whole suite in about a minute.
export OPENBLAS_NUM_THREADS := 1
LANE_RUN := build/signoff/cedova.sim.lane/spec/lane/typical

.PHONY: all venv build test pytest signoff lane eye channel char gds layout layout-png flow flow-png

all: test

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# regenerate the channel netlists and fail if they differ from those committed
build: venv
	$(PYTHON) model/channel.py write
	git diff --exit-code benches/channel_long.sp benches/channel_short.sp

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(VENV_PATH) signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: build pytest signoff

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# output stage GDS, into build/ only
gds:
	$(MAGIC) layout/output_stage.tcl build/gds

# Merge the extracted fingers of each leg switch, which the lane otherwise simulates as 325
# devices a stage instead of 66.
layout: venv gds
	signoff extract signoff/output_stage.toml output_stage
	$(PYTHON) layout/merge_fingers.py build/extracted/output_stage.spice build/extracted/output_stage_fingers.spice

# pull-down of that GDS at code 18 at typical, from the project's own extraction, judged against
# the driver impedance window
.PHONY: stage-impedance
stage-impedance: venv gds
	$(PYTHON) layout/stage_impedance.py

# the committed layout plot, from that GDS
layout-png: gds
	klayout -b -r layout/gds_png.py -rd gds=build/gds/output_stage.gds -rd png=doc/output_stage_layout.png \
	  -rd layers="64/20 65/20 66/20 66/44 67/20 67/44 68/20 68/44 69/20 69/44 70/20 70/44 71/20 86/20" \
	  -rd width=1600 -rd height=420 -rd grid=true

# the slice logic through the OpenROAD flow, into build/flow (about 16 CPU minutes on 2 cores)
flow:
	python3 flow/flow.py

# the committed plot of the routed logic, from the flow's GDS
flow-png:
	klayout -b -r layout/gds_png.py -rd gds=build/flow/results/sky130hd/dq_logic/base/6_final.gds -rd png=doc/logic_layout.png \
	  -rd layers="67/20 68/20 69/20 70/20 71/20 72/20" -rd width=800 -rd height=800 -rd grid=false

lane: venv layout
	$(VENV_PATH) signoff sim signoff/cedova.toml lane --corner typical

eye: venv
	$(PYTHON) model/plots.py eye $(LANE_RUN) build/eye_typical.png

channel: venv
	$(PYTHON) model/channel.py write
	$(PYTHON) model/channel.py plot

char: venv
	$(PYTHON) char/gmid.py
	$(PYTHON) char/inverter.py
	$(PYTHON) char/switch.py

.PHONY: lane-timing
CORNER ?= typical

# time a 10 ns lane at one corner, with the tight reference first
lane-timing: venv
	$(PYTHON) model/lane_timing.py --corner $(CORNER) tight lane

# link model at the typical corner, and its plots from that run
MODEL_RUN := build/signoff/cedova.sim.model/spec/model/typical

.PHONY: model model-plots

model: venv layout
	$(VENV_PATH) signoff sim signoff/cedova.toml model --corner typical --samples 0

model-plots: venv
	$(PYTHON) model/model_plots.py bathtub $(MODEL_RUN) doc/bathtub.png
	$(PYTHON) model/model_plots.py training $(MODEL_RUN) doc/training_trace.png

# The datasheet's plots from one sign-off run of the slice. RUNS is a spec folder that holds the
# lane and model runs of every corner, such as a CI clone's build/signoff/cedova/spec.
RUNS ?= build/signoff/cedova/spec
LANE_RUNS ?= $(RUNS)
MODEL_RUNS ?= $(RUNS)/model
MODEL_CORNER ?= typical

.PHONY: datasheet-plots
datasheet-plots: venv
	$(PYTHON) model/plots.py eyes $(LANE_RUNS)/lane doc/eye_long.png
	$(PYTHON) model/plots.py eyes $(LANE_RUNS)/lane doc/eye_short.png short
	$(PYTHON) model/model_plots.py bathtub $(MODEL_RUNS)/$(MODEL_CORNER) doc/bathtub.png
	$(PYTHON) model/model_plots.py training $(MODEL_RUNS)/$(MODEL_CORNER) doc/training_trace.png

# Block testbenches at the crossed corners, outside CI. The configuration has no locked limits, so
# only its rows are run and the verdict is PARTIAL at best. About 4 CPU hours: the same 98 runs took
# 238 CPU minutes on commit 4f18994, most of them in the strobe delay and deserializer testbenches.
.PHONY: crossed
crossed: venv
	$(VENV_PATH) signoff run crossed/crossed.toml --only spec

# receive testbenches at the strobe high times, outside CI, PARTIAL at best (about 70 CPU minutes)
.PHONY: high-time
high-time: venv
	$(VENV_PATH) signoff run char/high_time.toml --only spec

# the logic bench's corner parameter files, from the model bench at typical, slow and fast run at
# once (6 to 7.5 CPU minutes a corner); commit tb/corners/ with model/corner_files.py
.PHONY: corners
corners: venv layout
	$(PYTHON) model/corner_files.py run
