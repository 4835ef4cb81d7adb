PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/harcc6.toml
export PDK ?= ihp-sg13g2

.PHONY: all netlist lint test loop bringup bench vco duty logic model crossings drift signoff pending clean

all: netlist lint

netlist: build/netlist/check.log

build/netlist/check.log: blocks/*.sp sim/netlist_check.py
	mkdir -p build/netlist
	$(PYTHON) sim/netlist_check.py --folder build/netlist > $@.tmp && mv $@.tmp $@
	cat $@

lint:
	bash tests/logic/lint.sh

test:
	$(PYTHON) -m pytest -q tests

loop:
	$(PYTHON) sim/runbench.py --command "$(PYTHON) model/corner.py loop" --corner $(CORNER) --folder build/loop/$(CORNER)
	$(PYTHON) sim/plot_lock.py build/loop/$(CORNER) doc/plots/lock_transient.png

bringup:
	$(PYTHON) model/bringup.py --corner $(CORNER)

bench:
	$(PYTHON) sim/runbench.py $(DECK) --corner $(CORNER)

vco:
	$(PYTHON) sim/runbench.py --command "python3 benches/vco.py" --corner $(CORNER) --folder build/bench/vco/$(CORNER)

duty:
	$(PYTHON) sim/runbench.py benches/duty.sp --corner $(CORNER)

logic:
	$(PYTHON) tests/logic/logic_bench.py --folder build/logic/bench
	$(PYTHON) tests/logic/reset_test.py build/logic/reset

model:
	$(PYTHON) sim/runbench.py --command "$(PYTHON) model/corner.py model" --corner $(CORNER) --folder build/model/$(CORNER)

crossings:
	$(PYTHON) sim/crossings.py --jobs 4

drift:
	$(PYTHON) benches/drift.py --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
