# iris-ladder

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
IRIS = $(PYTHON) -m iris.cli
STAGE = tools/stage
CORNER ?= tt
SAMPLE = DFFHQNx2_ASAP7_75t_R DLLx1_ASAP7_75t_R
LIB = lib/iris_seq_$(CORNER).lib
BUILT_LIB = build/lib/iris_seq_$(CORNER).lib

.PHONY: install run lib report check-pins checks unit sample signoff pending test benchmark

install: $(PYTHON)

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"

# main job: characterise the default sample and write the committed library
run: install
	$(STAGE) pincap $(IRIS) pincap --corner $(CORNER) --cells $(SAMPLE)
	$(STAGE) liberty $(IRIS) liberty --corner $(CORNER) --cells $(SAMPLE) --out $(LIB)
	$(STAGE) report $(IRIS) report --corner $(CORNER) --cells $(SAMPLE) --lib $(LIB)

lib:
	$(IRIS) liberty --corner $(CORNER) --cells $(SAMPLE) --out $(LIB)

report:
	$(IRIS) report --corner $(CORNER) --cells $(SAMPLE) --lib $(LIB)

check-pins:
	$(IRIS) check pins --corner $(CORNER) --lib $(LIB) --no-fresh

unit:
	$(STAGE) unit $(PYTHON) -m pytest -q tests

# rebuild the sample into build/ for the checks and the rebuilt comparison
sample:
	$(STAGE) sample $(IRIS) pincap --corner $(CORNER) --cells $(SAMPLE)
	$(STAGE) liberty $(IRIS) liberty --corner $(CORNER) --cells $(SAMPLE) --out $(BUILT_LIB)

checks:
	$(STAGE) adapter $(IRIS) check adapter --cells $(SAMPLE)
	$(STAGE) kit $(IRIS) check kit --corner $(CORNER) --lib $(LIB)
	$(STAGE) pins $(IRIS) check pins --corner $(CORNER) --lib $(LIB)
	$(STAGE) synth $(PYTHON) -m iris.checks.synth --liberty $(LIB)
	$(STAGE) synth-built $(PYTHON) -m iris.checks.synth --liberty $(BUILT_LIB)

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
