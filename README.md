# iris-ladder

iris-ladder measures the input pins and the delay arcs of six ASAP7 sequential cells in ngspice
and writes the per-cell Liberty that macro integrators load, one library a corner (tt, ff and
ss), with the pin capacitances, the delay and slew tables of every clock, data and
asynchronous output arc of the flops, the latches and the clock gate, and the setup, hold and
pulse width tables of the flop, the two latches and the clock gate. It writes the driver
library of BUFx2_ASAP7_75t_R, whose tables the macros' design slew and timed path use. It puts
a uniform RC ladder in front of each pin and compares the reduced load models of the RC
long-chain paper with full transistor-level runs of ladder and cell, and it writes the
macro-boundary Liberty of three macros, one library for each load model that holds on the
macro's routes, which integrators load in place of the routes.

## Before you start

You need these tools on your PATH and the two kit variables set.

| Tool or variable | Use |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's `bsimcmg.osdi` and `7nm_TT.pm`, `7nm_FF.pm` and `7nm_SS.pm` |
| OpenSTA (`sta`) | reads every Liberty file, through `signoff` |
| Yosys | maps `synth/regs.v` onto the written library with `dfflibmap` |
| `signoff` | the project's sign-off |
| Python 3.11 or newer, `make`, `git`, `patch` | the package, the make targets, the report's commit line and the planted faults |
| `setpriv` and `pgrep` (util-linux and procps) | stopping a run cleanly |
| `PDK_ROOT` | the folder that holds `asap7/` (netlists, model cards, the OSDI model) |
| `FLOW_HOME` | the flow folder that holds `platforms/asap7/` (the kit's SEQ Liberty and the LEF) |

`make install` makes a virtual environment in `.venv` and installs the package into it with
NumPy, SciPy, joblib, Jinja2, liberty-parser, Matplotlib, pytest and pytest-xdist from PyPI.

`signoff` is the sign-off. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`. The pending list also names every cell, corner, model and fault of the
specification that is not built yet, so a release can be cut only when it is empty.

## Your first run

From the project's root, type:

```
make run
```

It installs what it needs, measures the default sample on two workers, and writes
`lib/iris_seq_tt.lib`, `lib/iris_seq_ff.lib`, `lib/iris_seq_ss.lib`, the driver libraries
`lib/iris_drivers_tt.lib`, `lib/iris_drivers_ff.lib` and `lib/iris_drivers_ss.lib`, the
macro-boundary libraries `lib/iris_boundary_MACRO_METHOD_CORNER.lib` (see the page Macro boundary), and `doc/report.md`. The sample is every input of the six cells below at every corner, every slew
and every state. The driver's input A and the arc tables (see the page Delay arcs) run after
it.

| Cell | Flavour | Inputs | Storage |
|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | RVT | CLK, D | `ff`, rising edge |
| DLLx1_ASAP7_75t_R | RVT | CLK, D | `latch`, transparent while CLK is low |
| DHLx2_ASAP7_75t_L | LVT | CLK, D | `latch`, transparent while CLK is high |
| ICGx3_ASAP7_75t_L | LVT | CLK, ENA, SE | `statetable` of the enable latch IQ, transparent while CLK is low, and GCLK = CLK & IQ |
| SDFLx1_ASAP7_75t_SL | SLVT | CLK, D, SE, SI | `ff`, falling edge, next state SE ? SI : D |
| DFFASRHQNx1_ASAP7_75t_R | RVT | CLK, D, RESETN, SETN | `ff` with `clear` (SETN) and `preset` (RESETN) |

ASYNC_DFFHx1_ASAP7_75t_R, which the specification names, has neither a netlist nor a Liberty in
the kit on this machine, so DFFASRHQNx1_ASAP7_75t_R stands in for its asynchronous pins, and the
missing cell stays on the pending list. The clock gate is written as the kit writes it, with
`clock_gating_integrated_cell : latch_posedge_precontrol`, the `clock_gate_clock_pin`,
`clock_gate_enable_pin`, `clock_gate_test_pin` and `clock_gate_out_pin` attributes and GCLK's
`state_function`.

The pin stage runs 1704 decks and prints a line as each one finishes. It then runs every point
whose charge has not settled again with a longer tail (see the page Pin capacitance), in 144 more
decks. The pin stage of the full build took 758.5 s on five workers (`taskset -c 2-6
.venv/bin/python -m iris.cli pincap --sample run --workers 5`, with the sample and measuring code
of commit 9a3916b). 502 of its decks came from the cache of an earlier start of the same command,
which had stopped on a 640 ps point of SDFLx1_ASAP7_75t_SL CLK at ff that the sample no longer
holds. It printed this at the start, at the first and last rounds of longer tails, and at the
end:

```
pincap: sample run: DFFHQNx2_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx2_ASAP7_75t_L ICGx3_ASAP7_75t_L SDFLx1_ASAP7_75t_SL DFFASRHQNx1_ASAP7_75t_R at tt ff ss
pincap: 1704 decks, 7644 points, 5 workers
pincap: deck 1/1704 pincap/tt/DFFHQNx2_ASAP7_75t_R/CLK/rise/D=0,stored=0/full: from the cache, 0.0 s
...
pincap: deck 1704/1704 pincap/ss/DFFASRHQNx1_ASAP7_75t_R/SETN/fall/CLK=1,D=1,RESETN=1,stored=1/full: ran, 2.5 s of CPU, 2.5 s
pincap: 217 points unsettled, running them again with a 400 ps tail in 51 decks
...
pincap: 132 points unsettled, running them again with a 3200 ps tail in 26 decks
...
DFFHQNx2_ASAP7_75t_R tt: 128 records
...
DFFASRHQNx1_ASAP7_75t_R ss: 460 records
pincap: 117 points settled at a longer tail, 100 unsettled at the last
pincap: 1848 decks, 8473 points, 502 from cache, 758.5 s
```

Each point still unsettled at 3200 ps is also named on a line of its own. Each deck's points are
its slews and one operating point of the final state.

A deck is named by its corner, cell, pin, edge, state and copy.

You can give more workers with `make run WORKERS=6`. A second `make run` takes every deck from
the cache and ends in seconds. You can stop a run with Ctrl-C or SIGTERM. The workers and every
ngspice that they started are killed, nothing of an unfinished deck is cached, and the next run
starts again from the decks that were cached.

## Where things go

| Path | Contents |
|---|---|
| `build/netlists/CELL.sp` | the cell copied from the kit for ngspice's OSDI model |
| `build/run/workerPID/` | each worker's decks (`.sp`), their ngspice logs (`.log`) and `.spiceinit` |
| `build/cache/KEY.json` | one entry a deck that passed, with its measured values and their digest |
| `build/cache/rejected/` | entries that failed their check on reading, kept for you to look at |
| `build/pincap/CORNER/CELL.json` | the records of a cell at a corner, with the plan of slews and copies that made them |
| `build/arcs/CORNER/CELL.json` | the delay and slew tables of a cell's arcs at a corner, with every side state's values (`build/arcs/ci/` for the CI arc grid of `make sample`) |
| `build/lib/` | the libraries that `make sample` rebuilds from the CI sample for the checks |
| `build/macros/` | each macro's netlist (`MACRO.sp`) and its route netlists (`routes/`) |
| `build/boundary/CORNER.json` | the options of every macro at a corner: design slews, C_eff, direct runs and errors (`build/boundary/ci/` for the CI arc grid of `make sample`) |
| `build/signoff/` | the reports of `signoff run` |
| `lib/` | the committed libraries, one per-cell and one driver library a corner, and each written option of each macro, written by `make run` |
| `lib/ci/` | the per-cell libraries on the CI arc grid, from the same records, which CI's rebuilt libraries are compared with |
| `doc/report.md` | the pin capacitance report, written by `make run` |

## Running iris yourself

The command is `.venv/bin/iris` (or `.venv/bin/python -m iris.cli`). It finds the project's
root by itself, so `build/`, `doc/report.md` and `spec/acceptance.toml` are found from any folder.
Paths that you give it (`--out`, `--lib`, `--build`) are taken from your current folder.

| Command | What it does |
|---|---|
| `iris pincap [--sample run] [--corner C ...] [--cells CELL ...]` | measures every input of the sample's cells at its corners and writes their records |
| `iris pincap --pins CELL/PIN ... --slews S ... [--corner C ...]` | measures the cells of the named pins again with those slews added to each named pin |
| `iris arcs [--arcs CELL/RELATED/PIN/TIMING_TYPE ...] [--corner C ...] [--grid ci]` | measures the delay and slew tables of the arc table, on the kit's grids or on the CI grid, and writes their records |
| `iris constraints [--constraints CELL/RELATED/PIN/TIMING_TYPE ...] [--cells CELL ...] [--corner C ...] [--grid ci]` | measures the setup, hold and pulse width tables of the constraint table, on the kit's grids or at each table's CI point from its committed value, and writes their records |
| `iris constraints --record [--corner C ...] --lib DIR` | writes each corner's constraint states at the CI point into `DIR/constraints_CORNER.csv` from the full records |
| `iris liberty --corner C [--kind drivers] [--arc-grid ci [--records full]] [--cells CELL ...] --out LIB` | writes a per-cell library, or the driver library, from the records of one corner, with the arcs on the kit's grids or on the CI grid |
| `iris report --lib LIB ... [--drivers LIB ...]` | writes `doc/report.md` from the libraries and the records (the driver libraries default to those beside each `--lib`) |
| `iris check adapter [--cells CELL ...]` | compares each copied device with the kit's netlist |
| `iris check kit --lib LIB ...` | compares libraries with the kit's NLDM pin capacitances |
| `iris check pins --corner C --lib LIB` | compares a per-cell or driver library with its records and measures one pin again |
| `iris check arcs --lib LIB ...` | holds each CI-grid library to its full library, one latch arc to a second simulation, and the tables that `signoff` leaves out to the project's own runs |
| `iris check constraints --lib LIB ... [--lib-dir DIR]` | holds each constraint table's CI point to its committed states within 0.5 ps, each written table to those states, one point of each kind to a second simulation, and one point to a direct run |
| `iris check ladder [--workers N]` | compares the ladder formulas with ngspice `.ac` sweeps and transients |
| `iris boundary [--corner C ...] [--macros NAME ...] [--libs DIR] [--out DIR]` | finds each option's design slews, runs the direct runs and writes the boundary libraries that pass |
| `iris check boundary [--corner C] [--arc-grid ci] --lib-dir DIR --drivers DIR [--committed DIR]` | holds the boundary libraries to the stage's direct runs, hand calculations, OpenSTA and the pending list |
| `iris check dcalc --lib LIB ... [--drivers DIR]` | compares the load that OpenSTA puts on each boundary pin's driver with the pin's written capacitance |
| `iris check path [--corner C ...] --lib-dir DIR --drivers DIR` | times the path through BUFx2_ASAP7_75t_R and the `long` macro in OpenSTA against an ngspice transient |
| `iris study (--slice \| --pins CELL/PIN ...) [--corner C ...] [--n ...] [--tau ...] [--slews ...] [--edges ...]` | runs direct runs and every load model at the given points |
| `iris study --grid [--cells CELL ...] [--pins CELL/PIN ...] [--corner C ...] [--n ...] [--slews ...] [--edges ...]` | runs the design grid, or the part of it on the axes given |
| `iris figures [--name SET] [--corner C ...] [--out DIR]` | draws the error histograms of a study set |
| `iris chains NETLIST_OR_SPEF [--net NAME ...]` | accepts or refuses each net as a uniform RC chain |
| `iris check study` | runs the study's gate on the slice |

A sample is a named entry of `iris/samples.toml`: its cells, corners and slews, whether held
copies run, and extra slews or held copies on named pins. A pin's slews are taken from 5, 10,
20, 40 and 80 ps, for the end loads of long ladders also from 160, 320 and 640 ps, and always
include 20 ps. `run` is every state at 5 to 80 ps with held copies, and adds 160, 320 and 640 ps
at every corner on the sink pins whose end loads the study slices and the macros read
(DFFHQNx2_ASAP7_75t_R CLK and D, DLLx1_ASAP7_75t_R D, DHLx2_ASAP7_75t_L D, ICGx3_ASAP7_75t_L
ENA, SDFLx1_ASAP7_75t_SL SE and DFFASRHQNx1_ASAP7_75t_R SETN). `ci` is every state at 20 ps at
every corner, with every slew from 5 to 640 ps on those seven pins at tt and on the six slice
pins (all but DFFHQNx2_ASAP7_75t_R D) at ff and ss, 5 to 80 ps on ICGx3_ASAP7_75t_L ENA at
every corner, and held copies on DFFHQNx2_ASAP7_75t_R at tt.

`ci` also names `liberty_state_slews = [5, 10, 40, 80]`, so that every receiver capacitance in
a library built from it has a fresh record. On each pin that lacks any of these slews, the state
that sets the pin's Liberty value at 20 ps is measured at them too, in one deck an edge. That
state is known only once the 20 ps decks have settled, so these decks run in a second round of
`iris pincap`, which prints their count before they start. They are 64 decks, 20 at tt and 22
each at ff and ss, which took 33.2 s, 44.8 s and 46.8 s of CPU (`iris pincap --sample ci --corner
tt --workers 2` and `--corner ff ss`, at commit 49c8f1d). The `run` and `drivers` samples
measure every state at every one of these slews and need no second round.

A `less` entry can leave slews out of named states of named pins at named corners, with the
states given by label (`states = ["CLK=0 SE=1 SI=0 stored=1"]`) or by a condition on the other
inputs (`when = "SE"`), but never a whole pin and never the Liberty slew of 20 ps. Neither
sample has one now. `--corner` and `--cells` narrow a sample. The kit and pin checks find each
library's corner from its name
(`iris_seq_tt`) and fail when the library's voltage and temperature are not that corner's. The
pin check also fails when that corner is not the one given with `--corner`.

`--pins` and `--slews` add slews to named pins, so that any pin can serve as the end load of a
long route. For example, the end loads of the SDFLx1_ASAP7_75t_SL SI point in "The study" are
measured with:

```
.venv/bin/iris pincap --pins SDFLx1_ASAP7_75t_SL/SI --corner ff --slews 160 320 640
```

At each corner (by default the sample's) the command takes the plan of the cell's records in
`build/`, or the sample's plan where the cell has no records there, and adds the slews to each
named pin. It then measures the whole cell with that plan and writes its records, so the records
file carries the added slews and every reader checks them as it checks the rest. Only the named
pins' decks change, and the others come from the cache. A slew must be a finite number above
zero and one of the slews that a plan runs (5, 10, 20, 40, 80, 160, 320 and 640 ps), and 20 ps
always stays. A cell whose records there fail their checks is refused with the fault named, so
you run its sample again first. A later `iris pincap` whose plan leaves out slews that the
records there held prints a line naming the pin and those slews, for example:

```
pincap: SDFLx1_ASAP7_75t_SL at ff: the new plan leaves out SI at 160, 320, 640 ps, which the records there held
```

Each command prints one line starting `iris:` and exits 2 when it stops on bad input, a failed
run or a file that it cannot read or write. The argument parser's own errors (an unknown corner,
a value that is not a number, a missing argument) are printed the same way, without the usage
text, and `--help` still prints the usage. A negative number such as `--tau -2e-14` is taken as
a value, so the check that reads it refuses it by name. A bound of the acceptance figures (the
study gate's bounds, the kit check's median, alpha and its sweep, and the range of n) that is
not a finite number above zero stops the command that reads it, naming the key and the file. A
run stopped by SIGTERM exits 143.

## Make targets

| Target | What it does |
|---|---|
| `make install` | makes `.venv` and installs the package with its test packages |
| `make run` | measures the `run` sample, the arc tables and the constraint tables, and writes the per-cell, driver and boundary libraries and `doc/report.md` |
| `make full` | the full build on every core: the `run` sample, the libraries, the ladder check, the slices, the design grid, the figures under `doc/figures/` and `doc/report.md` |
| `make release` | refuses while `signoff/pending` holds a row, runs `make full`, and tags the version |
| `make lib` | writes the three per-cell, the three driver and the three CI-grid libraries again from the records in `build/`, the states at 20 ps into `lib/states_CORNER.csv`, the constraint states at the CI point into `lib/constraints_CORNER.csv`, and the lists of committed states of the `ci` sample into `iris/samples.toml` |
| `make lib-sample` | writes the three per-cell libraries into `lib/` from the records of `make sample`, with the reduced arcs on the CI grid (the build of the planted faults of the Liberty writer) |
| `make report` | runs the ladder check and writes `doc/report.md` again from the committed libraries, the records and the ladder check |
| `make unit` | runs the unit tests on two workers (pytest-xdist) |
| `make sample` | measures the `ci` sample (every state at tt, the committed states at ff and ss), the `drivers` sample, every arc table on the CI arc grid and each constraint table's CI point into `build/`, and writes the six libraries and the boundary libraries under `build/lib/` |
| `make checks` | runs the ladder, study, adapter, boundary, kit, arc, constraint, pin (each corner) and synthesis checks |
| `make check-boundary` | runs the boundary check on `build/lib/` against `lib/`, the dcalc check, the max_transition test and the path check |
| `make check-pins` | runs the pin check at each corner without its second ngspice run |
| `make check-adapter` | runs the adapter check on every cell of the `run` sample |
| `make signoff` | runs `signoff run` on `signoff/iris_cells.toml`, `signoff/iris_drivers.toml` and `signoff/iris_boundary.toml` |
| `make test` | runs `unit`, `sample`, `study`, `checks` and `signoff` in that order |
| `make pending` | prints `signoff/pending` |
| `make benchmark` | runs `benchmarks/pincap.py` |
| `make benchmark-ladder` | runs `benchmarks/ladder.py` |
| `make benchmark-direct` | runs `benchmarks/direct_run.py` (after `make run` or `make sample`, since it reads the records) |
| `make study` | runs the held-out slice of the study at tt and the reduced slices at ff and ss, and draws their histograms into `build/report/` |
| `make figures` | draws the histograms of the slices into `build/report/` again |

`make test` is the test command, and `.ci/run` calls it. `.ci/run` installs the Debian and
Python packages that it uses into a fresh virtual environment, runs `make test` with an empty
HOME, prints the time of each stage and then prints `signoff/pending`.

## How it works

Each part of the project has a page of its own under `doc/`, beside the report (`doc/report.md`), the
benchmark figures (`doc/benchmark.md`) and the design review table (`doc/design_review.rst`).

| Page | File | Contents |
|---|---|---|
| Pin capacitance | `doc/pin-capacitance.md` | how a pin is measured: ramps, states, held copies, settling and receiver capacitance |
| Delay arcs | `doc/delay-arcs.md` | the delay and slew tables, their side states and the CI arc grid |
| Constraint tables | `doc/constraints.md` | setup, hold and pulse width by bisection, their pass criteria, side states, CI point and second simulation |
| Load models and the study | `doc/study.md` | the ladder, the load models, the regime rule, the study's slices and grid, the full build and the release |
| Macro boundary | `doc/macro-boundary.md` | the macros, their options, design slews and arcs, and the boundary check |
| Chain detector | `doc/chains.md` | the chain detector and its refusals |
| Runs and checks | `doc/checks.md` | the runner, the cache and the records, every check of the project, the pending list and the planted faults |

## Layout

| Path | Contents |
|---|---|
| `iris/` | the package: kit adapter, runner, pin capacitance, arc tables, Liberty writer and reader, pending list reader, ladder, load models, regime rule, study, figures, chain detector, report sections, command line |
| `iris/templates/` | SPICE deck and Liberty templates |
| `iris/cells.toml` | the cells, their functions and their storage nets |
| `iris/arcs.toml` | the timing arcs, their extra grid points, moving side inputs, storage, when conditions, settling windows and CI grids |
| `iris/constraints.toml` | the setup, hold and pulse width constraints, the output that judges each, its load and when conditions |
| `iris/samples.toml` | the `run`, `ci` and `drivers` samples of pin capacitance |
| `iris/checks/` | the project's own checks |
| `lib/` | committed libraries, generated by `make run` and `make full`; `lib/ci/` the per-cell libraries on the CI arc grid |
| `sta/` | Tcl scripts that OpenSTA runs for the boundary libraries, the dcalc and path checks and the tests |
| `tools/` | `tools/stage` (times a stage of a make target) and `tools/release` (the release's pending check and tag) |
| `signoff/` | the `signoff` configuration, the locked limits and the pending list |
| `spec/acceptance.toml` | the specification's figures (locked) |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults, `tests/fixtures/` the routed design's parasitics |
| `benchmarks/` | `benchmarks/pincap.py` (run with `make benchmark`), `benchmarks/ladder.py` (run with `make benchmark-ladder`), `benchmarks/direct_run.py` (run with `make benchmark-direct`), `benchmarks/scan_flop.py`, `benchmarks/tail.py` and `benchmarks/usage.py` (CPU and memory of a build from `build/usage.jsonl`) |
| `doc/` | the pages of each part, the design review table, the report and the benchmark figures; `doc/figures/` holds the design grid's histograms, generated by `make full` |
