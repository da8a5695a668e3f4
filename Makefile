# iris-ladder

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
IRIS = $(PYTHON) -m iris.cli
STAGE = tools/stage
WORKERS ?= 2
FULL_WORKERS ?= $(shell nproc)
PENDING ?= signoff/pending
CORNERS = tt ff ss
LIBS = $(foreach corner,$(CORNERS),lib/iris_seq_$(corner).lib)
DRIVERS = $(foreach corner,$(CORNERS),lib/iris_drivers_$(corner).lib)

.PHONY: install run full release lib lib-sample report figures study check-pins check-adapter check-boundary checks unit sample signoff pending test benchmark benchmark-ladder benchmark-direct

install: $(PYTHON)

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"

# main job: every slew and state of the six cells at every corner, the driver, the arc tables
# and the committed libraries
run: install
	$(STAGE) pincap $(IRIS) pincap --sample run --workers $(WORKERS)
	$(STAGE) drivers $(IRIS) pincap --sample drivers --workers $(WORKERS)
	$(STAGE) arcs $(IRIS) arcs --workers $(WORKERS)
	$(STAGE) constraints $(IRIS) constraints --workers $(WORKERS)
	$(STAGE) liberty $(MAKE) --no-print-directory lib
	$(STAGE) boundary $(IRIS) boundary --workers $(WORKERS) --out lib
	$(STAGE) path $(IRIS) check path --lib-dir lib --drivers lib --workers $(WORKERS)
	$(STAGE) ladder $(IRIS) check ladder --workers $(WORKERS)
	$(STAGE) study $(IRIS) study --slice --corner $(CORNERS) --workers $(WORKERS) --out slice
	$(STAGE) report $(IRIS) report --lib $(LIBS)

# full build: the run sample, the libraries, the slices and the design grid at three corners,
# the figures and the report; a stopped build resumes from the cache
full: install
	$(STAGE) pincap $(IRIS) pincap --sample run --workers $(FULL_WORKERS)
	$(STAGE) drivers $(IRIS) pincap --sample drivers --workers $(FULL_WORKERS)
	$(STAGE) arcs $(IRIS) arcs --workers $(FULL_WORKERS)
	$(STAGE) constraints $(IRIS) constraints --workers $(FULL_WORKERS)
	$(STAGE) liberty $(MAKE) --no-print-directory lib
	$(STAGE) boundary $(IRIS) boundary --workers $(FULL_WORKERS) --out lib
	$(STAGE) path $(IRIS) check path --lib-dir lib --drivers lib --workers $(FULL_WORKERS)
	$(STAGE) ladder $(IRIS) check ladder --workers $(FULL_WORKERS)
	$(STAGE) study $(IRIS) study --slice --corner $(CORNERS) --workers $(FULL_WORKERS) --out slice
	$(STAGE) grid $(IRIS) study --grid --corner $(CORNERS) --workers $(FULL_WORKERS) --out grid
	$(STAGE) figures $(IRIS) figures --name grid --corner $(CORNERS) --out doc/figures
	$(STAGE) report $(IRIS) report --lib $(LIBS)

# a release needs an empty pending list before and after the full build
release: install
	tools/release check $(PENDING)
	$(MAKE) --no-print-directory full
	tools/release check $(PENDING)
	tools/release tag $(PENDING)

# the per-cell libraries, the driver libraries, and the per-cell libraries on the CI arc grid
# that CI's rebuilt libraries are compared with; the states at 20 ps beside them, the CI
# sample's lists of the states that hold or could hold their values, and each constraint
# table's states at its CI point
lib: install
	for corner in $(CORNERS); do \
	    $(IRIS) liberty --corner $$corner --out lib/iris_seq_$$corner.lib || exit 1; \
	    $(IRIS) constraints --record --corner $$corner --lib lib || exit 1; \
	    $(IRIS) liberty --corner $$corner --kind drivers --out lib/iris_drivers_$$corner.lib \
	        || exit 1; \
	    $(IRIS) liberty --corner $$corner --arc-grid ci --records full \
	        --out lib/ci/iris_seq_$$corner.lib || exit 1; \
	    $(IRIS) states record --corner $$corner --lib lib || exit 1; done
	$(IRIS) states list --lib lib

# the per-cell libraries in lib/ from the records of make sample, whose reduced arcs are on the CI
# grid; the planted faults of the Liberty writer rebuild their copy's libraries with it
lib-sample: install
	for corner in $(CORNERS); do \
	    $(IRIS) liberty --corner $$corner --arc-grid ci --out lib/iris_seq_$$corner.lib \
	        || exit 1; done

