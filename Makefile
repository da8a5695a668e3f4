# iris-ladder

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
IRIS = $(PYTHON) -m iris.cli
STAGE = tools/stage
WORKERS ?= 2
CORNERS = tt ff ss
LIBS = $(foreach corner,$(CORNERS),lib/iris_seq_$(corner).lib)

.PHONY: install run lib report study check-pins check-adapter checks unit sample signoff pending test benchmark benchmark-ladder benchmark-direct

install: $(PYTHON)

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"

# main job: every slew and state of the six cells at every corner, and the committed libraries
run: install
	$(STAGE) pincap $(IRIS) pincap --sample run --workers $(WORKERS)
	$(STAGE) liberty $(MAKE) --no-print-directory lib
	$(STAGE) ladder $(IRIS) check ladder --workers $(WORKERS)
	$(STAGE) study $(IRIS) study --slice --corner tt --workers $(WORKERS) --out slice
	$(STAGE) report $(IRIS) report --lib $(LIBS)

lib: install
	for corner in $(CORNERS); do \
	    $(IRIS) liberty --corner $$corner --out lib/iris_seq_$$corner.lib || exit 1; done

report: install
	$(IRIS) check ladder --workers $(WORKERS)
	$(IRIS) study --slice --corner tt --workers $(WORKERS) --out slice
	$(IRIS) report --lib $(LIBS)

check-pins: install
	for corner in $(CORNERS); do \
	    $(IRIS) check pins --corner $$corner --lib lib/iris_seq_$$corner.lib --no-fresh || exit 1; done

check-adapter: install
	$(IRIS) check adapter

unit: install
	$(STAGE) unit $(PYTHON) -m pytest -q tests

# CI sample: every state at 20 ps at every corner, rebuilt into build/lib for the rebuilt comparison
sample: install
	$(STAGE) sample $(IRIS) pincap --sample ci --workers $(WORKERS)
	$(STAGE) liberty sh -c 'for corner in $(CORNERS); do \
	    $(IRIS) liberty --corner $$corner --out build/lib/iris_seq_$$corner.lib || exit 1; done'

# held-out slice of the study at tt, direct runs of ladder and cell
study: install
	$(STAGE) study $(IRIS) study --slice --corner tt --workers $(WORKERS) --out slice

checks: install
	$(STAGE) ladder $(IRIS) check ladder --workers $(WORKERS)
	$(STAGE) study-gate $(IRIS) check study
	$(STAGE) adapter $(MAKE) --no-print-directory check-adapter
	$(STAGE) kit $(IRIS) check kit --lib $(LIBS)
	$(STAGE) pins-tt $(IRIS) check pins --corner tt --lib lib/iris_seq_tt.lib
	$(STAGE) pins-ff $(IRIS) check pins --corner ff --lib lib/iris_seq_ff.lib --no-fresh
	$(STAGE) pins-ss $(IRIS) check pins --corner ss --lib lib/iris_seq_ss.lib --no-fresh
	$(STAGE) synth sh -c 'for lib in $(LIBS) $(LIBS:lib/%=build/lib/%); do \
	    $(PYTHON) -m iris.checks.synth --liberty $$lib || exit 1; done'

signoff:
	$(STAGE) signoff signoff run signoff/iris_cells.toml

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending

test: install
	$(MAKE) unit
	$(MAKE) sample
	$(MAKE) study
	$(MAKE) checks
	$(MAKE) signoff

benchmark: install
	$(PYTHON) benchmarks/pincap.py

benchmark-ladder: install
	$(PYTHON) benchmarks/ladder.py

benchmark-direct: install
	$(PYTHON) benchmarks/direct_run.py
