# huamix build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/setup.done

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_ENV := PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache

.PHONY: setup sim test pytest netlists model gds layout-plot rules signoff trim-sweep crossings crossings-trim model-sweeps coupling clean

# Install the Python packages the measurements import
$(SETUP): pyproject.toml
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH" >&2; exit 1; }
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	@mkdir -p build && touch $@

setup: $(SETUP)

# Check the generated trim netlist against its generator
netlists: $(SETUP)
	@mkdir -p build/netlists
	$(PYTHON) tools/gen_trim.py build/netlists/huamix_trim.spice
	cmp build/netlists/huamix_trim.spice cells/huamix_trim.spice

# Compile the Verilog-A model
build/model/huamix.osdi: model/huamix.va
	@command -v openvaf >/dev/null || { echo "openvaf is not on PATH" >&2; exit 1; }
	@mkdir -p build/model
	openvaf $< -o $@

model: build/model/huamix.osdi

# Draw the core from the kit's PCells, always afresh so a patched script is rebuilt
gds:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	@mkdir -p build/gds
	$(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/huamix_core.py build/gds/huamix_core.gds

layout-plot: gds
	$(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/huamix_core.gds doc/plots/layout.png

# Measure the latch-up and wide-line spacing figures of the drawn core
rules: gds
	$(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/rules.py build/gds/huamix_core.gds --cell huamix_core > build/rules.tmp
	mv build/rules.tmp build/rules.txt
	cat build/rules.txt

sim: $(SETUP)
	signoff sim signoff/huamix.toml gain --corner tt

# Sweep every trim code with the LO switching at tt, without mismatch and
# at two seeds, and hold the trim_dac bench to it; about 6 minutes on 3 cores
SWEEP_OUT := build/trim_sweep
trim-sweep: $(SETUP) netlists
	signoff sim sweeps/trim_sweep.toml trim_sweep --corner tt --at part=0,1,2 -j 3 --out $(SWEEP_OUT)/sweep
	signoff sim signoff/huamix.toml trim_dac --corner tt --samples 2 -j 3 --out $(SWEEP_OUT)/bench
	$(PYTHON) -m huamix.trimsweep --sweep $(SWEEP_OUT)/sweep/spec/trim_sweep \
	  --bench $(SWEEP_OUT)/bench/spec/trim_dac --case tt --case tt_sample_1 --case tt_sample_2 \
	  > $(SWEEP_OUT)/comparison.md; status=$$?; cat $(SWEEP_OUT)/comparison.md; exit $$status

# Long sweeps on the model fitted at each corner, outside CI
MODEL_SWEEP_OUT := build/model_sweeps
model-sweeps: $(SETUP) model gds
	signoff sim signoff/huamix.toml model -j $(JOBS) --out $(MODEL_SWEEP_OUT)/fit
	$(PYTHON) -m huamix.modelsweep --model benches/model.sp --osdi build/model/huamix.osdi \
	  $(foreach corner,tt slow fast,$(MODEL_SWEEP_OUT)/fit/spec/model/$(corner)) \
	  > $(MODEL_SWEEP_OUT)/sweeps.md; status=$$?; cat $(MODEL_SWEEP_OUT)/sweeps.md; exit $$status

# Start-up with larger RF coupling capacitors, outside CI
COUPLING := 10p,20p,30p,50p
coupling: $(SETUP) gds
	signoff sim signoff/huamix.toml startup --at temp=-20,85 --at ccouple=$(COUPLING) \
	  -j $(JOBS) --out build/coupling

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) netlists model gds
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest rules signoff

# Corner crossings, outside CI
# Each core crossing is corner:vdd:temp, the point where the gain bench runs.
CROSSINGS := crossings/huamix.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_CORE := slow:1.08:-20 fast_low:1.08:85 ss_bcs:1.08:85 ff_wcs:1.08:85
CROSSINGS_P1DB := fast_low
CROSSINGS_TRIM := sf,fs
JOBS ?= 3

crossings: $(SETUP)
	signoff validate $(CROSSINGS)
	@status=0; \
	for point in $(CROSSINGS_CORE); do \
	  corner=$${point%%:*}; rest=$${point#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	  echo "gain at $$corner, $$vdd V, $$temp C"; \
	  signoff sim $(CROSSINGS) gain --corner $$corner --at vdd=$$vdd --at temp=$$temp \
	    -j $(JOBS) --out $(CROSSINGS_OUT)/gain-$$corner || status=1; \
	  echo "startup at $$corner"; \
	  signoff sim $(CROSSINGS) startup --corner $$corner \
	    -j $(JOBS) --out $(CROSSINGS_OUT)/startup-$$corner || status=1; \
	done; \
	for corner in $(CROSSINGS_P1DB); do \
	  echo "p1db at $$corner"; \
	  signoff sim $(CROSSINGS) p1db --corner $$corner -j $(JOBS) \
	    --out $(CROSSINGS_OUT)/p1db-$$corner || status=1; \
	done; \
	if [ $$status -ne 0 ]; then echo "a crossing missed a row or failed to run" >&2; fi; \
	exit $$status

# The trim DAC at the PMOS against NMOS crossings
crossings-trim: $(SETUP)
	signoff validate $(CROSSINGS)
	signoff sim $(CROSSINGS) trim_dac --corner $(CROSSINGS_TRIM) -j $(JOBS) --out $(CROSSINGS_OUT)/trim_dac

clean:
	rm -rf build
