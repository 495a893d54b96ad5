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

.PHONY: all sim test tools rtl layout picture crossings crossing-runs model-sweep clean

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

CROSSINGS        := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' crossings/crossings.toml)
CROSSING_BENCHES := trim bias_startup buffer_loop stability dropout load_step psrr latch_residual startup regulation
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
