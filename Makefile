# fujclk

PYTHON ?= python3
CONFIG := signoff/fujclk.toml
TYPICAL := tt_1v80_27C
CORNER ?= $(TYPICAL)
SIM := build/signoff/fujclk.sim
export PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CORNERS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/fujclk.limits.toml)

.DEFAULT_GOAL := help
.PHONY: help check-kit check-corner setup build test pytest signoff layout loop loop-whole vco power gate iq-budget tables clean

help:
	@echo "Targets. Those that run at CORNER take CORNER=NAME, one of $(CORNERS) ($(TYPICAL) if unset)."
	@echo "  make loop        closed loop at CORNER, its figures and doc/lock_transient.png"
	@echo "  make loop-whole  whole transistor deck settling at CORNER (over an hour of CPU)"
	@echo "  make vco         oscillator bands at CORNER and doc/tuning_curves.png"
	@echo "  make noise       phase noise estimate at CORNER and doc/phase_noise.png"
	@echo "  make model       model bench at CORNER"
	@echo "  make gate        output gate bench at CORNER"
	@echo "  make power       power in lock at tt_1v80_27C"
	@echo "  make test        build, Python tests and every signoff configuration (what CI runs)"
	@echo "  make pytest      Python tests alone"
	@echo "  make build       sequencer image and checks, model OSDI files, layouts"
	@echo "  make logic       sequencer image, reset and sequence tests, lint and synthesis check"
	@echo "  make layout      draw qdiv and outgate under build/layout"
	@echo "  make crossings   shortest bench of each block at the crossing corners (use -j3)"
	@echo "  make iq-budget   I/Q mismatch budget by device group at tt_1v80_27C, with the 20 samples"
	@echo "  make tables      sizing tables from the kit's models"
	@echo "  make setup       install the pinned Python packages"
	@echo "  make clean       remove build/"

# Check the kit and the corner before any run, because signoff stops on either with a long traceback
# or a bare usage line.
check-kit:
	$(if $(wildcard $(KIT_LIB)),,$(error no SKY130 kit under PDK_ROOT=$(PDK_ROOT) (set PDK_ROOT to the folder that holds sky130A)))

check-corner: check-kit
	$(if $(CORNER),,$(error CORNER is empty (set CORNER to one of $(CORNERS))))
	$(if $(filter $(CORNER),$(CORNERS)),,$(error no corner $(CORNER) (set CORNER to one of $(CORNERS))))

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# the tests: the logic and the model built from source, Python measurements, then the whole sign-off
test: check-kit setup build pytest signoff

build: logic model-osdi layout

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each whole
signoff:
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# drawn blocks
LAYOUTS := build/layout/qdiv.gds build/layout/outgate.gds

layout: $(LAYOUTS)

build/layout/qdiv.gds: layout/qdiv.py | setup
	$(PYTHON) layout/qdiv.py $@

build/layout/%.gds: layout/%.py layout/sky130.py blocks/%.spice | setup
	$(PYTHON) layout/$*.py $@

# closed loop at one corner, with its lock plot and figures whatever the rows' verdict
loop: check-corner setup
	status=0; signoff sim $(CONFIG) loop --corner $(CORNER) || status=$$?; \
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/$(CORNER)/lock.csv doc/lock_transient.png \
		"loop bench, $(CORNER): fitted oscillator, schematic pump and filter" || status=1; \
	grep -E '^[a-z0-9_]+ = ' $(SIM).loop/spec/loop/$(CORNER)/command.log || status=1; \
	exit $$status

# the whole transistor deck settling, about 73 minutes of CPU at typical (4380 s at commit de388e7)
loop-whole: check-corner setup
	status=0; signoff sim $(CONFIG) loop_whole --corner $(CORNER) || status=$$?; \
	$(PYTHON) tools/plot_lock.py $(SIM).loop_whole/spec/loop_whole/$(CORNER)/lock.csv \
		doc/lock_transient_whole.png "loop_whole bench, $(CORNER): whole schematic" || status=1; \
	grep -E '^[a-z0-9_]+ = ' $(SIM).loop_whole/spec/loop_whole/$(CORNER)/command.log || status=1; \
	exit $$status

# oscillator bands at one corner, with its tuning plot
vco: check-corner setup
	signoff sim $(CONFIG) vco --corner $(CORNER)
	$(PYTHON) tools/plot_tuning.py $(SIM).vco/spec/vco/$(CORNER)/tuning.csv --out doc/tuning_curves.png \
		--title "$(CORNER), vco bench, schematic"

power: check-kit setup
	signoff sim $(CONFIG) power --corner tt_1v80_27C

gate: check-corner setup
	signoff sim $(CONFIG) gate --corner $(CORNER)

# I/Q mismatch budget by device group at typical, beside the qdiv bench's fixed-seed samples
# The deck takes about 20 minutes of CPU and the samples about 10, and no row reads the deck.
# The samples' signoff run exits 1 while iq_mismatch is missed, so its status is ignored, and
# the table fails instead on any sample that printed no spacing.
IQ := build/iq_budget
KIT_MODELS := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/combined/continuous/models_fet.spice

iq-budget: setup
	@test -f $(KIT_MODELS) || { echo "error: no SKY130 kit models at $(KIT_MODELS) (set PDK_ROOT)" >&2; exit 1; }
	signoff sim $(CONFIG) iq_budget --corner tt_1v80_27C --samples 0 -j 1 --out $(IQ)/deck
	-signoff sim $(CONFIG) qdiv --corner tt_1v80_27C -j 2 --out $(IQ)/samples
	$(PYTHON) tools/iq_budget.py table $(IQ)/deck/spec/iq_budget/tt_1v80_27C --samples $(IQ)/samples/spec/qdiv

