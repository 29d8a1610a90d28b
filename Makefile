# Hutquad build and checks

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STEP_RUN := build/signoff/hutquad.sim.step/spec

.PHONY: all venv test run check clean logic

all: venv

# Python environment for the measurements and tests
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

venv: $(VENV)/installed

test: venv
	$(PY) -m pytest -v tests

# Whole filter step response at tt, its plot and the result table
# Every row of the step bench is answered by its own run at tt: the plain step, the 20 MHz step and the two input
# common-mode steps run side by side, and the Where column names each run.
run: venv gds pex logic
	signoff sim signoff/hutquad.toml step --corner tt --samples 0
	$(PY) -m measure.plot_step build/step_tt.png "$(STEP_RUN)/step/tt=extracted core, tt"
	cat $(STEP_RUN)/table.md

# Drawn cells' GDS from their klayout.db scripts, built before the sign-off
DRAWN := hq_otacm hq_sc1 hq_sc2
.PHONY: gds
# The kit's PCell library writes its preprocessed modules under one fixed name in the temporary folder, so two
# builds at once (signoff builds its faults' copies in parallel) delete each other's. Each build gets its own.
gds:
	@for cell in $(DRAWN); do \
		scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
			klayout -zz -r layout/$$cell.py && rm -rf $$scratch || exit 1; \
	done

# Netlists that the filter benches simulate: each drawn cell's C-only extraction by Magic (signoff extract, on the
# cell's own configuration), with the parallel fingers of every device merged back into one instance
.PHONY: pex
pex: venv gds
	@for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell && \
			$(PY) layout/fingers.py build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

# Controller logic for the d_cosim instance in hutquad, built before the sign-off
LOGIC := build/logic
$(LOGIC)/hutquad_logic.vvp: cells/hutquad_logic.sv rtl/hq_ctrl.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -s hutquad_logic -o $@ $^

$(LOGIC)/hutquad_logic_running.vvp: benches/hutquad_logic_running.sv rtl/hq_ctrl.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -s hutquad_logic_running -o $@ $^

logic: $(LOGIC)/hutquad_logic.vvp $(LOGIC)/hutquad_logic_running.vvp

check: gds pex logic

# Build, tests, then the sign-off on every configuration
check: venv test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

# Capacitor mismatch Monte Carlo of the difference equation, recorded in runs/montecarlo.txt
.PHONY: montecarlo crossings
montecarlo: venv
	$(PY) -m measure.montecarlo --output runs/montecarlo.txt

# Each block's shortest bench at the crossings of the ranges, tabled in doc/crossings.rst
crossings: venv gds pex logic
	$(PY) runs/crossings.py

# Step at tt from the schematic and from the extracted cells, side by side in the datasheet
.PHONY: datasheet-step
datasheet-step: venv gds pex logic
	signoff sim runs/schematic.toml step --corner tt --samples 0 --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3 --out build/datasheet/schematic & \
	signoff sim signoff/hutquad.toml step --corner tt --samples 0 --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3 --out build/datasheet/extracted; \
	status=$$?; wait $$! && [ $$status -eq 0 ]
	$(PY) -m measure.plot_step doc/step_tt.png "build/datasheet/schematic/spec=schematic, tt" \
		"build/datasheet/extracted/spec=extracted cells, tt"

clean:
	rm -rf build $(VENV)

# Controller benches by hand, into build/ctrl/hand, and the routed block's picture
CTRL_FLOW := build/ctrl/hand/flow/flow/results/ihp-sg13g2/hq_ctrl/base
.PHONY: ctrl-tb ctrl-flow ctrl-layout
ctrl-tb: venv
	$(PY) benches/ctrl.py tb

ctrl-flow: venv
	$(PY) benches/ctrl.py flow

ctrl-layout: ctrl-flow
	klayout -zz -rd gds=$(CTRL_FLOW)/6_final.gds -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp \
		-rd png=doc/hq_ctrl_layout.png -r flow/hq_ctrl/layout_png.py

# Model bench at every corner, recorded in runs/model_corners.txt
.PHONY: model-corners model-response model-spectrum
model-corners: venv gds pex logic
	$(PY) runs/model_corners.py

# Model frequency response and 4096-sample spectrum at tt, from the block figures in runs/model_corners.txt
model-response: venv
	$(PY) runs/model_response.py

model-spectrum: venv
	$(PY) runs/model_spectrum.py
