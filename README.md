# iris-ladder

iris-ladder measures the input pins of ASAP7 sequential cells in ngspice and writes the
per-cell Liberty that macro integrators load, one library a corner (tt, ff and ss). Later steps put a uniform RC ladder in front of
each pin, compare the reduced load models of the RC long-chain paper against full
transistor-level runs, and write the macro-boundary Liberty.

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
NumPy, joblib, Jinja2, liberty-parser and pytest from PyPI.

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
`lib/iris_seq_tt.lib`, `lib/iris_seq_ff.lib`, `lib/iris_seq_ss.lib` and `doc/report.md`. The
sample is every input of the six cells below at every corner, every slew and every state.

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
`state_function`. The run sample leaves out one group of points: the 80 ps point of
SDFLx1_ASAP7_75t_SL D and SI at ss, which misses the end-current check (see "How a pin is
measured") and stands on the pending list.

The pin stage runs 1704 decks and prints a line as each one finishes. The first run in a clean
clone took 22 minutes on two cores (`taskset -c 2,3 make run` at commit 5a4c1ad, 1296 s in all,
of which the pin stage took 1257 s), wrote the three libraries byte for byte as committed, and
printed this at the start and end of its pin stage:

```
pincap: sample run: DFFHQNx2_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx2_ASAP7_75t_L ICGx3_ASAP7_75t_L SDFLx1_ASAP7_75t_SL DFFASRHQNx1_ASAP7_75t_R at tt ff ss
pincap: 1704 decks, 5048 points, 2 workers
pincap: deck 1/1704 pincap/tt/DFFHQNx2_ASAP7_75t_R/CLK/rise/D=0,stored=0/held: ran, 0.3 s
...
pincap: deck 1704/1704 pincap/ss/DFFASRHQNx1_ASAP7_75t_R/SETN/fall/CLK=1,D=1,RESETN=1,stored=1/full: ran, 2.4 s
DFFHQNx2_ASAP7_75t_R tt: 80 records
...
DFFASRHQNx1_ASAP7_75t_R ss: 400 records
pincap: 1704 decks, 5048 points, 0 from cache, 1255.5 s
```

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
| `build/lib/` | the libraries that `make sample` rebuilds from the CI sample for the checks |
| `build/signoff/` | the reports of `signoff run` |
| `lib/` | the committed libraries, one a corner, written by `make run` |
| `doc/report.md` | the pin capacitance report, written by `make run` |

## Running iris yourself

The command is `.venv/bin/iris` (or `.venv/bin/python -m iris.cli`). It finds the project's
root by itself, so `build/`, `doc/report.md` and `spec/acceptance.toml` are found from any folder.
Paths that you give it (`--out`, `--lib`, `--build`) are taken from your current folder.

| Command | What it does |
|---|---|
| `iris pincap [--sample run] [--corner C ...] [--cells CELL ...]` | measures every input of the sample's cells at its corners and writes their records |
| `iris liberty --corner C [--cells CELL ...] --out LIB` | writes a per-cell library from the records of one corner |
| `iris report --lib LIB ...` | writes `doc/report.md` from the libraries and the records |
| `iris check adapter [--cells CELL ...]` | compares each copied device with the kit's netlist |
| `iris check kit --lib LIB ...` | compares libraries with the kit's NLDM pin capacitances |
| `iris check pins --corner C --lib LIB` | compares a library with its records and measures one pin again |

A sample is a named entry of `iris/samples.toml`: its cells, corners and slews, whether held
copies run, and extra slews or held copies on named pins. `run` is every slew and state with
held copies. `ci` is every state at 20 ps at every corner, with every slew on the pins that the
macros will use (DFFHQNx2_ASAP7_75t_R CLK and D, DLLx1_ASAP7_75t_R D and
DFFASRHQNx1_ASAP7_75t_R SETN at tt, and ICGx3_ASAP7_75t_L ENA at every corner) and held copies
on DFFHQNx2_ASAP7_75t_R at tt. An entry can also leave slews out of named pins at named corners,
but never the Liberty slew of 20 ps. `--corner` and `--cells` narrow a sample. The kit and pin checks find each library's corner from its name
(`iris_seq_tt`) and fail when the library's voltage and temperature are not that corner's. The
pin check also fails when that corner is not the one given with `--corner`.

Each command prints one line starting `iris:` and exits 2 when it stops on bad input, a failed
run or a file that it cannot read or write. A run stopped by SIGTERM exits 143.

## Make targets

| Target | What it does |
|---|---|
| `make install` | makes `.venv` and installs the package with its test packages |
| `make run` | measures the `run` sample and writes the three libraries and `doc/report.md` |
| `make lib` | writes the three libraries again from the records in `build/` |
| `make report` | writes `doc/report.md` again from the committed libraries and the records |
| `make unit` | runs the unit tests |
| `make sample` | measures the `ci` sample into `build/` and writes the three libraries under `build/lib/` |
| `make checks` | runs the adapter, kit, pin (each corner) and synthesis checks |
| `make check-pins` | runs the pin check at each corner without its second ngspice run |
| `make check-adapter` | runs the adapter check on every cell of the `run` sample |
| `make signoff` | runs `signoff run signoff/iris_cells.toml` |
| `make test` | runs `unit`, `sample`, `checks` and `signoff` in that order |
| `make pending` | prints `signoff/pending` |
| `make benchmark` | runs `benchmarks/pincap.py` |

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
that edge. The ramp runs at a fixed largest step of a fiftieth of its full-rail time. Each point
also checks that the source current at the end of the window is under 1 % of its peak, and fails
naming the cell, pin, edge, state, corner, slew and copy when it is not, so a node still
switching at the end of the window cannot cut the charge short. At ss the unselected scan input
of SDFLx1_ASAP7_75t_SL (D with SE high, SI with SE low) gates a stack whose nodes float and leak
for over a nanosecond, so its 80 ps points fail this check. `benchmarks/tail.py` shows the
charge of such a state against longer tails.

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

The Liberty value of a pin and edge is its largest state at 20 ps, `capacitance` is the larger
of rise and fall, and `rise_capacitance_range` and `fall_capacitance_range` run from the least
to the largest state at 20 ps. `doc/report.md` keeps every state.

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
the log reports that method's completion. A log that stops early (a full disk, a killed ngspice)
is reported as such before any point is blamed. A failed deck raises with its path and point,
and nothing of it is cached.

The cache key is the SHA-256 of the deck text, with each input's path replaced by its place in
the deck's list, and the bytes of the OSDI binary, the model card and the cell netlist. Moving
the clone therefore keeps its cache. Each entry stores a digest of its key, deck name and values.
On every read the digest is checked and the values pass the same checks as a fresh log. An entry
that fails is moved to `build/cache/rejected/`, named in one `iris:` line, and its deck runs
again.

Each records file carries the digest of the measuring code (`iris/run.py`, `iris/pincap.py`,
`iris/kit.py`, `iris/templates/pincap.sp` and `iris/cells.toml`) and the plan that made it (the
slews of each pin and whether its held copies ran). Before anything reads records, they are
checked against that digest, the cell table and the plan: every pin, edge, state and slew of the
plan must stand exactly once with finite values, and static and Miller parts stand exactly where
held copies ran. Records of other code, or with a state missing, stop the reader with the file
and the record named. Every file is written through a temporary name of its own and renamed into
place, so runs started together in one clone do not disturb each other.

## Checks

| Check | Command | Bound |
|---|---|---|
| adapter | `iris check adapter` | every device's model, L and nfin equal to the kit's |
| kit | `iris check kit --lib LIB ...` | median error of `rise_capacitance` and `fall_capacitance` against the kit's NLDM tables at most 25 %, over every cell, pin, edge and corner together |
| pins | `iris check pins --corner C --lib LIB` | every rise and fall capacitance and both ends of each range within 0.5 % of its record, and at tt DFFHQNx2_ASAP7_75t_R D within 0.5 % of a second ngspice run |
| synthesis | `python -m iris.checks.synth --liberty LIB` | every register of `synth/regs.v` maps to DFFHQNx2_ASAP7_75t_R, the rising-edge ones clocked straight from `clk` and the falling-edge one through one inverter |

The kit check also prints each corner's median and both ends of every range beside the kit's,
and these are not gated. The pin check runs at every corner in CI and fails on a library value
that has no record from the same build and on records made by other measuring code, so a library
that was not rebuilt with the current measurement code cannot pass it. `signoff` compares each
pin capacitance with its own charge over swing only within a factor of 1.35, which is why the pin
check holds the tighter bound. `signoff` judges the three libraries at their corners, and its
`[[rebuilt]]` items hold each committed library to the one that CI rebuilds within 1 %.

`synth/regs.v` holds four rising-edge registers and one falling-edge register. Yosys maps the
falling-edge register to DFFHQNx2_ASAP7_75t_R with an inverter on its clock, which stays a Yosys
gate because the library holds no combinational cell. It cannot map it to SDFLx1_ASAP7_75t_SL,
the library's only falling-edge flop, because `dfflibmap` takes only a flop whose `next_state`
is one pin or its complement, and the scan flop's is the multiplexer of D and SI.

## Planted faults

`signoff run` plants each fault of `signoff/iris_cells.toml` in a copy of the project and its
build, and requires the named check or command to fail there.

| Fault | Planted by | Must fail |
|---|---|---|
| `rise_fall_swapped` | `tests/faults/swap_rise_fall.patch` swaps rise and fall of DFFHQNx2_ASAP7_75t_R D in the writer | the pin check, naming that pin |
| `ff_as_pf` | `tests/faults/ff_as_pf.patch` writes the unit as pF | `signoff` arcs, on the capacitances |
| `icg_length` | `tests/faults/icg_length.py` doubles L of each device that ENA gates in `build/netlists/ICGx3_ASAP7_75t_L.sp` and characterises the cell again at tt | `signoff` rebuilt on `lib/iris_seq_tt.lib`, where ENA reads 0.5297 fF against 0.4370 fF (`signoff run` in `.ci/run` at commit f9030d3) |
| `icg_length_adapter` | the same script with `--edit-only` | the adapter check, naming device NM0 |

## Layout

| Path | Contents |
|---|---|
| `iris/` | the package: kit adapter, runner, pin capacitance, Liberty writer, command line |
| `iris/templates/` | SPICE deck and Liberty templates |
| `iris/cells.toml` | the cells, their functions and their storage nets |
| `iris/samples.toml` | the `run` and `ci` samples of pin capacitance |
| `iris/checks/` | the project's own checks |
| `lib/` | committed libraries, generated by `make run` |
| `signoff/` | the `signoff` configuration, the locked limits and the pending list |
| `spec/acceptance.toml` | the specification's figures (locked) |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `benchmarks/` | `benchmarks/pincap.py` (run with `make benchmark`), `benchmarks/scan_flop.py` and `benchmarks/tail.py` |
| `doc/` | the design review table, the report and the benchmark figures |
