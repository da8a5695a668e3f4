# iris-ladder

iris-ladder measures the input pins and the delay arcs of six ASAP7 sequential cells in ngspice
and writes the per-cell Liberty that macro integrators load, one library a corner (tt, ff and
ss), with the pin capacitances and the delay and slew tables of every clock, data and
asynchronous output arc of the flops, the latches and the clock gate. It writes the driver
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
NumPy, SciPy, joblib, Jinja2, liberty-parser, Matplotlib and pytest from PyPI.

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
macro-boundary libraries `lib/iris_boundary_MACRO_METHOD_CORNER.lib` (see "The macro
boundary"), and `doc/report.md`. The sample is every input of the six cells below at every corner, every slew
and every state. The driver's input A and the arc tables (see "Delay and slew tables") run after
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
whose charge has not settled again with a longer tail (see "How a pin is measured"), in 144 more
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
| `iris arcs [--arcs CELL/RELATED/PIN ...] [--corner C ...]` | measures the delay and slew tables of the arc table and writes their records |
| `iris liberty --corner C [--kind drivers] [--cells CELL ...] --out LIB` | writes a per-cell library, or the driver library, from the records of one corner |
| `iris report --lib LIB ... [--drivers LIB ...]` | writes `doc/report.md` from the libraries and the records (the driver libraries default to those beside each `--lib`) |
| `iris check adapter [--cells CELL ...]` | compares each copied device with the kit's netlist |
| `iris check kit --lib LIB ...` | compares libraries with the kit's NLDM pin capacitances |
| `iris check pins --corner C --lib LIB` | compares a library with its records and measures one pin again |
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
| `make run` | measures the `run` sample and writes the per-cell, driver and boundary libraries and `doc/report.md` |
| `make full` | the full build on every core: the `run` sample, the libraries, the ladder check, the slices, the design grid, the figures under `doc/figures/` and `doc/report.md` |
| `make release` | refuses while `signoff/pending` holds a row, runs `make full`, and tags the version |
| `make lib` | writes the three per-cell, the three driver and the three CI-grid libraries again from the records in `build/` |
| `make lib-sample` | writes the three per-cell libraries into `lib/` from the records of `make sample`, with the reduced arcs on the CI grid (the build of the planted faults of the Liberty writer) |
| `make report` | runs the ladder check and writes `doc/report.md` again from the committed libraries, the records and the ladder check |
| `make unit` | runs the unit tests |
| `make sample` | measures the `ci` and `drivers` samples and every arc table on the CI arc grid into `build/`, and writes the six libraries and the boundary libraries under `build/lib/` |
| `make checks` | runs the ladder, study, adapter, boundary, kit, arc, pin (each corner) and synthesis checks |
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

## How a pin is measured

`iris/kit.py` copies each cell from the kit's `.sp` netlist of its flavour, with its parasitic
subckts, into `build/netlists/CELL.sp`. Each device is renamed with a leading N, because ngspice
binds OSDI devices by that letter, and `W=` is dropped, because BSIM-CMG takes `nfin`. After the
copy every device's model, L and nfin is compared with the kit's netlist, and any difference
stops the run with the cell and device named. Each cell runs with its own flavour's models from
the corner's model card, and its thresholds, voltage and temperature come from the header of its
own flavour's SEQ library at that corner.

The pin is driven by an ideal ramp whose full-rail time is the slew over the span between the
slew thresholds of the kit's header (0.8 for 10 % to 90 %). The source current is integrated from
the start of the ramp until 200 ps after its end, and the charge over VDD is the capacitance of
that edge. The ramp runs at a fixed largest step of a fiftieth of its full-rail time, and at
most 4 ps, because a 16 ps step on a 640 ps clock edge of DFFHQNx2_ASAP7_75t_R (CLK falling,
D=1, stored=0, tt) stopped with "timestep too small".

The model cards enable gate tunnelling (`igcmod = 1`), so an input draws a static current of a
few pA that is leakage, not capacitance. Each deck ends with an operating point of the final
state, with the input at its final level and the storage nets (and, in a held copy, the held
nets) forced through 1 kohm to where the last point left them. That gives the final static
current. The charge of a point is the source charge less the initial static current (the
transient's current at time zero) until the ramp's middle and the final one after it.

Each point then checks that its charge has settled. The excess of the source current over the
final static current is read at the middle and at the end of the tail. A decaying excess gives
a time constant tau_d = (tail/2)/ln(I_mid/I_end), and the charge still to come, the end excess
times tau_d, must be under 1 % of the point's charge. An excess that grows, holds or changes
sign is charged over 3200 ps, the longest tail, in place of tau_d. A point that fails runs again
with its tail doubled, at most four times (400, 800, 1600 and 3200 ps), and its value is the
charge at the first tail where it settles. Each record keeps its tail, its charge still to come
and its static currents, and `doc/report.md` counts the points by the tail at which they
settled.

At ss the unselected scan input of SDFLx1_ASAP7_75t_SL (D with SE high, SI with SE low) gates a
stack whose nodes float and leak for over a nanosecond, and these states settle only at 1600 or
3200 ps. SI rising in state CLK=0 D=0 SE=0 stored=1 at 20 ps reads 0.3958 fF at a 200 ps tail
and settles at 0.4626 fF at 3200 ps, and a single run to 6400 ps reads 0.4626 fF
(`benchmarks/tail.py --pin SI --state "CLK=0 D=0 SE=0 stored=1" --slew 20` and `pytest -s
tests/test_pincap.py -k scan_input`, both at commit 5116ff8). `benchmarks/tail.py` prints the
charge of one state against every tail.

A point still unsettled at 3200 ps keeps its charge at each tail in its record. Its pin and edge
are written only where its last charge lies more than 3 % below the largest settled state at the
same slew, and otherwise the library writer stops, naming the cell, pin, edge, corner and state.

Every static state of the other inputs and of the stored value is measured at 5, 10, 20, 40 and
80 ps. The stored value of a latch that is opaque and not set by an asynchronous pin (RESETN or
SETN low) is a state of its own, set with `.ic` on one node of each of its two storage nets. A
run fails when a storage net sits between 10 % and 90 % of VDD at the start of the ramp. A cell
that stores a value in the kit's Liberty (an `ff`, `latch` or `statetable` group) must name its
storage nets in `iris/cells.toml`, or it is refused.

A held copy of the cell runs at 20 ps only. In it the drain and source nets of the devices that
the pin gates, and the nets coupled to the pin by a parasitic capacitor, are pinned at their
operating point by 1 uF to ground, which holds them within nanovolts. Its charge is the static
part, and the Miller part is the total less the static part. The charge during the ramp alone is
recorded as the ramp-window capacitance for the ladder models.

The same transient also gives each full copy's charge curve (`curve_ff` in the records). It is
the charge that the pin has taken when its ramp passes each twentieth of the swing, from 5 % to
100 %, over VDD and less the static current as the point's own charge is. Its last point is the
ramp-window capacitance. A pin's charge is not linear in its voltage. On SDFLx1_ASAP7_75t_SL SE
rising (CLK=1 D=0 SI=1 stored=1, tt, 80 ps) the curve's steps give dQ/dV from 0.97 fF near the
rail to 2.59 fF at 65 % of the swing (`iris pincap --sample ci --corner tt --cells
SDFLx1_ASAP7_75t_SL` at commit 9c28e37). The curve is the end load of the admittance model (see "The ladder and its
load models"). A record whose curve is missing, has another count of points, holds a value that
is not finite, or does not end on its ramp-window capacitance is refused on every read.

The Liberty value of a pin and edge is its largest state at 20 ps, `capacitance` is the larger
of rise and fall, and `rise_capacitance_range` and `fall_capacitance_range` run from the least
to the largest state at 20 ps. `doc/report.md` keeps every state.

### Receiver capacitance

Each full-copy point also keeps the charge curve of its pin: the charge over VDD that the pin
has taken when the ramp passes each twentieth of the swing (5 % to 100 %), less the static
current as for the point's own charge. A falling edge counts its swing from VDD down. The last
value of the curve is the ramp-window charge.

Every input of the per-cell library and A of the driver library carries a `receiver_capacitance`
group in Liberty's CCS form, with four tables over the input transitions 5, 10, 20, 40 and 80 ps
(template `receiver_template_5` on `input_net_transition`). The values are in the library's
capacitance unit (fF).

| Table | Value |
|---|---|
| `receiver_capacitance1_rise`, `receiver_capacitance1_fall` | the charge until the ramp crosses `input_threshold_pct_rise` (or `_fall`) of the kit's header, over that span of voltage |
| `receiver_capacitance2_rise`, `receiver_capacitance2_fall` | the rest of the ramp-window charge, over the rest of the swing |

The split is written once in the library header, from the starting rail to the final one in
percent of VDD: `receiver_capacitance_rise_threshold_pct ("0, 50, 100")` and
`receiver_capacitance_fall_threshold_pct ("100, 50, 0")` at the kit's 50 % thresholds. Where
a threshold does not fall on a twentieth of the swing, the curve is read linearly between its
two neighbours, and from zero at the starting rail below the first one. Because C2 ends with
the ramp, the mean of C1 and C2 is the ramp-window capacitance, not the Liberty value, which
also holds the charge of the 200 ps tail.

All four tables of a pin come from one state on each edge, the state that sets its Liberty
value at 20 ps, at every slew. That state is the largest at 20 ps and need not be the largest at
the other slews. A Liberty state without a record at one of the five slews stops the writer with
the cell, pin, edge, corner, state and slew named, and so does a value that is not above zero.
Where that state is unsettled at one of the five slews, the pin's receiver group is left out,
and `iris liberty` prints the cell, pin, corner, edge, state and slew with the charge still to
come. The pin then stands on `signoff/pending` as `pincap:CELL/PIN/receiver/CORNER`, and a tool
uses the pin's rise and fall capacitance, which come from settled records.
OpenSTA 3.1 (`read_liberty`) and Yosys (`read_liberty -lib` and `dfflibmap`) read both libraries
with the groups without a warning (`pytest -s tests/test_liberty.py -k tools`). OpenSTA does not
use pin-level receiver groups for delay calculation, so its silence does not show that they are
well formed. The pin check reads them.

## Delay and slew tables

An arc table is measured by ngspice with an ideal ramp on the related input and a capacitor on
the output. The ramp's full-rail time is the input slew times `slew_derate_from_library` over
the span between the slew thresholds, so a 20 ps slew is a 25 ps ramp. The delay runs from the
input's crossing of `input_threshold_pct_rise` (or `_fall`) to the output's first crossing of
`output_threshold_pct_rise` (or `_fall`), and the slew is the time between the output's
crossings of `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*`, over the derate.
Every threshold comes from the header of the kit library that ships the cell at that corner
(50 % delay, 10 % to 90 % slew and a derate of 1 at tt, ff and ss), and a header that lacks one
stops the run with the attribute named.

A deck holds one cell, arc, corner, output edge, side state and input slew, with the loads as
points, and runs through the same runner and cache as the pin decks. Each point runs its
transient from zero to the end of the ramp plus 300 ps and 15 ps a fF of load. Its largest
step is a 25th of the faster of the input ramp and the output's edge (taken as 5 ps and 4 ps a
fF), between 0.1 ps and 1 ps. Before the related edge the output must lie within 10 % of VDD of
its start rail, and at the end of the window within 2 % of VDD of its final rail. A point that
misses either fails, naming the deck, the point's load and the rail, and nothing of its deck is
cached.

| Arc | Library | Type | Sense | Side states an edge (rise, fall) |
|---|---|---|---|---|
| BUFx2_ASAP7_75t_R A to Y | `lib/iris_drivers_CORNER.lib` | combinational | positive_unate | 1, 1 |
| DFFHQNx2_ASAP7_75t_R CLK to QN | `lib/iris_seq_CORNER.lib` | rising_edge | non_unate | 1, 1 |
| DLLx1_ASAP7_75t_R CLK to Q | `lib/iris_seq_CORNER.lib` | falling_edge | non_unate | 1, 1 |
| DLLx1_ASAP7_75t_R D to Q | `lib/iris_seq_CORNER.lib` | combinational | positive_unate | 1, 1 |
| DHLx2_ASAP7_75t_L CLK to Q | `lib/iris_seq_CORNER.lib` | rising_edge | non_unate | 1, 1 |
| DHLx2_ASAP7_75t_L D to Q | `lib/iris_seq_CORNER.lib` | combinational | positive_unate | 1, 1 |
| ICGx3_ASAP7_75t_L CLK to GCLK | `lib/iris_seq_CORNER.lib` | combinational | positive_unate | 3, 4 |
| ICGx3_ASAP7_75t_L CLK to GCLK, when `(ENA) + (!ENA * SE)` | `lib/iris_seq_CORNER.lib` | combinational_fall | positive_unate | none, 3 |
| ICGx3_ASAP7_75t_L CLK to GCLK, when `(!ENA * !SE)` | `lib/iris_seq_CORNER.lib` | combinational_fall | positive_unate | none, 1 |
| SDFLx1_ASAP7_75t_SL CLK to QN | `lib/iris_seq_CORNER.lib` | falling_edge | non_unate | 4, 4 |
| DFFASRHQNx1_ASAP7_75t_R CLK to QN | `lib/iris_seq_CORNER.lib` | rising_edge | non_unate | 1, 1 |
| DFFASRHQNx1_ASAP7_75t_R RESETN to QN | `lib/iris_seq_CORNER.lib` | preset | negative_unate | 4, none |
| DFFASRHQNx1_ASAP7_75t_R SETN to QN | `lib/iris_seq_CORNER.lib` | clear | positive_unate | none, 8 |
| DFFASRHQNx1_ASAP7_75t_R SETN to QN | `lib/iris_seq_CORNER.lib` | preset | positive_unate | 4, none |

The grids are the kit's index grids of the same arc, timing type and `when` condition at each
corner, read at run time, with the points of `iris/arcs.toml` added. The slews are 5 to 320 ps
in seven steps for every arc. The loads are the kit's seven, which start at 0.72 fF for the x1
cells and at 1.44 fF for the x2 and x3 cells. The driver adds 0.36 and 0.72 fF below the kit's
loads, because the boundary options write loads down to about 1.5 fF and a table read below its
first load extrapolates. Only the indexes, the header, the area and the thresholds are read from
the kit. Every table value comes from the project's own ngspice runs.

A side state is a level of every other input, and where the cell holds a value, the stored
value, in which the related edge moves the output to the table's edge. The states come from the
cell's storage group in `iris/cells.toml` (`ff`, `latch` or the clock gate's `statetable`): the
project works out the stored value before the related edge and after it, and keeps each state
in which the output moves to the table's edge. Every side state is measured, and at each slew
and load the table takes the delay of the slowest state and the slew of that same state. Equal
delays go to the first state by label. A timing group with a `when` condition takes the
slowest of the states that its condition allows. The clock gate's `combinational_fall` groups
are written with the kit's two conditions and no unconditioned group, as the kit writes them,
and they share their decks with the fall of the `combinational` group.

| Arc kind | Related edge | Side states |
|---|---|---|
| flop clock (DFFHQNx2, DFFASRHQNx1, SDFLx1) | the edge of `clocked_on` | the data inputs at the levels that capture the new value, the asynchronous pins inactive, the old value stored |
| latch clock (DLLx1, DHLx2) | the edge that opens the latch | D at the new value, the old value stored |
| latch D to Q | both | CLK at the level that holds the latch open, no stored value |
| clock gate CLK to GCLK | rising with ENA or SE high; falling with a 1 stored | ENA and SE at every level that allows the edge |
| preset and clear | the edge that asserts or releases the pin | CLK and D at both levels, the other asynchronous pin at both levels where the function allows the edge, and the old value stored where no pin forces it |

A stored value is set with `.ic` on the high and low nets of every latch that holds a value when
the deck starts (the slave of a rising-edge flop with CLK low, the master of DFFASRHQNx1 with
CLK high), and `storage.carries` in `iris/arcs.toml` names the state variable on those high
nets (IQNN on the flops, IQ on the latches and the clock gate). A moving data input (D of the
flops, and D and SI of the scan flop) starts at the level that the flop holds, moves to its new
level with a 20 ps slew, and its edge ends 200 ps before the related edge starts. Doubling that
lead moves no delay or slew of DFFHQNx2_ASAP7_75t_R by 0.2 % (`pytest -s tests/test_arcs.py -k
lead`). The flop still drifts by about 0.1 % a doubling from leakage, and with D held from the
operating point QN falls 0.7 % sooner at ss. The scan flop's `.ic` on its slave holds only when
the master already carries the same value, which the moving inputs ensure. Every point checks
that the output starts at its old rail and ends at its new one, so a stored value that did not
hold fails its deck by name.

BUFx2_ASAP7_75t_R runs without the 1 pS shunt to ground (`shunt = false` in
`iris/cells.toml`), because with it the buffer's operating point at ff fails in every ngspice
method, and `signoff/iris_drivers.toml` gives `signoff` the same options. Its pin A is measured
as the sequential pins are, every slew with held copies, by `iris pincap --sample drivers`, and
the driver library holds A's `capacitance`, `rise_capacitance` and `fall_capacitance` with
their ranges and its receiver capacitance (see "Receiver capacitance"), Y's
`function : "A"`, the area from the kit's LEF, the `pg_pin` groups and the header of the kit's
INVBUF library of that corner.

`signoff run signoff/iris_drivers.toml` judges the driver library at the three corners, and
`signoff run signoff/iris_cells.toml` every arc of the per-cell libraries. Each re-simulates
the tables on and between grid points and compares them with the kit's. `doc/report.md` gives
the median and worst error of every table against the kit's at each corner. Where the project
reads a table between its points, as the report does on a grid finer than the kit's, it
interpolates bilinearly inside the grid and never extrapolates.

### The CI arc grid

The full tables of the five newer cells cost about 2.2 CPU hours at three corners (section
"Delay and slew tables" of the benchmark page), so CI measures them on a reduced grid. Each arc with `ci = "reduced"` in `iris/arcs.toml` is measured
at tt on the first, middle and last of the kit's slews and loads (5, 40 and 320 ps by three
loads), and at ff and ss at the middle point alone. The buffer and DFFHQNx2_ASAP7_75t_R CLK to
QN keep their full grids in CI. `iris arcs --grid ci` writes these records under
`build/arcs/ci/`, and `iris liberty --arc-grid ci` writes a library from them.

