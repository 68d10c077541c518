# hubward-rx build, simulation and tests

PYTHON ?= python3
CONFIG := signoff/hubward_rx.toml
LIGHT := build/light/prbs7.spice

.PHONY: all deps build layout eye test pytest signoff crossings agc-step clean corners-r1 corners-r2 corners-r3 corners-r6 corners-r9

all: build

include mk/logic.mk
include mk/layout.mk

build: logic layout $(LIGHT)

# Install the Python packages that measure/, the tests and the plots import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest matplotlib

# Generate the PRBS7 light
$(LIGHT): tools/prbs_pwl.py measure/prbs.py
	@mkdir -p $(dir $@)
	$(PYTHON) tools/prbs_pwl.py $@

# Run the whole receiver at tt and plot its eye
eye: deps build
	signoff sim $(CONFIG) link --corner tt
	$(PYTHON) tools/plot_eye.py build/signoff/hubward_rx.sim.link/spec/link/tt/link.dat build/eye_tt.png

# Run what CI runs
test: deps build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/tia_core.toml
	signoff run $(CONFIG)

# Review cases that run at corners other than tt
corners-r1: build
	signoff sim $(CONFIG) agc_loop overload --corner ss_cold,ff_cold

corners-r2: build
	signoff sim $(CONFIG) overload --corner tt,ss_hot,ss_cold,ff_cold

corners-r3: build
	signoff sim $(CONFIG) ac --corner ss_cold

corners-r6: build
	signoff sim $(CONFIG) startup --corner ss_hot,ff_cold

corners-r9: build
	signoff sim $(CONFIG) link overload --corner ff_cold,ss_hot

# Run the short benches at the crossings of the specification's ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_bcs,ff_wcs
CROSSING_BENCHES := ac noise psr tia_loop agc_loop agc_acquire startup cal_sequence comparator_offset link
JOBS ?= 8

# A run that fails there is recorded in the table as a failure, so the table is written either way.
crossings: deps build
	-signoff sim benches/extra.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/crossings > build/crossings.log 2>&1
	$(PYTHON) tools/crossings_table.py build/crossings/spec/values.csv build/crossings.log doc/crossings.md

# Step the AGC's reference with data running, in both signs and two sizes
agc-step: deps build
	signoff sim benches/extra.toml agc_step --corner tt --at step_mv=-10,-5,0,5,10 -j 5 --out build/agc_step
	$(PYTHON) tools/agc_step_check.py build/agc_step/spec/agc_step doc/agc_step.md

clean:
	rm -rf build spec