report: install
	$(IRIS) check ladder --workers $(WORKERS)
	$(IRIS) check path --lib-dir lib --drivers lib --workers $(WORKERS)
	$(IRIS) study --slice --corner $(CORNERS) --workers $(WORKERS) --out slice
	$(IRIS) report --lib $(LIBS)

figures: install
	$(IRIS) figures --name slice --corner $(CORNERS) --out build/report

check-pins: install
	for corner in $(CORNERS); do \
	    $(IRIS) check pins --corner $$corner --lib lib/iris_seq_$$corner.lib --no-fresh || exit 1; done

check-adapter: install
	$(IRIS) check adapter

# boundary libraries just built, against their direct runs, OpenSTA and the committed ones,
# and the timed path through the long macro
check-boundary: install
	$(IRIS) check boundary --arc-grid ci --lib-dir build/lib --drivers build/lib --committed lib
	$(IRIS) check dcalc --lib build/lib/iris_boundary_*.lib --drivers build/lib --lib-dir build/lib
	$(IRIS) check path --lib-dir build/lib --drivers build/lib

unit: install
	$(STAGE) unit $(PYTHON) -m pytest -q -n $(WORKERS) tests

# CI sample: every state at 20 ps at tt and the committed states at ff and ss, the driver and
# every arc table on the CI grid, rebuilt into build/lib for the rebuilt comparison, and the CI
# point of every constraint table and state from its committed value
sample: install
	$(STAGE) sample $(IRIS) pincap --sample ci --workers $(WORKERS)
	$(STAGE) drivers $(IRIS) pincap --sample drivers --workers $(WORKERS)
	$(STAGE) arcs $(IRIS) arcs --grid ci --workers $(WORKERS)
	$(STAGE) constraints $(IRIS) constraints --grid ci --workers $(WORKERS)
	$(STAGE) liberty sh -c 'for corner in $(CORNERS); do \
	    $(IRIS) liberty --corner $$corner --arc-grid ci \
	        --out build/lib/iris_seq_$$corner.lib || exit 1; \
	    $(IRIS) liberty --corner $$corner --kind drivers --arc-grid ci \
	        --out build/lib/iris_drivers_$$corner.lib || exit 1; done'
	$(STAGE) boundary $(IRIS) boundary --workers $(WORKERS) --arc-grid ci --libs build/lib \
	    --out build/lib

# held-out slice of the study at tt and the reduced slices at ff and ss at 15 ps, with their
# histograms
study: install
	$(STAGE) study $(IRIS) study --slice --corner $(CORNERS) --workers $(WORKERS) --out slice
	$(STAGE) figures $(MAKE) --no-print-directory figures

checks: install
	$(STAGE) ladder $(IRIS) check ladder --workers $(WORKERS)
	$(STAGE) study-gate $(IRIS) check study
	$(STAGE) adapter $(MAKE) --no-print-directory check-adapter
	$(STAGE) boundary $(MAKE) --no-print-directory check-boundary
	$(STAGE) kit $(IRIS) check kit --lib $(LIBS)
	$(STAGE) arcs-check $(IRIS) check arcs --lib $(LIBS)
	$(STAGE) constraints-check $(IRIS) check constraints --lib $(LIBS) --workers $(WORKERS)
	$(STAGE) pins-tt $(IRIS) check pins --corner tt --lib lib/iris_seq_tt.lib
	$(STAGE) pins-ff $(IRIS) check pins --corner ff --lib lib/iris_seq_ff.lib --no-fresh
	$(STAGE) pins-ss $(IRIS) check pins --corner ss --lib lib/iris_seq_ss.lib --no-fresh
	$(STAGE) pins-drivers sh -c 'for corner in $(CORNERS); do \
	    $(IRIS) check pins --corner $$corner --lib lib/iris_drivers_$$corner.lib --no-fresh \
	        || exit 1; done'
	$(STAGE) synth sh -c 'for lib in $(LIBS) $(LIBS:lib/%=build/lib/%); do \
	    $(PYTHON) -m iris.checks.synth --liberty $$lib || exit 1; done'

signoff:
	$(STAGE) signoff signoff run signoff/iris_cells.toml
	$(STAGE) signoff-drivers signoff run signoff/iris_drivers.toml
	$(STAGE) signoff-boundary signoff run signoff/iris_boundary.toml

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
