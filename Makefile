# linquad build and checks

CONFIG := signoff/linquad.toml
CORE_CONFIG := signoff/linquad_core.toml

# Python environment
# The distribution's python3 refuses pip, so the packages go into a virtual environment under build/, made by the
# python3 that .ci/tools checked. Its bin/ comes first in PATH for every recipe, so the command benches that signoff
# starts as "python3 -m ..." run in it too.
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
PACKAGES := numpy pytest 'klayout>=0.30'
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

TRIM_RUN := build/trim
PLOTS_RUN := build/plots
PLOTS_BENCHES := trim drift mismatch hold_track

.PHONY: all help deps trim test unit signoff corners clean

# unit tests, the model and both sign-off runs
all: test

# list the targets
help:
	@echo "make TARGET, where TARGET is one of:"
	@awk '/^# / && !text { text = substr($$0, 3) } /^[a-z][a-z-]*:/ && text { sub(/:.*/, ""); printf "  %-12s %s\n", $$0, text } !/^# / { text = "" }' $(firstword $(MAKEFILE_LIST))

# install the Python packages that the benches and tests import into build/venv
deps: $(VENV)/installed

$(VENV)/installed:
	@test -n "$(SYSTEM_PYTHON)" || { echo "deps: no python3 in PATH"; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet $(PACKAGES)
	@echo "$(PACKAGES)" > $@

# trim bench at the typical corner, both ranges, showing its progress
# Follow the bench's own log while signoff sim runs, because signoff prints only when the run ends.
# The last run is removed first, so that tail never shows its log. The exit status is that of signoff sim.
trim: deps layout
	@echo "signoff sim $(CONFIG) trim --corner typ --out $(TRIM_RUN)"
	@rm -rf $(TRIM_RUN); summary=$$(mktemp); \
	signoff sim $(CONFIG) trim --corner typ --out $(TRIM_RUN) > $$summary 2>&1 & sim=$$!; \
	trap 'kill $$sim' INT TERM HUP; \
	tail -n +1 -F --pid=$$sim $(TRIM_RUN)/spec/trim/typ/command.log 2>/dev/null; \
	wait $$sim; status=$$?; \
	cat $$summary; rm -f $$summary; exit $$status

# unit tests, the model, the drawn cells, then the whole sign-off of both configurations
test: unit model signoff

# unit tests alone
unit: deps
	$(PYTHON) -m pytest -v tests

# pending rows, then signoff run of both configurations
signoff: deps layout
	@echo "pending rows:"
	@cat signoff/pending
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

.PHONY: model

# compile the Verilog-A model for ngspice
model: build/model/linquad.osdi

build/model/linquad.osdi: model/linquad.va
	mkdir -p build/model
	openvaf $< -o $@

# trim bench at every corner, while designing
# Leave out --corner, so that each row is judged at its own corners (the supply row at typ alone).
corners: deps layout
	signoff sim $(CONFIG) trim -j 2 --out build/corners

.PHONY: layout layout-png

# draw the core and the capacitor bank into build/gds
layout: deps
	$(PYTHON) layout/linquad_core.py

# pictures of the drawn cells for the documents
layout-png: layout
	$(PYTHON) layout/linquad_core.py --png

.PHONY: plots

# datasheet curves, from their own run of the trim, drift and mismatch benches
plots: deps layout
	$(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	@echo "plots: running the $(PLOTS_BENCHES) benches at their own corners into $(PLOTS_RUN), which takes several minutes"
	signoff sim $(CONFIG) $(PLOTS_BENCHES) -j 2 --out $(PLOTS_RUN)
	$(PYTHON) doc/plots.py $(PLOTS_RUN) --run "signoff sim $(CONFIG) $(PLOTS_BENCHES)"

# remove build/
clean:
	rm -rf build

.PHONY: crossings

# shortest benches at the crossings of the specification's ranges, outside CI
crossings: deps layout
	$(PYTHON) -m linquad.crossings

.PHONY: kit-rules

# LU.b and wide-metal spacing on the drawn core and bank
kit-rules: deps layout
	$(PYTHON) layout/kit_rules.py --check build/gds/linquad_core.gds build/gds/linquad_capbank.gds

.PHONY: flow

# trim controller through the stock OpenROAD flow, on two cores
flow: deps
	$(PYTHON) flow/harden.py

.PHONY: calibration

# power-up calibration on the model at every corner, outside CI
calibration: deps layout
	$(PYTHON) -m linquad.record
