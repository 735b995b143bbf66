VENV := build/venv
PYTHON := $(VENV)/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := lna_core trim_bank bias_dac out_buffer env_detector

# the posts and tests import skrf, so every target runs with the venv first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test unit signoff layout venv rules model tcltest

test: unit tcltest rules signoff

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scikit-rf==2.3.0 pytest==9.2.0 klayout==0.30.12
	touch $@

unit: venv
	$(PYTHON) -m pytest -q tests

tcltest:
	tclsh tests/trim.test
	tclsh tests/shared.test

model: build/models/gnss_lna.osdi

build/models/gnss_lna.osdi: models/gnss_lna.va
	@mkdir -p build/models
	openvaf $< -o $@

layout: $(DRAWN:%=build/layout/%.gds) build/layout/gnss_lna.gds

# our own measure of LU.b, wide-metal spacing and VSS through metal, on the
# drawn blocks and the macro
rules: venv layout
	$(PYTHON) scripts/rules.py $(DRAWN:%=build/layout/%.gds) build/layout/gnss_lna.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl cells/%.sp
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) < $<

# the macro and its LEF, from the drawn blocks; a changed block remakes it
build/layout/gnss_lna.gds: layout/gnss_lna.tcl layout/draw.tcl cells/gnss_lna.sp $(DRAWN:%=build/layout/%.gds)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) < $<

# every configuration, whole; only SIGNOFF PASS is signed off
# The blocks' own configurations are short, so they run beside gnss_lna and
# print after it.
BLOCKS := $(filter-out signoff/gnss_lna.toml,$(CONFIGS))

signoff: venv layout model
	@mkdir -p build
	@status=0; \
	for config in $(BLOCKS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; \
	echo "== signoff run signoff/gnss_lna.toml"; \
	signoff run signoff/gnss_lna.toml | tee build/signoff-gnss_lna.log; \
	wait; \
	for config in $(BLOCKS); do \
	  echo "== signoff run $$config"; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	done; \
	for config in $(CONFIGS); do \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || \
	    { echo "$$config: no SIGNOFF PASS or OPEN" >&2; status=1; }; \
	done; \
	exit $$status

# records outside CI
.PHONY: package
package: venv
	tclsh scripts/package.tcl

.PHONY: bias-sweep
bias-sweep: venv
	tclsh scripts/bias_sweep.tcl

.PHONY: crossings
crossings: venv
	tclsh scripts/crossings.tcl

.PHONY: detector-law
detector-law: venv model layout
	tclsh scripts/detector_law.tcl

# datasheet curves from one rf run per corner and the views; matplotlib only for this target
.PHONY: plots
plots: $(VENV)/plots-ready model layout views
	@for corner in typ slow_hot slow_cold fast_cold; do \
	  signoff sim signoff/gnss_lna.toml rf --corner $$corner --samples 0 --out build/plots/$$corner > build/plots-$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/plots.py

$(VENV)/plots-ready: $(VENV)/ready
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib==3.11.2
	touch $@

.PHONY: untrimmed
untrimmed: venv model
	tclsh scripts/untrimmed.tcl

.PHONY: whole-step
whole-step: venv model layout
	tclsh scripts/whole_step.tcl

.PHONY: mirror-gradient
mirror-gradient: venv layout
	tclsh scripts/mirror_gradient.tcl

.PHONY: power-down
power-down: venv model layout
	tclsh scripts/power_down.tcl

.PHONY: s11-bias rfout-open trim-sequence
s11-bias: venv model layout
	tclsh scripts/s11_bias.tcl

rfout-open: venv model layout
	tclsh scripts/rfout_open.tcl

trim-sequence: venv model layout
	tclsh scripts/trim_sequence.tcl

# Touchstone files with noise parameters in build/views, two corners at a time
.PHONY: views
views: venv model layout
	tclsh scripts/views.tcl

# reads two sign-off runs' whole folders: LONG of the 600 ns bench, SHORT of this one
.PHONY: whole-length
whole-length: venv
	$(PYTHON) scripts/whole_length.py $(LONG) '$(LONG_RUN)' $(SHORT) '$(SHORT_RUN)'

# extracted wiring that the macro's routes add to RFIN, OUT and RFOUT
.PHONY: route-capacitance
route-capacitance: venv layout
	tclsh scripts/route_capacitance.tcl
