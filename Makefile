PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/harcc6.toml
export PDK ?= ihp-sg13g2

.PHONY: all netlist test loop bringup bench vco duty signoff pending clean

all: netlist

netlist: build/netlist/check.log

build/netlist/check.log: blocks/*.sp model/netlist_check.py
	mkdir -p build/netlist
	$(PYTHON) model/netlist_check.py --folder build/netlist > $@.tmp && mv $@.tmp $@
	cat $@

test:
	$(PYTHON) -m pytest -q tests

loop:
	$(PYTHON) model/runbench.py --command "$(PYTHON) model/corner.py loop" --corner $(CORNER) --folder build/loop/$(CORNER)
	$(PYTHON) model/plot_lock.py build/loop/$(CORNER) doc/plots/lock_transient.png

bringup:
	$(PYTHON) model/bringup.py --corner $(CORNER)

bench:
	$(PYTHON) model/runbench.py $(DECK) --corner $(CORNER)

vco:
	$(PYTHON) model/runbench.py --command "python3 benches/vco.py" --corner $(CORNER) --folder build/bench/vco/$(CORNER)

duty:
	$(PYTHON) model/runbench.py benches/duty.sp --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
