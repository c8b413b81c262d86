# ============================================================================
# Makefile : elementring build, benches and tests
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/pll.toml
CORNER  ?= tt

.PHONY: all build unit signoff pending test loop vco clean

all: build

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

# ---- main job: the loop on transistors at one corner ----
loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)
	cp build/signoff/pll.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/img/lock_transient_$(CORNER).png

vco: build
	signoff sim $(CONFIG) vco --corner $(CORNER)

clean:
	rm -rf build