`make lib` writes `lib/ci/iris_seq_CORNER.lib` beside each per-cell library. It is the same
library on the CI grid, taken from the same records as `lib/iris_seq_CORNER.lib`, with every
value as measured (`iris liberty --arc-grid ci --records full`). The `[[rebuilt]]` items of
`signoff/iris_cells.toml` hold it to the library that `make sample` writes into `build/lib/`
within 1 % or 0.5 ps, and `iris check arcs` holds it to the full library, value by value, so a
table point that CI measures again is held to the committed table. The other points of the
full tables are held by `signoff`'s own runs on and between grid points.

## The ladder and its load models

A ladder has n equal resistors R and n + 1 equal capacitors C to ground, with n from 1 to 128.
Node 0 is the head, where the ideal ramp is applied, and node n is the end, where the sink pin
adds its end load C_L. The segment time constant is tau = RC.

`iris/ladder.py` gives the port admittance Y_n(s) and the transfer to every node in closed form.
The node recurrence has roots a and b = 1/a, and the textbook form with powers of a overflows at
n = 128 above about 1e-10 s and 100 GHz. The code therefore writes every node voltage in powers
of b alone (|b| < 1), with the end load folded into one factor, and keeps 1 - b from its own
formula, so no digits are lost where b is within 1e-11 of one. The same module gives the first
three moments of Y_n and the time response under an ideal ramp from the modal expansion of the
tridiagonal system (`scipy.linalg.eigh_tridiagonal`). The effective capacitance C_eff is the
charge that the ramp delivers until it reaches its final value, over VDD.

