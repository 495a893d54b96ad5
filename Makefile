# ----------------------------------------------------------------------------
# Makefile  Donbia build, simulation and sign-off
# ----------------------------------------------------------------------------

SIGNOFF  ?= signoff
NGSPICE  ?= ngspice
IVERILOG ?= iverilog
PYTHON   ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP      := build/ldo_ctrl.vvp
RTL      := rtl/ldo_ctrl_cosim.sv rtl/ldo_ctrl.sv
GDS      := build/core.gds
FLOW_DIR := build/flow
FLOW_GDS := $(FLOW_DIR)/results/sky130hd/ldo_ctrl/base/6_final.gds

.PHONY: all sim test tools rtl layout picture flow controller-picture crossings crossing-runs buffer-table plots datasheet-table model-sweep clean

all: rtl layout

# ============================================================================
# Tool checks
# ============================================================================

tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the sky130A kit is needed)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: no sky130A kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@command -v $(NGSPICE) >/dev/null || { echo "error: ngspice is not installed"; exit 1; }
	@command -v $(IVERILOG) >/dev/null || { echo "error: Icarus Verilog (iverilog) is not installed"; exit 1; }
	@command -v vvp >/dev/null || { echo "error: Icarus Verilog (vvp) is not installed"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || { echo "error: $(PYTHON) has no klayout module (set PYTHON_EXE)"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "error: FLOW_HOME is not set to the OpenROAD flow (its flow folder)"; exit 1; }
	@command -v python3 >/dev/null || { echo "error: python3 is not installed (it reads the flow reports)"; exit 1; }
	@python3 -c "import numpy" 2>/dev/null || { echo "error: python3 has no numpy (the model's parameter fit needs it)"; exit 1; }

# ============================================================================
# Controller for d_cosim
# ============================================================================

rtl: tools $(VVP)

$(VVP): $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# ============================================================================
# Core layout
# ============================================================================

layout: tools $(GDS)

$(GDS): layout/core.py
	@mkdir -p build
	$(PYTHON) layout/core.py $@

picture: doc/core_layout.png

doc/core_layout.png: $(GDS) layout/render.py
	$(PYTHON) layout/render.py $(GDS) $@

# ============================================================================
# Controller through the OpenROAD flow
# ============================================================================

flow: tools
	sh flow/run.sh $(FLOW_DIR)

$(FLOW_GDS): rtl/ldo_ctrl.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/pad_ties.tcl
	sh flow/run.sh $(FLOW_DIR)

controller-picture: doc/controller_layout.png

doc/controller_layout.png: $(FLOW_GDS) layout/render.py
	$(PYTHON) layout/render.py $(FLOW_GDS) $@ 800 800

# ============================================================================
# Whole regulator at typical
# ============================================================================

sim: rtl layout
	$(SIGNOFF) sim signoff/donbia.toml startup --corner tt
	$(SIGNOFF) sim signoff/donbia.toml regulation --corner tt

# ============================================================================
# Sign-off of every configuration
# ============================================================================

test: rtl layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ============================================================================
# Crossings of the specified ranges, outside CI
# ============================================================================
# Each block's shortest bench runs once at every corner of
# crossings/crossings.toml, and doc/crossings.md is written from the runs.
# Every run has one ngspice at a time, so CROSSING_JOBS caps the total.

CROSSINGS        := $(shell awk -F '"' '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && /^name/ { print $$2 }' crossings/crossings.toml)
CROSSING_BENCHES := trim bias_startup buffer_loop stability dropout load_step psrr latch_residual startup regulation cb_switch
CROSSING_JOBS    ?= 2
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)/$(corner).log))

crossings: rtl layout
	rm -rf build/crossings
	mkdir -p build/crossings
	-git describe --always --dirty > build/crossings/commit
	$(MAKE) --no-print-directory -j $(CROSSING_JOBS) crossing-runs
	$(PYTHON) crossings/record.py build/crossings $(CROSSING_BENCHES) > doc/crossings.md

crossing-runs: $(CROSSING_RUNS)

# A failed run is kept in the record, so its exit status is ignored here.
build/crossings/%.log:
	@mkdir -p $(@D)
	@echo "== $(SIGNOFF) sim crossings/crossings.toml $(patsubst %/,%,$(dir $*)) --corner $(notdir $*)"
	-@$(SIGNOFF) sim crossings/crossings.toml $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) -j 1 \
	  --out build/crossings/$* > $@ 2>&1

# ============================================================================
# Buffer headroom table, outside CI
# ============================================================================
# buffer_table at 1.5 V and each sign-off corner, for the gate-side table
# in the buffer's comments.

BUFFER_TABLE_CORNERS := tt ss_cold ss_hot ff_hot
BUFFER_TABLE_JOBS    ?= 2

buffer-table: tools
	rm -rf build/buffer_table
	mkdir -p build/buffer_table
	-git describe --always --dirty > build/buffer_table/commit
	$(MAKE) --no-print-directory -j $(BUFFER_TABLE_JOBS) \
	  $(foreach corner,$(BUFFER_TABLE_CORNERS),build/buffer_table/$(corner).log)

build/buffer_table/%.log:
	@mkdir -p $(@D)
	$(SIGNOFF) sim crossings/crossings.toml buffer_table --corner $* --at vdd=1.5 -j 1 \
	  --out build/buffer_table/$* > $@ 2>&1

# ============================================================================
# Datasheet curves and characteristics, outside CI
# ============================================================================
# make plots runs its own benches under PLOT_RUNS and draws doc/curve_*.png
# with doc/plots/runs.md. MODEL_STEP names a model load-step file (time,
# VOUT) to draw over the transistors' step, and PLOT_FLAGS=--replot draws
# again from the runs already made. make datasheet-table fills the
# characteristics of doc/datasheet.md from the signoff folder SIGNOFF_RUN.

VENV        := build/venv
PLOT_RUNS   ?= build/plots
PLOT_JOBS   ?= 2
PLOT_FLAGS  ?=
MODEL_STEP  ?=
SIGNOFF_RUN ?= build/signoff

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib numpy

plots: rtl layout $(VENV)/bin/python
	$(VENV)/bin/python doc/plots/plots.py --runs $(PLOT_RUNS) --jobs $(PLOT_JOBS) $(PLOT_FLAGS) \
	  $(if $(MODEL_STEP),--model-step $(MODEL_STEP))

datasheet-table:
	$(PYTHON) doc/characteristics.py $(SIGNOFF_RUN)

# ============================================================================
# Model sweeps, outside CI
# ============================================================================
# The model's error over input and load and its calibration over injected
# offsets, at tt. doc/model_records.md is written from the run, failures
# included, so the run's exit status is ignored here.

model-sweep: tools
	rm -rf build/model_sweep
	mkdir -p build/model_sweep
	-git describe --always --dirty > build/model_sweep/commit
	-$(SIGNOFF) sim model/sweep.toml model_sweep --corner tt -j 1 --out build/model_sweep/run > build/model_sweep/run.log 2>&1
	$(PYTHON) benches/model_record.py build/model_sweep > doc/model_records.md

clean:
	rm -rf build
