PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/harcc6.toml
export PDK ?= ihp-sg13g2

.PHONY: all deps netlist lint test loop bringup bench vco duty logic model crossings drift signoff pending clean

all: netlist lint

netlist: build/netlist/check.log

build/netlist/check.log: blocks/*.sp sim/netlist_check.py
	mkdir -p build/netlist
	$(PYTHON) sim/netlist_check.py --folder build/netlist > $@.tmp && mv $@.tmp $@
	cat $@

# the python packages that the benches, plots and tests import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

lint:
	bash tests/logic/lint.sh

test: deps
	$(PYTHON) -m pytest -q tests

loop: deps
	$(PYTHON) sim/runbench.py --command "$(PYTHON) benches/corner.py loop" --corner $(CORNER) --folder build/loop/$(CORNER)
	$(PYTHON) plots/lock_transient.py build/loop/$(CORNER) doc/plots/lock_transient.png

bringup:
	$(PYTHON) benches/bringup.py --corner $(CORNER)

bench:
	$(PYTHON) sim/runbench.py $(DECK) --corner $(CORNER)

vco: deps
	$(PYTHON) sim/runbench.py --command "python3 benches/vco.py" --corner $(CORNER) --folder build/bench/vco/$(CORNER)

duty:
	$(PYTHON) sim/runbench.py --command "python3 benches/duty.py" --corner $(CORNER) --folder build/bench/duty/$(CORNER)

logic:
	$(PYTHON) tests/logic/logic_bench.py --folder build/logic/bench
	$(PYTHON) tests/logic/reset_test.py build/logic/reset

model: deps
	$(PYTHON) sim/runbench.py --command "$(PYTHON) benches/model_bench.py" --corner $(CORNER) --folder build/model/$(CORNER)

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