`iris/loads.py` holds the reduced models, each of which gives C_eff under an ideal ramp of
full-rail time t_w and a response at every node.

| Method | C_eff | Nodes inside the chain |
|---|---|---|
| `admittance` | the exact ladder with the end's charge curve | exact, from the integration with the curve |
| `lumped` | (n + 1)C + C_L | every node at the head voltage |
| `two_term` | (n + 1)C + C_L - n(n + 1)RC^2/(2 t_w) | every node at the head voltage |
| `two_term_moment` | (n + 1)C + C_L less the exact second moment of Y_n over t_w | every node at the head voltage |
| `two_node` | the first two nodes (C, R, C), the rest removed | nodes 0 and 1, the rest held at the start level |
| `regime` | the method that the regime rule picks | as that method |

The two_term window closes just before the ramp's end corner, so only the start corner's step
of dV/dt counts in its second-derivative term. The exact second moment with the end load is
R(C^2 n(n + 1)(2n + 1)/6 + C C_L n(n + 1) + C_L^2 n), which equals the paper's coefficient only
at n = 1 without a load.

The end load C_L is the sink pin's ramp-window capacitance from its records, for one pin, edge
and state, interpolated linearly in log slew. The lumped and two-term models read it at the head
slew, because they put the end node at the head voltage. The admittance model reads it at the
exact end slew, found by passes from the head slew that stop when two agree within 0.5 % (at most
ten), where a pass outside the records holds the nearest one. Nothing is extrapolated. A slew
below the fastest record is refused. A slew past the slowest record takes that record only where
doubling and halving it both move the exact ladder's C_eff by under 0.1 %, and otherwise the
point is refused. Either refusal names the pin, the slew and that change of C_eff.

The admittance model takes the whole charge curve as a nonlinear end, because a linear end load
puts too much charge on an end node that is still switching when the window closes. At
SDFLx1_ASAP7_75t_SL SE rising (CLK=1 D=0 SI=1 stored=1, tt, n = 6, tau = 1e-13 s, 15 ps) the end
node reaches 66 % of the swing at t_w, and the full-swing value read +5.59 % against the direct
run where the curve reads +0.25 % (`iris study --pins SDFLx1_ASAP7_75t_SL/SE --corner tt --n 6
--tau 1e-13 --slews 15 --edges rise`). The end slew is found by the passes above on the modal
solution with the full-swing value, and the curve at that slew (each of its points linear in log
slew between records) is then integrated once. The integration is BDF2 at a fixed 400 steps over
the ramp, then 2000 steps over a stretch of twice the modal end crossing, repeated with the
stretch doubled while the end node has not crossed 50 % (at most 8 stretches). Only the end node
is nonlinear, so each step is one solve through a precomputed inverse and a piecewise-linear
solve of the end node on the curve's own pieces. A curve that does not rise from zero at every
step is refused. A linear end (`FixedLoad`, or an end load without curves) keeps the modal
solution, and the two agree within 0.01 % in every regime (`tests/test_curve.py`).

`iris/regime.py` holds the paper's regime rule. With the transient step s = t_w/200 and the
window d = t_w, a segment is small when tau < s/alpha, large when tau > alpha d, and of the same
order between. alpha is 10, and the sweep runs over 1, 2, 5, 10, 20, 50 and 100, both read from
`spec/acceptance.toml`.

| Regime | Methods claimed | The regime method uses |
|---|---|---|
| small | admittance, lumped, two_term, two_term_moment, regime | two_term |
| same order | admittance, regime | the full ladder |
| large | admittance, two_node, regime | two_node |

The rule judges one segment. The chain column applies the same rule to the chain's Elmore time
constant n(n + 1)tau/2, and the route class is short below kappa = n(n + 1)tau/(2 t_w) = 0.03 and
long above it.

`iris check ladder` compares the formulas with ngspice. An `.ac` sweep at 20 log-spaced
frequencies from 1 MHz to 1 THz, for n = 4, 6, 24, 100 and 128 at six segment time constants from
1e-17 to 3e-9 s, must match Y_n and the transfer to nodes (kn + 2)//4 (k = 1, 2, 3) and n within
0.1 % in magnitude and 0.1 degree in phase. Where the exact value lies below the normal double
range, ngspice must lie there too. At one point of each regime an ngspice transient of the
ladder alone must match the modal head charge at t_w within 0.1 %, and the end node's 50 %
crossing within 0.1 % or one transient step. The first transient runs at the fixed step t_w/200
until t_w, and the second from zero at a largest step of a 2000th of twice the end crossing plus
the ramp. The same three points run again with a nonlinear end load in place of the linear one,
0.9 fF below half the swing and 1.6 fF above it (a charge-defined capacitor in ngspice, whose
curve twenty points hold exactly), and the curve integration must match them within the same
bounds. These decks run at reltol 1e-6, because at the project's 1e-3 ngspice ends its Newton
iterations early on the switched capacitance and read the small-regime head charge 1.07 % low,
against 0.005 % at 1e-6 (the small-regime curve deck run at both settings on the code of commit
9c28e37). The check writes `build/ladder/check.json`, from which `make report`
writes its section of `doc/report.md`.

