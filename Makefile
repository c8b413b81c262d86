# ============================================================================
# Makefile : elementring build, benches and tests
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/pll.toml
CORNER  ?= tt

.PHONY: all setup build unit signoff pending test loop vco design clean

all: build

# ---- python packages ----
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# ---- build from source ----
build:
	$(PYTHON) -m compileall -q elementring

# ---- tests ----
unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending: rows, cells and faults not met or not built ----"
	@cat signoff/pending

signoff: build
	signoff run $(CONFIG)

test: build pending unit signoff pending

# ---- main job: the whole loop on transistors at one corner ----
loop: build
	signoff sim benches/design/design.toml loop_full --corner $(CORNER)
	mkdir -p doc/img
	cp build/signoff/design.sim.loop_full/spec/loop_full/$(CORNER)/lock_transient.png doc/img/lock_transient_$(CORNER).png

# ---- one design bench of a block ----
design: build
	signoff sim benches/design/design.toml $(BENCH) --corner $(CORNER) -j 2

vco: build
	signoff sim $(CONFIG) vco --corner $(CORNER)
	mkdir -p doc/img
	cp build/signoff/pll.sim.vco/spec/vco/$(CORNER)/tuning.png doc/img/tuning_$(CORNER).png

clean:
	rm -rf build
