# ============================================================================
# Makefile : elementring build, benches and tests
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/pll.toml
CORNER  ?= tt
RUNS    := build/signoff

.PHONY: all setup build rtl unit signoff pending-before pending-after test \
        loop loop-images vco vco-images model design clean

all: build

# ---- python packages ----
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# ---- build from source ----
build: rtl
	$(PYTHON) -m compileall -q elementring

rtl:
	mkdir -p build
	yosys -q -l build/rtl_synth.log -p "read_slang rtl/*.sv; synth -top pll_ctrl; stat"
	@grep -E "Number of cells|cells$$" build/rtl_synth.log | tail -1

# ---- tests ----
unit:
	$(PYTHON) -m pytest -q tests

# The list is printed by two targets, because make runs a prerequisite once only.
pending-before pending-after:
	@echo "---- signoff/pending ($@): rows, cells and faults not met or not built ----"
	@cat signoff/pending

signoff: build
	signoff run $(CONFIG)

test: pending-before build unit signoff pending-after

# ---- main job: the whole loop on transistors at one corner ----
# The bench writes a line with each run's CPU time as the run ends; tail shows them.
LOOP_DIR := $(RUNS)/design.sim.loop_full/spec/loop_full/$(CORNER)

loop: build
	signoff sim benches/design/design.toml loop_full --corner $(CORNER) & pid=$$!; \
	  sleep 5; tail -n +1 -F --pid=$$pid $(LOOP_DIR)/command.log 2>/dev/null; wait $$pid
	@echo "plot: $(LOOP_DIR)/lock_transient.png"

loop-images:
	mkdir -p doc/img
	cp $(LOOP_DIR)/lock_transient.png doc/img/lock_full_$(CORNER).png

# ---- oscillator and model benches at one corner ----
vco: build
	signoff sim $(CONFIG) vco --corner $(CORNER)

vco-images:
	mkdir -p doc/img
	cp $(RUNS)/pll.sim.vco/spec/vco/$(CORNER)/tuning.png doc/img/tuning_$(CORNER).png

model: build
	signoff sim $(CONFIG) model --corner $(CORNER)

# ---- one design bench of a block ----
design: build
	signoff sim benches/design/design.toml $(BENCH) --corner $(CORNER) -j 2

clean:
	rm -rf build