## The study

`iris study` runs direct ngspice runs of a ladder with the cell's transistor netlist as its end
and compares every load model with them. The sink is one state of the pin, the state that sets
the pin's Liberty value on that edge at 20 ps, held as the pin capacitance decks hold it, and
every model reads its end load from that same state's records. A point given by its segment
time constant uses C = 0.1845 fF (one micron of M2) and R = tau/C, and C = 2 fF from 1e-10 s up.

A deck holds one cell, pin, edge, state, corner, n and tau, with the slews as points. Each slew
is two transients in the same session. The first runs at the fixed step t_w/200 until the ramp
ends and gives the head charge, so C_eff and the rule's step come from the same run. The second
starts again from zero, at a largest step of a 2000th of twice the end node's crossing plus the
ramp (from the modal solution with the admittance model's end load), and gives the 50 %
crossing of nodes (kn + 2)//4 (k = 1, 2, 3) and n. The deck saves only the vectors that it reads
and destroys each point's plot.

A direct-run deck first runs with the options of every other deck
(`klu method=gear reltol=1e-3 chgtol=1e-16 rshunt=1e12`), the `base` setting. A deck that fails
with them runs once more with the `pivot` setting, which adds `pivrel=0.01 itl1=1000`. KLU then
keeps a diagonal pivot only where it is at least a hundredth of the largest entry of its column,
in place of a thousandth, and each step of the operating point may take 1000 Newton iterations in place
of 100. With the `base` setting KLU found the matrix of a few large ladders singular, and gmin
stepping failed in others. There is one retry a deck, in the slices, the grid and any set of
points alike. The retried deck differs from the first in its options line alone and its name
ends in `/pivot`, so it has a cache entry of its own, and the first deck's text and cache entries
are those of every earlier build. Each row names the setting that served in `setting`.

A deck that fails with both settings gives a failed row at each of its slews. The row holds the
point (`cell`, `pin`, `corner`, `edge`, `state`, `n`, `tau`, `ladder` and `slew_ps`), `setting`
as null and `failed`, which gives the reason of each setting in turn
(`base setting: ...; pivot setting: ...`). The grid keeps these rows and goes on, and the slices
and `--pins` stop with both reasons.

You run any set of points with, for example:

```
.venv/bin/iris study --pins DLLx1_ASAP7_75t_R/D --n 10 --tau 2e-14 --slews 25 --edges fall
```

It prints for each point the direct C_eff, each method's C_eff and error with whether the rule
claims it (and whether the chain column would), the regime at every alpha of the sweep, and
kappa with its route class, and writes `build/study/points.json`. Every point is checked before
anything runs, and a refused point stops the command with one `iris:` line and exit 2.

| Refusal | The line names |
|---|---|
| n outside 4 to 128 (`segments_min` and `segments_max` of the acceptance figures) | n and the range (`iris: n is 3, it must be a whole number from 4 to 128`) |
| tau or a slew that is not a finite number above zero | the value (`iris: tau is -2e-14, it must be a finite number above zero`) |
| an unknown edge, corner, cell or pin | the value |
| no records of the sink's cell at that corner, or records that fail their checks | the records file and its fault |
| a record of the sink state that has not settled | the pin, edge, state and slew |
| an end slew below the sink state's fastest record | the pin, edge and state, the end slew, and how far doubling or halving the load moves C_eff |
| an end slew past the slowest record, where doubling or halving the load moves C_eff by 0.1 % or more | the same, the slews that reach the end slew, and the `iris pincap` command that measures them |

The slews named for an end slew past the records are those of the plan series (up to 640 ps)
above the slowest record, up to the first one at or beyond the end slew. An end slew past
640 ps is named as one that no slew reaches. The `run` and `ci` samples carry 5 to 640 ps on
the sink pins of the slices (see above), and any other pin takes them with `iris pincap --pins`.
For example, at commit 2d2c19f, after `iris pincap --sample run --cells SDFLx1_ASAP7_75t_SL
--corner ff` (280 decks in 364.1 s on two workers), the point

```
.venv/bin/iris study --pins SDFLx1_ASAP7_75t_SL/SI --corner ff --n 11 --tau 2e-12 --slews 70
```

is refused with

```
iris: end load SDFLx1_ASAP7_75t_SL/SI rise CLK=1 D=0 SE=1 stored=0: end slew 404.5 ps lies past its slowest record of 80 ps, where doubling or halving the load moves C_eff by 0.1174 %, not under 0.1 %; SDFLx1_ASAP7_75t_SL/SI rise CLK=1 D=0 SE=1 stored=0 at ff needs records at 160, 320 and 640 ps, which iris pincap --pins SDFLx1_ASAP7_75t_SL/SI --corner ff --slews 160 320 640 measures
```

The `iris pincap` command that it names ran 40 of its 280 decks in 127.3 s on two workers and
took the others from the cache. The same point then runs, and the admittance model reads
1.0151 fF against a direct C_eff of 1.0146 fF (+0.049 % rising and +0.052 % falling).

`make study` runs the held-out slice at tt: those six pins apart from DFFHQNx2_ASAP7_75t_R D,
n = 6, 24 and 100, the six segment time constants from 1e-17 to 3e-9 s, slews of 15, 33 and
60 ps and both edges (648 points in 216 decks). At ff and ss it runs a reduced slice of the same
pins, n = 6 and 100, tau = 1e-15 and 3e-9 s, slews of 15 and 60 ps and both edges (96 points a
corner), so that every method has claimed points at every corner. All of it goes into
`build/study/slice.json`. No value of the slices chose a constant of any model, a threshold or
alpha. `iris check study` then runs the gate on it and names the corners that it judged, and
`make study` draws the histograms of the slices into `build/report/`.

| Gate rule | |
|---|---|
| Bound | C_eff within 3 % or 0.05 fF of the direct run, whichever is larger, at every point where the rule at alpha = 10 claims the method |
| Unit | a model: one method on one route class (short below kappa = 0.03, long above) at one corner |
| Listed | a model that misses stands on `signoff/pending` as `study:METHOD/CLASS/CORNER` with its figures, and is left out of every boundary option of its class and corner |
| Fails | a miss of a model that is not listed, a listed model that passes or was not judged, a judged corner at which a method has no claimed point, and no rows at all |

The gate never stands on the pending list. Points outside the claimed regime, the chain column,
the rule at the other alphas of the sweep (1, 2, 5, 20, 50 and 100) and the errors inside the
chain are reported in `doc/report.md` and not gated.

### The full build and the release

`make full` runs every stage of the project on every core (`FULL_WORKERS`, by default the
machine's count). Its design grid is every input of the six cells on n = 4, 8, 16, 32, 64 and
128, the six segment time constants and the M2 and M3 routes of 20, 50, 100 and 200 um (R and C
a micron from the flow's `setRC.tcl`), slews of 10, 20, 40 and 80 ps, both edges and three
corners: 34,272 points in 8,568 decks. `iris study --grid` prints these counts and its CPU-hour
estimate before it starts and one line a deck as each ends. A stopped build resumes from the
cache, and a cache entry that does not read back is set aside under `build/cache/rejected/` and
its deck runs again. A grid deck that fails with both settings, or a point whose sink state
cannot serve as an end load, is kept as a failed row that names its reason, and a method whose
end slew lies beyond the records where its C_eff is sensitive to the end load has no value at
that point. Neither gets a number. Every deck that ran leaves a line in `build/usage.jsonl`
with its CPU time and peak memory.

The grid draws `doc/figures/grid_ceff_CORNER.png` (C_eff error per method and per n) and
`doc/figures/grid_crossing_CORNER.png` (crossing error at the interior probe nodes per method),
which `doc/report.md` shows with the commit that made them. `make study` draws the same figures
of the CI slices into `build/report/`, which is not committed.
`iris figures` draws every file of the command into a staging folder inside `--out` and moves
them into place only when all of them are drawn. A command that stops on an error, such as a
corner at which the set has no points, therefore leaves the folder as it was, and a folder that
it had to make is removed again.

`make release` refuses while `signoff/pending` holds a row, naming the rows, and otherwise runs
`make full`, checks the list again and tags `vVERSION`. No release can be cut on this machine
while the specification names ASYNC_DFFHx1_ASAP7_75t_R, which the kit lacks, and gates the
paper's rule on long routes, where it claims lumped and two_term and they miss: both stand on the
pending list.

## The macro boundary

A macro is described in `tests/cases/macros/MACRO.toml`: its Liberty cell name, the regime and
route class that it claims, the driver that its design slews are found with, its sink cells and
how their pins are wired, and one route for each boundary pin. `iris boundary` writes each route
as a netlist of n resistors and n + 1 capacitors to ground (`build/macros/routes/MACRO_PIN.sp`,
from the flow's per-micron R and C of M2 and M3, or from the R and C that the route names), reads
it back through the chain detector, and writes the macro's own netlist `build/macros/MACRO.sp`
with the routes and the sink cells pasted into one subckt. A route that the detector refuses
stops the build, naming the macro, the route, the node and the element.

| Macro | Cell | Pin | Route | Sink | Claim at alpha = 10 |
|---|---|---|---|---|---|
| `short` | `iris_short` | D | M2, 6 um in 24 segments | DFFHQNx2_ASAP7_75t_R D | small, short route |
| `short` | `iris_short` | ENA | M2, 5 um in 16 segments | ICGx3_ASAP7_75t_L ENA | small, short route |
| `long` | `iris_long` | CLK | M2, 100 um in 128 segments | DFFHQNx2_ASAP7_75t_R CLK | small, long route |
| `long` | `iris_long` | SETN | M3, 120 um in 128 segments | DFFASRHQNx1_ASAP7_75t_R SETN | small, long route |
| `resistive` | `iris_resistive` | D | 8 segments of 200 kohm and 2 fF | DLLx1_ASAP7_75t_R D | large, long route |

The other inputs of the sinks are pins of the macro too, wired straight to them (`short` has CLK
to both sinks and SE, `long` has D to both flops, CLK2 and RESETN, `resistive` has CLK), and so
are the sinks' outputs (QN and GCLK, QN and QN2, Q).

A macro's name is its file's name, in lower-case letters and digits beginning with a letter,
because it stands between underscores in `iris_boundary_MACRO_METHOD_CORNER`. The cell and every
sink, pin and port are names of letters, digits and underscores that begin with a letter or an
underscore. A route gives one of `layer` and `length_um`, `r_ohm` and `c_ff`, or `netlist`, and
its segment tau must not pass 3e-9 s, the slowest segment of the study's design grid. Each pin
and each sink pin takes one route, and each output port one sink output. No port may be named
VDD or VSS, and no two ports may differ only in case, because ngspice reads them as one node.
`iris boundary` refuses a file that breaks a rule when it reads it, before any run, naming the
macro, the entry and the key.

`iris boundary --macros NAME` characterises the named macros alone and keeps the results of
every other macro in `build/boundary/CORNER.json`, each with the commit that made it. Before any
run it reads the pending list, the macro files and the results that it keeps, and it refuses a
library or results folder that cannot take a new file or that has a file in the way. Every
library and results file is written beside its place and moved there only when all are written,
so a failed write leaves the libraries and results as they were.

Each method that the macro's regime claims is an option, and each option finds its own design
slew for every pin. OpenSTA (`sta/slew.tcl`) reads the driver library of the corner and gives
the slew of BUFx2_ASAP7_75t_R, driven at 20 ps, into a capacitance. The passes start from the
slew into (n + 1)C plus the sink's largest record, and each pass replaces the slew with the
driver's slew into the method's C_eff at the last one, until two passes agree within 0.5 %, at
most ten. Before the passes, the driver's slew into C_eff less the slew is taken at every slew
of the driver's index (5 to 320 ps). Where it never falls through zero, the method has no fixed
point and the option is left out. A C_eff of zero or below is refused, so two_term and
two_term_moment have no value at fast ramps on the long routes. The slower edge's slew is the
pin's design slew, both `rise_capacitance` and `fall_capacitance` are the method's C_eff at it,
and it is written as `max_transition`, rounded up to 0.1 ps.

The stage then runs ngspice on each pin's route, as the detector counted it, with its sink cell
in the state that sets the sink pin's Liberty value, at the design slew of every option and at
the slew that OpenSTA computes into each written value on each edge. An option is written as
`lib/iris_boundary_MACRO_METHOD_CORNER.lib` only when the study does not list its model
(method, route class and corner), and every pin lies within 3 % or 0.05 fF of its direct run
and no more than that below the run at OpenSTA's slew on either edge. The regime option stands
on the listing of the method that the rule picks for the macro (two_term on `short` and `long`,
two_node on `resistive`), because the study's regime misses on long routes all lie where it picks
two_term. An option left out prints its pending row, with each pin's measured error, and stands
on `signoff/pending` as `boundary:MACRO/METHOD/CORNER`.

Every option of a macro has the same cell, the same pins and logic (the sinks' ff, latch and
statetable groups, their variables suffixed with the sink's name) and the same
`cell_leakage_power`. The leakage is the mean over every vector of the macro's inputs of the
power that an operating point of the macro netlist draws from VDD. An operating point can settle
a latch at its metastable point, so a vector whose storage nets sit between 10 % and 90 % of VDD
is left out (one of 32 vectors of `long` at ss). Pins wired straight to the sinks carry the sum
of the sinks' values from the per-cell library of the same folder.

The `long` macro's CLK has its arc to QN (`timing_type : rising_edge`), whose tables come from
ngspice of the whole 128-segment route and DFFHQNx2_ASAP7_75t_R, driven by ideal ramps at the
macro pin, with the delay measured from the pin. Each table point is taken from the slower of
the flop's side states, as in the per-cell library. The slews are the driver library's up to
the first at or past the largest `max_transition` of CLK among the corner's written options
(5 to 80 ps at tt, 5 to 40 ps at ff, 5 to 160 ps at ss), and the loads are the kit's of the
flop's own arc (1.44 to 92.16 fF). The arc is the same in every option of `long`. `make sample`
builds it for CI on the first, middle and last of those slews and loads (`--arc-grid ci`), and
the boundary check holds each of those points to the committed table within 5 % or 2 ps.

`iris boundary --corner tt ff ss --out lib` wrote these options (at commit 621fdac; `make run`
writes them, and `make sample` writes them from the CI sample into `build/lib/`):

| Macro | tt | ff | ss |
|---|---|---|---|
| `short` | admittance, lumped, two_term, two_term_moment, regime | the same | the same |
| `long` | admittance | admittance | admittance, two_term_moment |
| `resistive` | admittance, two_node, regime | the same | the same |

On `long` lumped, two_term and regime read 20 % to 54 % high at their own design slews and the
study lists their models. two_term_moment has no fixed point at tt and ff, and at ss it settles
at 116.0 ps on CLK and passes (-0.21 %). `doc/report.md` gives every pin, corner and method with
its regime, kappa, design slew, C_eff, direct run and error, and on `resistive` the head
capacitor beside two_node, which the check cannot tell apart.

### The boundary check

`iris check boundary [--arc-grid ci] --lib-dir DIR --drivers DIR [--committed DIR]` reads the
stage's results in `build/boundary/CORNER.json` (with `--arc-grid ci`, those that `make sample`
wrote in `build/boundary/ci/`) and fails on any of these:

| Item | Bound |
|---|---|
| counts | n, R and C of every option equal to the detector's reading of the route |
| hand calculation | lumped equal to (n + 1)C + C_L and two_term to that less n(n + 1)RC^2/(2 t_w), within 1e-6, on every pin at every design slew, written or not |
| claim | the rule's regime and route class at every design slew equal to the macro's claim |
| written values | every written pin within 3 % or 0.05 fF of its direct run, and no more than that below the run at OpenSTA's slew on either edge |
| library | each written option's file holds the stage's values and `max_transition`, its straight pins hold the per-cell sums, OpenSTA reads it with no warning and its slew at each pin stays within `max_transition` and equals the slew of the stage's run, and Yosys reads it |
| options | a left-out option has no file and stands on the pending list, a written one does not |
| arcs | each written library's timing tables equal to the stage's, and no other |
| committed | with `--committed`, the same files, each capacitance within 0.5 %, each `max_transition` within 0.1 ps and each built arc point within 5 % or 2 ps of the committed ones |

The check also fails, naming each one, on results that lack a macro of the project.

`make check-boundary` runs it on `build/lib/` against the committed `lib/`, and then runs the
dcalc check, the max_transition test and the path check on `build/lib/`.

## The chain detector

`iris chains` reads a flat SPICE netlist, or the `*D_NET` sections of a SPEF file (`.spef` or
`.spef.gz`), and judges every net, or the nets that you name with `--net`. It prints one line a
net and exits 0:

```
.venv/bin/iris chains tests/cases/chains/tapped_ladder.sp
route_clk refused: node route_clk_12 also holds the gate of N5
```

A chain is a run of nodes joined by resistors of one value, in which each interior node holds
exactly two of those resistors and one capacitor of one value to ground (node 0 or gnd), and
nothing else. The end node may also hold the sink pin. Values within a relative 1e-9 count as
one value, and every resistor and capacitor of the chain must be above zero. SPICE node names
are matched in any case. An accepted chain prints n, R, C, its head and end nodes and the sink:

```
route_clk accepted: n 24, R 100 ohm, C 1 fF, head route_clk_0, end route_clk_24, sink the gate of MN5
```

A refused net prints `NET refused:` and the node and element that broke the chain. The reasons
are as follows, with the examples taken from `tests/cases/chains/`.

| Refusal | Printed reason |
|---|---|
| side branch | node route_clk_12 also holds the gate of N5 |
| coupling capacitor | node route_clk_3 also holds the coupling capacitor Cc3 |
| T-junction | node route_clk_4 also holds a third resistor R9 |
| unequal resistors | node route_clk_12 holds R13 of 120 ohm, unequal to R1 of 100 ohm |
| unequal capacitors | node route_clk_4 holds C4 of 1.2 fF, unequal to C1 of 1 fF |
| zero resistor, negative resistor | node route_zero_2 holds R3 of 0 ohm, a short that no ladder can take |
| zero capacitor, negative capacitor | node route_clk_1 holds C1 of 0 fF, a capacitor of zero or below that no ladder can take |
| second capacitor | node NODE also holds a second capacitor C to ground |
| no capacitor | node NODE holds no capacitor to ground |
| no resistor | node NODE holds no resistor |
| loop | node NODE closes a loop of resistors through R, or node NODE lies on a loop of resistors, so the run has no end |
| split net | node NODE is not joined to the head HEAD by resistors |

A SPICE net is named by the common prefix of its node names. When the prefix is empty, or
another net has the same name in any case, the net is named by its head node instead, so no two
nets share a name. `--net` takes a name exactly as printed first. Failing that, a SPICE name is
matched in any case and a SPEF name without its escapes.

The command stops with exit status 2 and prints one line on standard error, naming the file and
line, when the input cannot be judged as written. Nothing is printed on standard output then.

| Input | Printed |
|---|---|
| a file that is missing, or cannot be read | `iris: netlist FILE not found`, or `iris: netlist FILE cannot be read (REASON)` |
| an `.include` that cannot be followed | `iris: FILE:2: cannot follow .include models_not_here.sp, netlist ... not found` |
| a value that is not a number | `iris: FILE:5: cannot read 'R2 wire_1 wire_2 {rwire}': '{rwire}' is not a number` |
| a value that is not finite (1e999, or 1e308k) | `iris: FILE:8: cannot read 'R3 route_clk_2 route_clk_3 1e999': '1e999' is not a finite number` |
| a multiplier of zero or below | `iris: FILE:6: cannot read 'R2 route_clk_1 route_clk_2 100 m=0': the multiplier m=0 of R2 is not above zero` |
| a file that holds no net | `iris: FILE holds no net` |
| a SPEF unit of zero or below, or not finite | `iris: FILE:13: the unit '*C_UNIT 0 FF' is not a finite number above zero` |
| a SPEF unit, divider or delimiter given twice | `iris: FILE:34: a second *C_UNIT, after the one at line 13` |
| a SPEF unit, divider or delimiter given after the first net | `iris: FILE:33: *L_UNIT comes after the first net, at line 16` |
| a name map index given twice | `iris: FILE:20: *1 is mapped a second time, first to route_clk at line 18` |
| two SPEF nets of one name | `iris: FILE:34: net clk is given a second time, first at line 17` |
| a SPEF value that is not a number or not finite | `iris: FILE:24: net route_clk: cannot read '3 route_clk:2 1e999' ('1e999' is not a finite value)` |
| a SPEF cut short inside a `*D_NET` | `iris: FILE: net route_clk has no *END, the file ends inside it` |
| a `--net` name that no net has | `iris: FILE: no net nothere among its 1 nets` |
| a `--net` name that two SPEF nets give without their escapes | `iris: FILE: --net bus[1] matches bus\[1\] at line 39 and bus[1\] at line 50` |

The detector's work grows linearly with the length of the chain and the number of nets. A
ladder of 100,000 segments is judged by the unit tests, which count the hashes and comparisons
of node names rather than the time. The time of the command on ladders of 1,000 to 100,000
segments is given in the section "Chain detector on long ladders" of the pin capacitance
benchmark.

The one SPEF package found on PyPI, spef-extractor, writes SPEF from LEF and DEF and does not
read it, so `iris/chains.py` carries its own small reader. It takes the header's units, divider
and delimiter, the name map, the connections, grounded and coupling capacitors and resistors.

The cases are in `tests/cases/chains/`. `tests/fixtures/` holds the final extracted SPEF of the
flow's ASAP7 design gcd with the command that made it, and `tests/test_chains_spef.py` reads
every one of its nets and compares five of them with OpenSTA after `read_spef`
(`sta/report_nets.tcl`): the total capacitance from `report_net`, the resistor count against the
file's `*RES` entries (OpenSTA prints none), and the Elmore delay to every load. The counts of
accepted and refused nets are given in the section "Chains in a routed design" of the report.

## Runs, the cache and the records

A deck holds one pin, edge and state, with the full copy at every slew of the plan, or the held
copy at 20 ps. Every slew runs inside that one ngspice session as a `.control` sequence of
`alter` and `tran`, so the models load once a deck. Several states of one pin were first run as
parallel instances of one deck, but the operating point of DFFASRHQNx1_ASAP7_75t_R then failed
in every method, and states that share a deck need far more Newton iterations a time point than
any of them alone (case C4 of the design review, and the pin capacitance benchmark). Every node also has 1 pS to
ground (`rshunt=1e12`), because near-floating stack nodes stopped some operating points at ff.
The shunt moves DFFHQNx2_ASAP7_75t_R D at tt by -0.029 % rising and +0.001 % falling
(`pytest -s tests/test_pincap.py -k shunt` at commit 5259f3a), and that test holds the change
under 0.1 %.

Decks run in a joblib pool of two workers, each in its own folder, with `set num_threads=1`.
A deck is accepted only when its log reaches the deck's closing marker, every point has its own
transient plot that reached its stop time, every measure parsed as a finite number, and ngspice
printed no warning or error beyond the known model-card notices. An operating point that ngspice
reached by gmin stepping, source stepping or its transient operating point is accepted only when
the log reports that method's completion. In batch mode ngspice prints every node of the
operating point that starts a transient, saved or not, and a point fails, naming the node, its
voltage, the deck and the point, when any node lies more than 10 % of VDD beyond ground or the
node vdd, whatever method reached the operating point. An `op` analysis prints no node voltages,
so the final static point of a pin deck is not held to the rails. A log that stops early (a full
disk, a killed ngspice) is reported as such before any point is blamed. A failed deck raises
with its path and point, and nothing of it is cached.

The cache key is the SHA-256 of the deck text, with each input's path replaced by its place in
the deck's list, and the bytes of the OSDI binary, the model card and the cell netlist. Moving
the clone therefore keeps its cache. Each entry stores a digest of its key, deck name and values.
An entry serves every deck whose text and inputs give its key, whatever its name, so two macros
that render the same deck share one entry. Entries written before the rails check above were not
held to it, so a build that must be held to it starts from an empty cache.
On every read the digest is checked and the values pass the same checks as a fresh log. An entry
that fails is moved to `build/cache/rejected/`, named in one `iris:` line, and its deck runs
again.

Each records file carries the digest of the measuring code (`iris/run.py`, `iris/pincap.py`,
`iris/kit.py`, `iris/templates/pincap.sp` and `iris/cells.toml`) and the plan that made it (the
slews of each pin and whether its held copies ran). It is sealed with the SHA-256 of its cell,
corner, code digest, plan and records (JSON with sorted keys), and with the SHA-256 of each kit
file that made its values: the cell netlist in `build/netlists/`, the corner's model card and the
OSDI binary. Before anything reads records, they are checked against the code's digest, the cell
table and the plan: every pin, edge, state and slew of the plan must stand exactly once with finite
values, and static and Miller parts stand exactly where held copies ran. Where the plan of a pin
names `liberty_state_slews`, the state that is largest at 20 ps must stand at each of those slews
on each edge, and no other state may. A Liberty state that lacks one of them, or another state
that carries one, stops the reader with the file, pin, edge, state and slew named. The seal
must then match the file's content and the kit files as they are now. Records of other code, with a state
missing, with a value edited, without a seal or made from another version of a kit file stop the
reader with the file named, and the record or kit file that differs. Run `iris pincap` again to
write them anew: a changed kit file changes the cache key of every deck that read it, so those
decks run again and the others come from the cache. Every file is written through a temporary
name of its own and renamed into place, so runs started together in one clone do not disturb each
other.

## Checks

| Check | Command | Bound |
|---|---|---|
| ladder | `iris check ladder` | Y_n and the probe-node transfers within 0.1 % and 0.1 degree of ngspice `.ac`; head charge within 0.1 % and end crossing within 0.1 % or one step of an ngspice transient, at one point of each regime |
| adapter | `iris check adapter` | every device's model, L and nfin equal to the kit's |
| kit | `iris check kit --lib LIB ...` | median error of `rise_capacitance` and `fall_capacitance` against the kit's NLDM tables at most 25 %, over every cell, pin, edge and corner together; every cell of the cell table in each library |
| pins | `iris check pins --corner C --lib LIB [--no-fresh]`, LIB an `iris_seq_CORNER` or `iris_drivers_CORNER` library | every cell of the cell table and every measured pin in the library; every rise and fall capacitance, both ends of each range and every receiver capacitance value within 0.5 % of its records; the receiver split equal to the kit's delay thresholds; no receiver group written from an unsettled record; at tt, for the per-cell library, DFFHQNx2_ASAP7_75t_R D and its C1 and C2 rising at 20 ps within 0.5 % of a second ngspice run |
| dcalc | `iris check dcalc --lib LIB ... [--drivers DIR]` | the load of the rising and the falling arc of each boundary pin's driver in `report_dcalc` equal to the pin's `rise_capacitance` and `fall_capacitance`, to the six digits that OpenSTA prints |
| path | `iris check path [--corner C ...] --lib-dir DIR --drivers DIR` | OpenSTA's arrival at QN of the `long` macro within 10 % of an ngspice transient, on both QN edges, for every written option at every corner; the driver stage within 5 % or 2 ps, or listed as pending; the driver alone into its written load within 1 % of OpenSTA |
| arcs | `iris check arcs --lib LIB ...` | each `lib/ci/` library equal to the full library of its name at every table point and input capacitance that it holds, and no timing group in one that the other lacks; DLLx1_ASAP7_75t_R D to Q at tt, 20 ps and 2.88 fF, cell_rise, cell_fall, rise_transition and fall_transition within 1 % of a second ngspice deck with its own measures |
| synthesis | `python -m iris.checks.synth --liberty LIB` | every register of `synth/regs.v` maps to DFFHQNx2_ASAP7_75t_R, the rising-edge ones clocked straight from `clk` and the falling-edge one through one inverter |

The kit check also prints each corner's median and both ends of every range beside the kit's,
and these are not gated. The pin check runs at every corner in CI and fails on a library value
that has no record from the same build, on records made by other measuring code or other kit
files, on records edited after they were written and on a cell or measured pin that the library
lacks, so a library that was not rebuilt from the current records of every cell cannot pass it.
The kit check fails on a missing cell too, and both name the library, cell and pins of each
missing cell.

The pin check computes every receiver value again from the records and the kit's header, and
names the cell, pin, table and slew of each value that lies more than 0.5 % from it. It also
fails, naming the pin, on a receiver group or table that is missing or garbled, a slew that has
no record or is missing, a pin without a receiver group and records without charge curves. The
second run measures DFFHQNx2_ASAP7_75t_R D rising at 20 ps in its Liberty state in a deck of its
own (`iris/templates/receiver.sp`, not the pin deck). A `.meas` finds the time at which the pin
crosses the delay threshold, and two more read the charge until that crossing and until the
ramp's end. Both receiver pieces are compared, because C1 of this pin differs between its edges
by less than the bound, and C2 by 5.5 %. The check printed these lines at tt:

```
  second run DFFHQNx2_ASAP7_75t_R/D rise: 0.561205 fF
  second run DFFHQNx2_ASAP7_75t_R/D fall: 0.555580 fF
  second run DFFHQNx2_ASAP7_75t_R/D receiver_capacitance1_rise at 20 ps: 0.435089 fF
  second run DFFHQNx2_ASAP7_75t_R/D receiver_capacitance2_rise at 20 ps: 0.619043 fF
pins check: PASS
```

The library built from the same records holds 0.435091 fF and 0.619019 fF (`iris check pins
--corner tt --lib build/lib/iris_seq_tt.lib` after `iris pincap --sample ci --corner tt`, at
commit 49c8f1d).

`signoff` compares each pin capacitance with its own charge over swing only within
a factor of 1.35, which is why the pin check holds the tighter bound. `signoff` judges the three
libraries at their corners, and its `[[rebuilt]]` items hold each committed library to the one
that CI rebuilds within 1 %. `signoff` does not judge receiver capacitance, so the pin check is
the only check of those values.

`synth/regs.v` holds four rising-edge registers and one falling-edge register. Yosys maps the
falling-edge register to DFFHQNx2_ASAP7_75t_R with an inverter on its clock, which stays a Yosys
gate because the library holds no combinational cell. It cannot map it to SDFLx1_ASAP7_75t_SL,
the library's only falling-edge flop, because `dfflibmap` takes only a flop whose `next_state`
is one pin or its complement, and the scan flop's is the multiplexer of D and SI.

The dcalc check reads each macro-boundary library with the driver library of its corner, which
it takes from `--drivers` (by default `lib/`). A boundary pin is an input with `max_transition`,
and these must be exactly the routed pins of the macro. In the netlist, each boundary pin is
driven by a BUFx2_ASAP7_75t_R of its own, whose input is a port at the macro's
`driver.input_slew_ps`, and every other pin of the macro is a port. `sta/dcalc.tcl` prints
`report_dcalc -digits 6` for each driver, and the check reads `total_output_net_capacitance` of
the rising and the falling arc. OpenSTA holds a capacitance in single precision in farads, so a
written value can come back one off in the sixth digit (15.143793 fF is printed as 15.143794
fF). The written value is therefore rounded the same way before it is compared. Any other
difference fails, naming the library, pin and edge. The check also fails on a missing or
unreadable library or driver library, on a library without a boundary pin, and on a report that
lacks a pin, an arc, its load, its delay or the macro's input slew.

Note that OpenSTA reads the same file as the check, so a value that is wrong in the file itself
(the two edges swapped, for example) passes. The check shows that OpenSTA applies each written
value to the right edge of the driver, not that the value is right.

`iris check dcalc --lib lib/iris_boundary_*.lib --drivers lib --lib-dir lib` at commit 9d96782
compared 94 pin edges of the 28 committed boundary libraries and passed.

The max_transition test (`transition_limits` in `iris/checks/dcalc.py`) reads the long macro's
admittance library of each corner from a folder. It drives the macro's CLK straight from a port
at 1.2 and at 0.99 times the library's own `max_transition`. At 1.2,
`report_check_types -max_slew -violators` must name `macro/CLK` with that limit and nothing
else, and at 0.99 it must report nothing. The unit tests run it on copies of the three libraries
in `tests/cases/boundary`, whose limits are 58.3 ps at tt, 31.0 ps at ff and 116.3 ps at ss.

The path check times the specification's path from an input port at 20 ps through one
BUFx2_ASAP7_75t_R into CLK of the `long` macro and through the macro's CLK to QN arc, with
1.44 fF on QN. OpenSTA (`sta/path.tcl`) reads the driver library of the corner from `--drivers`
and each written option of `long` from `--lib-dir`, clocks the macro from the input with a
propagated clock, and prints the driver's delay and the slew at the macro pin on both edges and
the arrival at QN for each edge of the input and of QN. A rising input must reach both QN
edges, because the arc is non_unate, and a falling input must reach neither. Any warning or
error of OpenSTA fails the check. The reference is an ngspice transient
(`iris/templates/path.sp`) of the buffer's netlist driving the macro's own netlist
`build/macros/long.sp`, which holds the whole route and both flops, with 1.44 fF on QN. The
input is an ideal ramp whose full-rail time follows from the 20 ps slew and the header's slew
thresholds, rising and then falling 1000 ps later. One transient runs for each QN edge, with
the flop's stored value set on its slave latch by `.ic` and D moved 200 ps before the input
rises to the level that makes QN switch, as in the arc decks. SETN and RESETN are held high and
CLK2 low. Each transient gives the delay from the input's 50 % point to QN's, and the delay to
the macro pin and its 10 % to 90 % slew on both input edges.

| Item | Bound | On a miss |
|---|---|---|
| arrival at QN, each QN edge, each written option and corner | within 10 % of the transient (the specification's timed path figure) | fails, and it never stands on the pending list |
| driver stage, the delay to the macro pin and the slew there, each input edge, in each transient | within 5 % or 2 ps, whichever is larger (the specification's arcs figure) | the corner stands on `signoff/pending` as `paths:driver_stage/CORNER` with its measured error |
| the driver alone into the admittance option's CLK rise capacitance at tt, rising | OpenSTA's driver delay within 1 % of ngspice | fails |

The check also fails on a corner without a written option of `long`, on a missing or unreadable
library, driver library, macro netlist or OpenSTA report, on a corner whose driver stage misses
without its row, and on a listed corner whose driver stage passes (the row is stale). It prints each figure,
the transient's head slew beside the pin's `max_transition`, and the pending row of each corner
whose driver stage misses. Its results go to `build/path/CORNER.json`, sealed with a digest,
and the report's timed path section reads them back and checks them. A library of `long`
without the arc gives no arrival at QN, and the check fails on it.

The driver stage misses at every corner, because one capacitance cannot stand for a resistive
route at the driver. OpenSTA's driver is 17 % to 28 % slower than the transient's, and its slew
at the pin 28 % to 57 % faster than the head's. `iris check path --lib-dir lib --drivers lib` at
commit 92b0a17 printed these figures for the committed admittance options, from the transient
of QN rising.

| Corner | Edge | Delay, OpenSTA (ps) | Delay, ngspice (ps) | Slew, OpenSTA (ps) | Head slew, ngspice (ps) | max_transition (ps) |
|---|---|---|---|---|---|---|
| tt | rise | 45.24 | 36.44 | 58.18 | 103.76 | 58.3 |
| tt | fall | 43.79 | 34.29 | 46.66 | 79.85 | 58.3 |
| ff | rise | 28.49 | 23.47 | 30.88 | 72.58 | 31.0 |
| ff | fall | 28.54 | 23.32 | 26.51 | 59.12 | 31.0 |
| ss | rise | 77.74 | 66.18 | 116.21 | 165.62 | 116.3 |
| ss | fall | 72.39 | 57.91 | 86.42 | 119.75 | 116.3 |

The whole path passes at every corner, with OpenSTA's arrival at QN 2.1 % to 6.7 % early.

| Corner | Option | QN edge | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---|---|
| tt | admittance | rise | 160.26 | 168.26 | -4.75 |
| tt | admittance | fall | 164.88 | 173.04 | -4.72 |
| ff | admittance | rise | 118.31 | 126.85 | -6.73 |
| ff | admittance | fall | 120.20 | 128.87 | -6.73 |
| ss | admittance | rise | 237.13 | 242.45 | -2.19 |
| ss | admittance | fall | 248.65 | 254.09 | -2.14 |
| ss | two_term_moment | rise | 236.96 | 242.45 | -2.27 |
| ss | two_term_moment | fall | 248.48 | 254.09 | -2.21 |

The second simulation of the driver gave 45.249 ps in ngspice against OpenSTA's 45.244 ps
(-0.010 %) into 12.249811 fF at tt. On the libraries that `make sample` builds, with the arc on
three slews and three loads, the path read -4.45 % at tt, -6.73 % at ff and -1.96 % at ss
(`iris check path --lib-dir build/lib --drivers build/lib` at commit 40a2b5d).

### The pending list

Each row of `signoff/pending` is a key, three spaces and a reason. The project's keys are
`cells:CELL`, `arcs:CELL/RELATED/PIN/TIMING_TYPE`, `pincap:CELL/ITEM`,
`study:METHOD/ROUTE/CORNER` or `study:ITEM`, `paths:driver_stage/CORNER`, `bench:ITEM` and
`boundary:MACRO/METHOD/CORNER`. A row of something that a tool cannot serve is
`FAMILY:TOOL/ITEM` (for example `boundary:signoff/capacitance`), and its reason begins with
`tool:`. signoff's own rows are `NAME:CHECK:ITEM`, with NAME a configuration in `signoff/`.
`iris boundary` and the study, boundary and path checks read the whole list before any other
work. They refuse a row of no known form, an unknown macro, method or corner, a key that stands
twice and a key not followed by three spaces, naming the file, the line and the key.

## Planted faults

`signoff run` plants each fault of `signoff/iris_cells.toml` and `signoff/iris_boundary.toml`
in a copy of the project and its build, and requires the named check or command to fail there.

| Fault | Planted by | Must fail |
|---|---|---|
| `rise_fall_swapped` | `tests/faults/swap_rise_fall.patch` swaps rise and fall of DFFHQNx2_ASAP7_75t_R D in the writer | the pin check, naming that pin |
| `ff_as_pf` | `tests/faults/ff_as_pf.patch` writes the unit as pF | `signoff` arcs, on the capacitances |
| `icg_length` | `tests/faults/icg_length.py` doubles L of each device that ENA gates in `build/netlists/ICGx3_ASAP7_75t_L.sp` and characterises the cell and its arcs on the CI grid again at tt | `signoff` rebuilt on `lib/ci/iris_seq_tt.lib`, where ENA reads 0.5297 fF against 0.4370 fF (`signoff run` in `.ci/run` at commit f9030d3) |
| `icg_length_adapter` | the same script with `--edit-only` | the adapter check, naming device NM0 |
| `two_term_sign` | `tests/faults/two_term_sign.patch` flips the sign of the second-derivative term of two_term | `test_two_term_matches_hand_calculation` of `tests/test_loads.py`, by name |
| `lumped_nc` (`signoff/iris_boundary.toml`) | `tests/faults/lumped_nc.patch` makes lumped count nC in place of (n + 1)C | the boundary check's hand calculation on `short` D |
| `two_term_sign_boundary` (`signoff/iris_boundary.toml`) | `tests/faults/two_term_sign.patch` | the boundary check's hand calculation on `short` ENA |
| `detector` | `tests/faults/detector_tapped.patch` lets the detector pass over a gate or subcircuit pin on an interior node | `test_ladder_tapped_by_a_gate_at_mid_length_is_refused_by_name` of `tests/test_chains.py`, by name |

## Layout

| Path | Contents |
|---|---|
| `iris/` | the package: kit adapter, runner, pin capacitance, arc tables, Liberty writer and reader, pending list reader, ladder, load models, regime rule, study, figures, chain detector, report sections, command line |
| `iris/templates/` | SPICE deck and Liberty templates |
| `iris/cells.toml` | the cells, their functions and their storage nets |
| `iris/arcs.toml` | the timing arcs, their extra grid points, moving side inputs, storage, when conditions, settling windows and CI grids |
| `iris/samples.toml` | the `run`, `ci` and `drivers` samples of pin capacitance |
| `iris/checks/` | the project's own checks |
| `lib/` | committed libraries, generated by `make run` and `make full`; `lib/ci/` the per-cell libraries on the CI arc grid |
| `sta/` | Tcl scripts that OpenSTA runs for the boundary libraries, the dcalc and path checks and the tests |
| `tools/` | `tools/stage` (times a stage of a make target) and `tools/release` (the release's pending check and tag) |
| `signoff/` | the `signoff` configuration, the locked limits and the pending list |
| `spec/acceptance.toml` | the specification's figures (locked) |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults, `tests/fixtures/` the routed design's parasitics |
| `benchmarks/` | `benchmarks/pincap.py` (run with `make benchmark`), `benchmarks/ladder.py` (run with `make benchmark-ladder`), `benchmarks/direct_run.py` (run with `make benchmark-direct`), `benchmarks/scan_flop.py`, `benchmarks/tail.py` and `benchmarks/usage.py` (CPU and memory of a build from `build/usage.jsonl`) |
| `doc/` | the design review table, the report and the benchmark figures; `doc/figures/` holds the design grid's histograms, generated by `make full` |
