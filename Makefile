# ============================================================================
# Makefile : elementring build, benches and tests
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/pll.toml
CORNER  ?= tt
RUNS    := build/signoff

.PHONY: all setup build rtl unit signoff pending-before pending-after test pump pump-images \
        loop loop-images band-drift vco vco-images model design layout extract layout-image clean

all: build

# ---- python packages ----
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# ---- build from source ----
build: rtl extract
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

# The element's own configuration runs first: its layout is the one the loop simulates.
signoff: build
	signoff run signoff/ring_element.toml
	signoff run $(CONFIG)

test: pending-before build unit signoff pending-after

# ---- main job: the whole loop on transistors at one corner ----
# The bench writes a line with each run's CPU time as the run ends; tail shows them.
LOOP_OUT ?= $(RUNS)/loop.sim.loop_full
LOOP_DIR  = $(LOOP_OUT)/spec/loop_full/$(CORNER)

loop: setup build
	signoff sim benches/loop/loop.toml loop_full --corner $(CORNER) --out $(LOOP_OUT) & pid=$$!; \
	  sleep 5; tail -n +1 -F --pid=$$pid $(LOOP_DIR)/command.log 2>/dev/null; wait $$pid
	@echo "plot: $(LOOP_DIR)/lock_transient.png"

loop-images:
	@test -s $(LOOP_DIR)/lock_transient.png || { echo "no $(LOOP_DIR)/lock_transient.png: run make loop first"; exit 1; }
	mkdir -p doc/img
	cp $(LOOP_DIR)/lock_transient.png doc/img/lock_full_$(CORNER).png

# ---- frequency drift after a band switch (outside CI, about 15 CPU-minutes) ----
band-drift: build
	signoff sim benches/oscillator/oscillator.toml band_drift --corner $(CORNER) \
	  --out build/signoff/band_drift_$(CORNER)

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

# ---- ring element layout ----
# Magic writes the kit's devices into build/layout, which starts empty each time.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/devices.tcl > devices.log 2>&1
	@test -s build/layout/devices.gds || { tail -20 build/layout/devices.log; exit 1; }
	$(PYTHON) layout/ring_element.py

# The benches simulate Magic's extraction with its parallel fingers merged.
extract: layout
	signoff extract layout/extract.toml ring_element
	$(PYTHON) layout/merge_fingers.py build/extracted/ring_element.spice build/layout/ring_element_merged.spice

layout-image:
	mkdir -p doc/img
	$${PYTHON_EXE:-python3} layout/image.py build/gds/ring_element.gds doc/img/ring_element_layout.png

# ---- pump: transfer in lock at the three corners, from the last pump runs ----
PUMP_DIR := $(RUNS)/pll.sim.pump/spec/pump

pump: build
	signoff sim $(CONFIG) pump --corner tt,ss,ff --samples 0 -j 3

pump-images:
	mkdir -p doc/img
	$(PYTHON) -m elementring.pumpbench --plot $(PUMP_DIR)/tt/pump.json $(PUMP_DIR)/ss/pump.json \
	  $(PUMP_DIR)/ff/pump.json --out doc/img/pump_transfer.png

# ---- crossings: each block's shortest bench at the crossings ----
# Not part of CI. Every run gets its own folder under build/crossings, with
# its printout (.log), exit code (.rc) and CPU seconds (.time) beside it.
CROSSINGS        := ss_cold ff_hot_low ff_rc_high ss_rc_low
CROSSING_BENCHES ?= vco phases spur div_tran element div_fmax bias monitor pump model
# KEEP=--keep keeps the other benches' lines of the earlier table
KEEP             ?=
CROSSING_DIR     := build/crossings
CROSSING_CORES   ?= 2
CROSSING_CSV     ?= doc/crossings.csv
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(CROSSING_DIR)/$(crossing)/$(bench).rc))

crossing_config = $(if $(filter element,$(1)),benches/crossings/element.toml,benches/crossings/crossings.toml)

.PHONY: crossings

# A run that fails leaves its exit code for the collector, which records it.
crossings:
	rm -rf $(CROSSING_DIR)
	$(MAKE) --no-print-directory -j $(CROSSING_CORES) $(CROSSING_RUNS)
	$(PYTHON) -m elementring.crossings --runs $(CROSSING_DIR) --crossings "$(CROSSINGS)" \
	  --benches "$(CROSSING_BENCHES)" --out $(CROSSING_CSV) $(KEEP)

$(CROSSING_DIR)/%.rc:
	@mkdir -p $(@D)
	/usr/bin/time -f "%U %S %e" -o $(CROSSING_DIR)/$*.time \
	  signoff sim $(call crossing_config,$(*F)) $(*F) --corner $(*D) --samples 0 -j 1 \
	  --out $(CROSSING_DIR)/$* > $(CROSSING_DIR)/$*.log 2>&1; echo $$? > $@

# ---- logic: stock OpenROAD flow on sky130hd ----
.PHONY: flow flow-image

flow:
	$(PYTHON) -m elementring.flow

flow-image:
	@test -s build/flow/logic_routed.png || { echo "no build/flow/logic_routed.png: run make flow first"; exit 1; }
	mkdir -p doc/img
	cp build/flow/logic_routed.png doc/img/logic_routed.png

# ---- monitor: the logic's reading on transistor decisions ----
MONITOR_DIR := $(RUNS)/pll.sim.monitor/spec/monitor/$(CORNER)

.PHONY: monitor monitor-images

monitor:
	signoff sim $(CONFIG) monitor --corner $(CORNER) --samples 0 -j 1

monitor-images:
	@test -s $(MONITOR_DIR)/monitor_transfer.png || { echo "no $(MONITOR_DIR)/monitor_transfer.png: run make monitor first"; exit 1; }
	mkdir -p doc/img
	cp $(MONITOR_DIR)/monitor_transfer.png doc/img/monitor_transfer.png

clean:
	rm -rf build
