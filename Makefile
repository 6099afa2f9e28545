# Capvane build and benches
CONFIG := signoff/capvane.toml
CORNER ?= tt
PYTHON ?= python3
export PYTHONDONTWRITEBYTECODE := 1

BENCHES := loop line pump pairing regoffset falselock window model compare logic spacing interp pfd earlylate

.PHONY: setup check-cells test lock $(BENCHES) signoff plots clean

setup: build/.setup

build/.setup: requirements.txt tools/setup.sh
	bash tools/setup.sh
	mkdir -p build && touch $@

# Every cell must parse and simulate on its own.
check-cells: setup
	$(PYTHON) tools/check_cells.py

test: setup check-cells
	$(PYTHON) -m pytest -q tests

# Typical lock at 4 GHz on transistors
lock: setup
	signoff sim $(CONFIG) loop --corner tt

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

# Tuning curves and the lock transient at tt, from fresh runs of the line and loop benches
plots: setup
	$(PYTHON) tools/plot_tuning.py
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/capvane.sim.loop/spec/loop/tt_fin_ghz_4.0

# Each block's shortest bench at the crossed corners, recorded in doc/crossings.csv and the README
.PHONY: crossings
crossings: setup
	$(PYTHON) tools/sweep.py crossings $(SWEEP)

# Every bench at every corner with doubled wire loads, against the whole sign-off run
.PHONY: wires
wires: setup
	$(PYTHON) tools/sweep.py wires $(SWEEP)

clean:
	rm -rf build
