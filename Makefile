# fujclk

PYTHON ?= python3
CONFIG := signoff/fujclk.toml
CORNER ?= tt_1v80_27C
SIM := build/signoff/fujclk.sim

.PHONY: setup test pytest signoff loop loop-whole vco power gate tables clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# the tests: Python measurements, then the whole sign-off
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# closed loop on transistors at one corner, with its lock plot
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/$(CORNER)/lock.csv doc/lock_transient.png \
		"loop bench, $(CORNER): fitted oscillator, schematic pump and filter"

# the whole transistor deck settling, about two hours of CPU at typical with Sparse 1.3
loop-whole: setup
	signoff sim $(CONFIG) loop_whole --corner $(CORNER)
	$(PYTHON) tools/plot_lock.py $(SIM).loop_whole/spec/loop_whole/$(CORNER)/lock.csv doc/lock_transient_whole.png \
		"loop_whole bench, $(CORNER): whole schematic"

# oscillator bands at one corner, with its tuning plot
vco: setup
	signoff sim $(CONFIG) vco --corner $(CORNER)
	$(PYTHON) tools/plot_tuning.py $(SIM).vco/spec/vco/$(CORNER)/tuning.csv --out doc/tuning_curves.png \
		--title "$(CORNER), vco bench, schematic"

power: setup
	signoff sim $(CONFIG) power --corner tt_1v80_27C

gate: setup
	signoff sim $(CONFIG) gate --corner $(CORNER)

# sizing tables from the kit's models
tables:
	$(PYTHON) tools/sizing_tables.py

clean:
	rm -rf build
