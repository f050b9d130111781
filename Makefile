# huamix build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP := build/setup.done

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_ENV := PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache

.PHONY: setup sim test pytest netlists model gds layout-plot rules signoff trim-sweep crossings crossings-trim model-sweeps model-check coupling en-pulse lo-window noise-baseband clean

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

# Draw each cell from the kit's PCells, always afresh so a patched script is rebuilt
LAYOUT_CELLS := huamix_core huamix_trim huamix_bias
gds:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	@mkdir -p build/gds
	for cell in $(LAYOUT_CELLS); do \
	  $(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

layout-plot: gds
	for cell in $(LAYOUT_CELLS); do \
	  $(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/$$cell.gds doc/plots/layout_$$cell.png || exit 1; \
	done

# Measure the latch-up and wide-line spacing figures of each drawn cell
rules: gds
	@rm -f build/rules.tmp
	for cell in $(LAYOUT_CELLS); do \
	  echo "# $$cell" >> build/rules.tmp; \
	  $(LAYOUT_ENV) $(KLAYOUT_PYTHON) layout/rules.py build/gds/$$cell.gds --cell $$cell >> build/rules.tmp || exit 1; \
	done
	mv build/rules.tmp build/rules.txt
	cat build/rules.txt

sim: $(SETUP) gds
	signoff sim signoff/huamix.toml gain --corner tt

# Sweep every trim code with the LO switching at tt, without mismatch and
# at two seeds, and hold the trim_dac bench to it; about 6 minutes on 3 cores
SWEEP_OUT := build/trim_sweep
trim-sweep: $(SETUP) netlists gds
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

# The model against transistor runs that its fit never saw, outside CI: the
# three corners and the window's binding point (ss MOS, bcs passives, 85 C,
# 1.08 V), each fitted by the model bench and checked in its own process.
# A fit run may miss a row meant for another corner, so its status is left
# to the check, which fails on a missing card.
MODEL_CHECK_OUT := build/model_check
MODEL_CHECK_FITS := tt slow fast
MODEL_CHECK := $(PYTHON) -m huamix.modelcheck run --blocks benches/model_blocks.sp \
  --model benches/model.sp --osdi build/model/huamix.osdi
model-check: $(SETUP) model gds
	-signoff sim signoff/huamix.toml model --corner tt,slow,fast -j $(JOBS) --out $(MODEL_CHECK_OUT)/fit
	-signoff sim $(CROSSINGS) model --corner ss_bcs --out $(MODEL_CHECK_OUT)/fit_hot_low
	-signoff sim signoff/huamix.toml p1db --corner tt,slow,fast -j $(JOBS) --out $(MODEL_CHECK_OUT)/p1db
	@pids=""; \
	for corner in $(MODEL_CHECK_FITS); do \
	  extra=$$([ $$corner = tt ] && echo --two-tone); \
	  $(MODEL_CHECK) $$extra --out $(MODEL_CHECK_OUT)/$$corner.json $(MODEL_CHECK_OUT)/fit/spec/model/$$corner \
	    2> $(MODEL_CHECK_OUT)/$$corner.log & pids="$$pids $$!"; \
	done; \
	$(MODEL_CHECK) --out $(MODEL_CHECK_OUT)/ss_bcs.json $(MODEL_CHECK_OUT)/fit_hot_low/spec/model/ss_bcs \
	  2> $(MODEL_CHECK_OUT)/ss_bcs.log & pids="$$pids $$!"; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then tail -n 3 $(MODEL_CHECK_OUT)/*.log >&2; exit 1; fi
	$(PYTHON) -m huamix.modelcheck report --p1db $(MODEL_CHECK_OUT)/p1db/spec/values.csv \
	  $(foreach corner,$(MODEL_CHECK_FITS) ss_bcs,$(corner)=$(MODEL_CHECK_OUT)/$(corner).json) \
	  > $(MODEL_CHECK_OUT)/check.md; status=$$?; cat $(MODEL_CHECK_OUT)/check.md; exit $$status

# Start-up with larger RF coupling capacitors, outside CI
COUPLING := 10p,20p,30p,50p
coupling: $(SETUP) gds
	signoff sim signoff/huamix.toml startup --at temp=-20,85 --at ccouple=$(COUPLING) \
	  -j $(JOBS) --out build/coupling

# Start-up after en pulses shorter than vcm's discharge, with 30 pF of RF
# coupling at slow and at its hot end, outside CI
EN_PULSES := 20n,35n,50n
en-pulse: $(SETUP) gds
	signoff sim signoff/huamix.toml startup --corner slow --at temp=-20,85 --at ccouple=30p \
	  --at en_low=$(EN_PULSES) -j $(JOBS) --out build/en_pulse

# Trim DAC share of the held baseband noise at tt and slow, outside CI
# The rows are stretch rows, which signoff sim does not gate, so every row of
# the table must read met for the target to pass.
NOISE_BASEBAND_OUT := build/noise_baseband
noise-baseband: $(SETUP) gds
	signoff sim sweeps/noise_baseband.toml noise_baseband --corner tt,slow -j $(JOBS) --out $(NOISE_BASEBAND_OUT)
	@awk -F'|' 'NR > 2 { rows++; if ($$9 !~ /^ *met/) { missed++; print "missed:" $$2 "at" $$6 "-" $$9 } } \
	  END { if (rows == 0) print "no rows in the table"; exit (rows == 0 || missed > 0) }' \
	  $(NOISE_BASEBAND_OUT)/spec/table.md

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

# Run the configurations side by side, because the small ones wait on
# one-thread DRC, LVS and extraction while the mixer's rows fill the cores.
# Each log is printed whole once its run ends.
SIGNOFF_LOGS := build/signoff-logs
CORES := $(shell nproc)
SIGNOFF_JOBS = $(if $(findstring signoff/huamix.toml,$(1)),$(CORES),2)
signoff: $(SETUP) netlists model gds
	@mkdir -p $(SIGNOFF_LOGS)
	@pids=""; \
	$(foreach config,$(CONFIGS),echo "signoff run $(config) -j $(call SIGNOFF_JOBS,$(config))"; \
	  signoff run $(config) -j $(call SIGNOFF_JOBS,$(config)) > $(SIGNOFF_LOGS)/$(notdir $(config)).log 2>&1 & \
	  pids="$$pids $$!"; ) \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$(basename $$config).log; \
	done; \
	exit $$status

test: pytest rules signoff

# Corner crossings, outside CI
# Each core crossing is corner:vdd:temp, the point where the gain bench runs.
CROSSINGS := crossings/huamix.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_CORE := slow:1.08:-20 fast_low:1.08:85 ss_bcs:1.08:85 ff_wcs:1.08:85
CROSSINGS_P1DB := fast_low
CROSSINGS_TRIM := sf,fs
JOBS ?= 3

crossings: $(SETUP) gds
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
crossings-trim: $(SETUP) gds
	signoff validate $(CROSSINGS)
	signoff sim $(CROSSINGS) trim_dac --corner $(CROSSINGS_TRIM) -j $(JOBS) --out $(CROSSINGS_OUT)/trim_dac

# LO window over the whole grid, the crossings and the LO edges, outside CI
# The window's ends are those of the lo_window rows in signoff/huamix.toml;
# tests/test_configs.py holds them equal. signoff sim runs a bench at the
# points of every row that reads it, with --at in place of the row's own
# values, so the bottom runs come with and without the top's duty and skew.
LO_WINDOW := sweeps/lo_window.toml
LO_WINDOW_OUT := build/lo_window
LO_BOTTOM := 0.19
LO_TOP := 0.38
LO_TOP_EDGES := --at duty=0.45 --at skew=10p
LO_SQUARE := --at duty=0.5 --at skew=0
LO_GRID := --corner tt,slow,fast --at vdd=1.08,1.32 --at temp=-20,85
LO_HOT_LOW := --corner ss_bcs,fast_low

lo-window: $(SETUP) gds
	signoff validate $(LO_WINDOW)
	@status=0; \
	for place in grid hot_low; do \
	  if [ $$place = grid ]; then where="$(LO_GRID)"; else where="$(LO_HOT_LOW)"; fi; \
	  echo "window bottom and top, $$place"; \
	  signoff sim $(LO_WINDOW) lo_window_gain $$where --at alo=$(LO_BOTTOM) \
	    -j $(JOBS) --out $(LO_WINDOW_OUT)/bottom-$$place || status=1; \
	  signoff sim $(LO_WINDOW) lo_window_gain $$where --at alo=$(LO_TOP) $(LO_TOP_EDGES) \
	    -j $(JOBS) --out $(LO_WINDOW_OUT)/top-$$place || status=1; \
	  signoff sim $(LO_WINDOW) lo_window_p1db $$where --at alo=$(LO_TOP) $(LO_TOP_EDGES) \
	    -j $(JOBS) --out $(LO_WINDOW_OUT)/p1db-$$place || status=1; \
	done; \
	echo "LO edges: 120 ps ramps at the bottom, a sine at the top"; \
	signoff sim $(LO_WINDOW) lo_window_gain --corner tt,slow,fast,ss_bcs,fast_low \
	  --at alo=$(LO_BOTTOM) --at tedge=120p $(LO_SQUARE) -j $(JOBS) --out $(LO_WINDOW_OUT)/slow-edges || status=1; \
	signoff sim $(LO_WINDOW) lo_window_gain --corner tt,slow,fast,ss_bcs,fast_low \
	  --at alo=$(LO_TOP) --at lsine=1 $(LO_SQUARE) -j $(JOBS) --out $(LO_WINDOW_OUT)/sine || status=1; \
	signoff sim $(LO_WINDOW) lo_pin --corner tt --at alo=$(LO_BOTTOM),0.25,$(LO_TOP) --out $(LO_WINDOW_OUT)/pin || status=1; \
	if [ $$status -ne 0 ]; then echo "a window point missed a row or failed to run" >&2; fi; \
	exit $$status

clean:
	rm -rf build