# sizing tables from the kit's models
tables: check-kit
	$(PYTHON) tools/sizing_tables.py

clean:
	rm -rf build

# logic: Icarus image for d_cosim, reset and sequence tests, lint and synthesis check
LOGIC_RTL := $(filter-out logic/fujclk_ctrl_cosim.sv,$(wildcard logic/fujclk_*.sv))

.PHONY: logic-image logic-reset logic-sequence logic-lint logic-synth logic

logic-image: build/logic/fujclk_ctrl.vvp

build/logic/fujclk_ctrl.vvp: $(LOGIC_RTL) logic/fujclk_ctrl_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -s fujclk_ctrl_cosim -o $@ $^

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -s tb_reset -o build/logic/tb_reset.vvp logic/tb_reset.sv $(LOGIC_RTL)
	vvp -n build/logic/tb_reset.vvp | tee build/logic/reset.log
	grep -q '^unknown_outputs = 0$$' build/logic/reset.log
	grep -q '^wrong_outputs = 0$$' build/logic/reset.log

logic-sequence:
	mkdir -p build/logic
	iverilog -g2012 -s tb_sequence -o build/logic/tb_sequence.vvp logic/tb_sequence.sv $(LOGIC_RTL)
	vvp -n build/logic/tb_sequence.vvp | tee build/logic/sequence.log
	grep -q '^failures = 0$$' build/logic/sequence.log

logic-lint:
	verilator --lint-only -Wall --top-module fujclk_ctrl $(LOGIC_RTL)

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(LOGIC_RTL) --top fujclk_ctrl; \
		synth -top fujclk_ctrl -flatten; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; tee -o build/logic/synth_stat.txt stat"

logic: logic-image logic-reset logic-sequence logic-lint logic-synth

# behavioural model: OSDI files for ngspice, then the model bench at one corner
MODEL_OSDI := build/model/fujclk_osc.osdi build/model/fujclk_pfdcp.osdi

.PHONY: model-osdi model

model-osdi: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# At tt_1v80_27C this also rewrites model/params/tt_1v80_27C.spice, which the logic bench reads.
model: check-corner setup model-osdi
	FUJCLK_WRITE_PARAMS=1 signoff sim $(CONFIG) model --corner $(CORNER)

# phase noise and jitter budget at one corner, an estimate, with its plot
.PHONY: noise crossings

noise: check-corner setup
	-signoff sim $(CONFIG) noise --corner $(CORNER)
	$(PYTHON) tools/plot_noise.py $(SIM).noise/spec/noise/$(CORNER)/phase_noise.csv \
		--oscillator $(SIM).noise/spec/noise/$(CORNER)/oscillator_noise.csv --out doc/phase_noise.png \
		--title "noise bench, $(CORNER), schematic, estimate"

# crossings: each block's shortest bench once at the four crossing corners, outside CI
# Use make -j3 crossings to run three at once. Each run records its status, so a missed row
# never stops the others, and the target fails only where a run did not complete.
# The drawn blocks' benches run on their extracted layouts, every other one on the schematic.
CROSSING_CORNERS := ss_1v71_m40C ff_1v71_125C ss_1v71_125C_rclow ff_1v89_m40C_rchigh
CROSSING_BENCHES := vco peak_det_check divider_check pump_check package_check spacing pulse
crossing_config = $(if $(filter spacing,$(1)),crossings/qdiv.toml --samples 0,$(if $(filter pulse,$(1)),crossings/outgate.toml,crossings/fujclk.toml --schematic))
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench)@$(corner)))

crossings: $(addprefix crossing-run-,$(CROSSING_RUNS))
	@status=0; \
	for run in $(CROSSING_RUNS); do \
		bench=$${run%@*}; corner=$${run#*@}; out=build/crossings/$$bench.$$corner; \
		echo "== $$bench at $$corner: $$(cat $$out.status), $$(cat $$out.cpu)"; \
		grep -hE '^[a-z0-9_]+ += ' $$out/spec/$$bench/$$corner/*.log 2>/dev/null; \
		grep -E '^row |^Not a sign-off' $$out.log; \
		grep -q '^complete' $$out.status || status=1; \
	done; \
	git rev-parse --short HEAD | sed 's/^/commit /'; \
	exit $$status

# run one bench at one crossing and record whether it completed
crossing-run-%: | check-kit setup layout
	@bench=$(word 1,$(subst @, ,$*)); corner=$(word 2,$(subst @, ,$*)); out=build/crossings/$$bench.$$corner; \
	mkdir -p build/crossings; \
	echo "crossings: $$bench at $$corner started"; \
	/usr/bin/time -f '%U %S %e' -o $$out.time signoff sim $(call crossing_config,$(word 1,$(subst @, ,$*))) $$bench --corner $$corner -j 1 \
		--out $$out > $$out.log 2>&1; \
	echo "$$?" > $$out.exit; \
	tail -1 $$out.time | awk '{ printf "%.0f s of CPU in %.0f s\n", $$1 + $$2, $$3 }' > $$out.cpu; \
	if grep -qE "^$$bench $$corner: [a-z0-9_]+=" $$out.log; then echo complete > $$out.status; \
	else echo "failed: $$(grep -E "^$$bench $$corner: " $$out.log || tail -1 $$out.log)" > $$out.status; fi; \
	echo "crossings: $$bench at $$corner $$(cat $$out.status), $$(cat $$out.cpu)"
