# ocarectifier
PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
VLNGGEN ?= $(shell ngspice_share=$$(dirname $$(command -v ngspice))/../share/ngspice; echo $$ngspice_share/scripts/vlnggen)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all setup build test pytest signoff demo cases clean layout pex plot

all: build

# Install the Python packages that the measurements import
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# Check that the measurement package loads and the configurations read
build:
	@echo "build: checking the measurement package"
	PYTHONPATH=python $(PYTHON) -c "import ocarect.post, ocarect.stress"
	@for config in $(CONFIGS); do echo "build: validating $$config"; signoff validate $$config || exit 1; done

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# Run every sign-off configuration, whole
signoff:
	@status=0; for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config || status=1; done; exit $$status

# Draw the power stage; PYTHON_EXE must have the klayout module
layout: build/gds/power_stage.gds

build/gds/power_stage.gds: layout/power_stage.py spice/power_stage.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/power_stage.py

# Extract the power stage and merge each device's fingers into one instance
pex: build/pex/power_stage.spice

build/pex/power_stage.spice: build/gds/power_stage.gds layout/merge_fingers.py signoff/power_stage.toml
	signoff extract -D merged= signoff/power_stage.toml power_stage
	@mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py build/extracted/power_stage.spice $@

# Picture of the power stage layout for the design notes
plot: doc/power_stage_layout.png

doc/power_stage_layout.png: build/gds/power_stage.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/gds/power_stage.gds $@

test: build pytest layout pex logic-cosim logic-flow signoff

# Whole circuit at the typical corner, 3.3 V amplitude and 10 mA
# signoff sim also judges rows of other conditions and then ends with an error, so its exit is ignored and
# ocarect.demo prints only the figures and the rows that apply here. It fails on a missing figure or such a row missed.
DEMO_AT := amp=3.3 iload=10e-3
demo: setup layout pex logic-cosim
	@mkdir -p build
	@echo "demo: reg at $(CORNER), $(DEMO_AT), about two minutes; signoff sim writes build/demo.log"
	@signoff sim signoff/ocarectifier.toml reg --corner $(CORNER) $(addprefix --at ,$(DEMO_AT)) --samples 0 --out build/demo > build/demo.log 2>&1 || true
	@PYTHONPATH=python $(PYTHON) -m ocarect.demo signoff/ocarectifier.toml reg build/demo.log --corner $(CORNER) \
		$(addprefix --at ,$(DEMO_AT)) --figure vout_v --figure eff_pct --figure pctrl_uw

# Regenerate the synthetic waveforms of tests/cases
cases:
	$(PYTHON) tests/cases/make_cases.py

# Control logic: Icarus benches, the stock flow, and the gating netlist of the decks
.PHONY: logic-sim logic-flow logic-gate logic-cosim cell-delays
logic-sim:
	bash logic/sim.sh

logic-flow:
	bash logic/flow.sh

# Regenerate spice/ocarect_gate.spice from the last run of logic-flow
logic-gate:
	$(PYTHON) logic/gate_netlist.py build/orfs/results/ihp-sg13g2/ocarect_ctrl/base/6_final.v spice/ocarect_gate.spice

# Compile the sequential part with Verilator for the d_cosim instance of the top level. ngspice's vlnggen takes
# sources named .v and builds in the current folder, so it runs on copies in a folder of its own. The library is
# renamed into place, because a running ngspice that has it mapped crashes when it is overwritten.
logic-cosim: build/logic/ocarect_seq_cosim.so

build/logic/ocarect_seq_cosim.so: logic/ocarect_seq_cosim.sv rtl/ocarect_seq.sv
	@rm -rf build/logic/cosim && mkdir -p build/logic/cosim
	cp logic/ocarect_seq_cosim.sv build/logic/cosim/ocarect_seq_cosim.v
	cp rtl/ocarect_seq.sv build/logic/cosim/ocarect_seq.v
	cd build/logic/cosim && ngspice -b $(VLNGGEN) -- --top-module ocarect_seq_cosim ocarect_seq_cosim.v ocarect_seq.v > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	@test -s build/logic/cosim/ocarect_seq_cosim.so || { tail -20 build/logic/cosim/vlnggen.log; echo "logic-cosim: vlnggen built no library"; exit 1; }
	cp build/logic/cosim/ocarect_seq_cosim.so $@.new && mv $@.new $@

# Measure the kit flop and buffer delays that the cosimulation bridges use
cell-delays:
	bash logic/cell_delays.sh

clean:
	rm -rf build spec

# Run every block bench once at the crossing corners, outside CI
.PHONY: crossings
crossings:
	$(PYTHON) crossings/run.py

# Datasheet runs at tt on the drawn power stage, outside CI: curves over load and amplitude, the loss split at
# 3.3 V and 10 mA, and the load step at 3.0 V as in CI. Each writes its table or figures under build/curves.
.PHONY: curves losses step plots
curves: build/pex/power_stage.spice build/logic/ocarect_seq_cosim.so
	$(PYTHON) curves/run.py curves

losses: build/pex/power_stage.spice build/logic/ocarect_seq_cosim.so
	$(PYTHON) curves/run.py losses

step: build/pex/power_stage.spice build/logic/ocarect_seq_cosim.so
	$(PYTHON) curves/run.py step

# The model benches at tt, kept under build/model for the plots
.PHONY: model-runs
model-runs: build/pex/power_stage.spice build/logic/ocarect_seq_cosim.so
	$(PYTHON) curves/run.py model

# Datasheet plots from the runs above, written into doc/
plots:
	$(PYTHON) doc/plots.py

# Long whole-circuit records at tt, ss_cold and ff_hot, outside CI (about eight hours of CPU, three at a time).
# Each run leaves its folder under build/records and the table build/records/records.md.
.PHONY: records
records: build/pex/power_stage.spice build/logic/ocarect_seq_cosim.so
	$(PYTHON) records/run.py
