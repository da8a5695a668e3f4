# iris-ladder

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
IRIS = $(PYTHON) -m iris.cli
STAGE = tools/stage
WORKERS ?= 2
CORNERS = tt ff ss
LIBS = $(foreach corner,$(CORNERS),lib/iris_seq_$(corner).lib)

.PHONY: install run lib report check-pins check-adapter checks unit sample signoff pending test benchmark

install: $(PYTHON)

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"

# main job: every slew and state of the six cells at every corner, and the committed libraries
run: install
	$(STAGE) pincap $(IRIS) pincap --sample run --workers $(WORKERS)
	$(STAGE) liberty $(MAKE) --no-print-directory lib
	$(STAGE) report $(IRIS) report --lib $(LIBS)

lib:
	for corner in $(CORNERS); do \
	    $(IRIS) liberty --corner $$corner --out lib/iris_seq_$$corner.lib || exit 1; done

report:
	$(IRIS) report --lib $(LIBS)

check-pins:
	for corner in $(CORNERS); do \
	    $(IRIS) check pins --corner $$corner --lib lib/iris_seq_$$corner.lib --no-fresh || exit 1; done

check-adapter:
	$(IRIS) check adapter

unit:
	$(STAGE) unit $(PYTHON) -m pytest -q tests

# CI sample: every state at 20 ps at every corner, rebuilt into build/lib for the rebuilt comparison
sample:
	$(STAGE) sample $(IRIS) pincap --sample ci --workers $(WORKERS)
	$(STAGE) liberty sh -c 'for corner in $(CORNERS); do \
	    $(IRIS) liberty --corner $$corner --out build/lib/iris_seq_$$corner.lib || exit 1; done'

checks:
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
	$(MAKE) checks
	$(MAKE) signoff

benchmark: install
	$(PYTHON) benchmarks/pincap.py
