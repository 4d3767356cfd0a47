# linquad build and checks

CONFIG := signoff/linquad.toml
CORE_CONFIG := signoff/linquad_core.toml
PYTHON ?= python3

.PHONY: all deps trim test unit signoff corners clean

all: test

# install the Python packages the benches and tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest klayout

# trim bench at the typical corner, both ranges
trim: deps layout
	signoff sim $(CONFIG) trim --corner typ

# unit tests, the model, the drawn cells, then the whole sign-off of both configurations
test: unit model signoff

unit: deps
	$(PYTHON) -m pytest -v tests

signoff: layout
	@echo "pending rows:"
	@cat signoff/pending
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# compile the Verilog-A model for ngspice
.PHONY: model
model: build/model/linquad.osdi

build/model/linquad.osdi: model/linquad.va
	mkdir -p build/model
	openvaf $< -o $@

# one bench at every corner, while designing
corners: layout
	for corner in typ slow fast slow_hot fast_cold; do \
		signoff sim $(CONFIG) trim --corner $$corner || exit 1; \
	done

# draw the core and the capacitor bank into build/gds
.PHONY: layout layout-png
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(KLAYOUT_PYTHON) layout/linquad_core.py

# pictures of the drawn cells for the documents
layout-png: layout
	$(KLAYOUT_PYTHON) layout/linquad_core.py --png

# datasheet plots from the last signoff run of signoff/linquad.toml
.PHONY: plots
plots:
	$(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# shortest benches at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings:
	$(PYTHON) -m linquad.crossings

# LU.b and wide-metal spacing on the drawn core and bank
.PHONY: kit-rules
kit-rules:
	$(PYTHON) layout/kit_rules.py --check build/gds/linquad_core.gds build/gds/linquad_capbank.gds

# trim controller through the stock OpenROAD flow, on two cores
.PHONY: flow
flow:
	$(PYTHON) flow/harden.py

# power-up calibration on the model at every corner, outside CI
.PHONY: calibration
calibration: deps layout
	$(PYTHON) -m linquad.record
