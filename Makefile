# hatchpump

CORNER ?= tt
VIN ?=
TEMP ?=
ILOAD ?= 1m
SEED ?= 1
PYTHON ?= python3
CONFIG := signoff/hatchpump.toml
VVP := build/rtl/hatchpump_ctrl.vvp
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT := build/layout_gds
CORE_CELLS := ring_vco trim_dac error_amp

.PHONY: all rtl sim cal flow test signoff setup layout core model model-startup sweep-eff datasheet clean

all: rtl

# Compile the controller for d_cosim
rtl: $(VVP)

$(VVP): rtl/hatchpump_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Install the Python test runner
setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

# Run the whole converter at one corner
sim: layout
	@mkdir -p build
	@echo "converter at $(CORNER)$(if $(VIN), VIN=$(VIN))$(if $(TEMP), TEMP=$(TEMP)), ILOAD=$(ILOAD)"
	@signoff sim $(CONFIG) converter --corner $(CORNER) $(if $(VIN),--at vdd=$(VIN)) $(if $(TEMP),--at temp=$(TEMP)) --at iload=$(ILOAD) --out build/sim > build/sim.log 2>&1 || { cat build/sim.log; grep -h "^error:" build/sim/spec/converter/*/run.log; exit 1; }
	@$(PYTHON) -m hatchpump.report build/sim converter vout_mean_v ripple_pp_mv fsw_hz efficiency_pct

# Run the VIN ramp, calibration and soft start with the logic in d_cosim
# signoff draws a chosen seed only as a run of two samples beside the nominal one, so the three
# runs go in parallel and the first sample is the one reported.
cal: rtl layout
	@mkdir -p build
	@echo "start-up at $(CORNER), mismatch seed $(SEED)"
	@signoff sim $(CONFIG) startup --corner $(CORNER) --samples 2 --seed $(SEED) -j 3 --out build/cal > build/cal.log 2>&1 || { cat build/cal.log; exit 1; }
	@$(PYTHON) -m hatchpump.report build/cal startup trim_code vout_1m_v vout_1m_drift_mv_per_us level_bottom_min_v --first-sample

# Run the controller through the kit's OpenROAD flow
flow:
	@mkdir -p build
	@echo "hatchpump_ctrl through ORFS on ihp-sg13g2, slow and fast corners"
	signoff sim $(CONFIG) flow --out build/flow

# Run the project's own tests
test: setup rtl
	@echo "checking the configuration"
	signoff validate $(CONFIG)
	@echo "synthesising the controller"
	yosys -q -p "read_slang rtl/hatchpump_ctrl.sv; synth -top hatchpump_ctrl"
	@echo "running the measurement tests"
	$(PYTHON) -m pytest -q tests

# Sign off every configuration
signoff: rtl layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# Draw the controller core
# The drawn cells are compared with their schematics less the estimated wire loads, which
# the extracted capacitance replaces.
layout:
	@echo "drawing $(CORE_CELLS)"
	@mkdir -p $(LAYOUT)
	$(KLAYOUT_PYTHON) layout/core.py $(LAYOUT) $(CORE_CELLS)
	@for cell in $(CORE_CELLS); do sed '/ cparasitic /d' circuits/$$cell.spice > $(LAYOUT)/$$cell.spice; done

# Sign off each drawn cell, then rerun the converter on the extracted core
core: layout
	@for cell in $(CORE_CELLS); do echo "signoff run signoff/$$cell.toml"; signoff run signoff/$$cell.toml || exit 1; done
	@echo "converter at $(CORNER), ILOAD=$(ILOAD), on the extracted core"
	@signoff sim $(CONFIG) converter --corner $(CORNER) --at iload=$(ILOAD) --out build/layout_converter > build/layout_converter.log 2>&1 || { cat build/layout_converter.log; exit 1; }
	@for cell in $(CORE_CELLS); do grep -qs "^\* $$cell, extracted" build/layout_converter/spec/converter/*/cells.spice || { echo "make core: the converter ran $$cell from its schematic; $(CONFIG) gives it no layout"; exit 1; }; done
	@$(PYTHON) -m hatchpump.report build/layout_converter converter vout_mean_v ripple_pp_mv fsw_hz efficiency_pct

# Fit the model from block runs at each corner
# Rows that the model misses still leave a fit to report, so the report decides the status.
model: rtl layout
	@mkdir -p build
	@echo "model fit from block runs at tt, ss and ff"
	@signoff sim $(CONFIG) model --corner tt,ss,ff --samples 0 -j 2 --out build/model > build/model.log 2>&1 || echo "signoff sim reported failures, see build/model.log"
	@$(PYTHON) -m hatchpump.model_sweep build/model

# Run the model's start-up at CORNER with the parameters of the last make model
# The fit prints each parameter as fit_NAME, which the model takes as +NAME.
model-startup:
	@test -f build/model/spec/model/$(CORNER)/command.log || { echo "make model-startup: no fit at $(CORNER); run make model first"; exit 1; }
	@mkdir -p build/model_startup
	iverilog -g2012 -o build/model_startup/startup.vvp model/hatchpump_model.sv rtl/hatchpump_ctrl.sv model/model_startup.sv
	@vin=$$(sed -n 's/^\.param vdd=//p' build/model/spec/model/$(CORNER)/header.spice); \
	  args=$$(sed -n 's/^fit_\([a-z_0-9]*\) = \(.*\)$$/+\1=\2/p' build/model/spec/model/$(CORNER)/command.log); \
	  echo "model start-up at $(CORNER), VIN = $$vin V, 100 uA"; \
	  vvp -n build/model_startup/startup.vvp $$args +vin=$$vin | grep ' = '

# Sweep the model's efficiency from 5 uA to 1 mA at each corner
sweep-eff: model
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@$(PYTHON) -m hatchpump.model_sweep build/model --table doc/efficiency_sweep.rst --plot doc/efficiency_sweep.png

# Write the datasheet and the README's results table from the last sign-off run
# A fresh checkout has no run yet, so the sign-off runs first (over an hour on 8 cores).
datasheet:
	@test -f build/signoff/hatchpump/report.json || $(MAKE) signoff
	@$(PYTHON) -m hatchpump.plot_step build/signoff/hatchpump/spec/load_step/tt doc/load_step_tt.png --title "load step at tt, schematic with the core extracted (build/signoff/hatchpump)"
	@$(PYTHON) -m hatchpump.datasheet

clean:
	rm -rf build
