# huamix build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/setup.done

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_ENV := PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache

.PHONY: setup sim test pytest netlists gds layout-plot signoff trim-sweep clean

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

# Draw the core from the kit's PCells, always afresh so a patched script is rebuilt
gds:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	@mkdir -p build/gds
	$(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/huamix_core.py build/gds/huamix_core.gds

layout-plot: gds
	$(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/huamix_core.gds doc/plots/layout.png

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

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) netlists gds
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
