# iris-ladder

iris-ladder measures the input pins of ASAP7 sequential cells in ngspice and writes the
per-cell Liberty that macro integrators load. Later steps put a uniform RC ladder in front of
each pin, compare the reduced load models of the RC long-chain paper against full
transistor-level runs, and write the macro-boundary Liberty.

## Commands

| Command | What it does |
|---|---|
| `make run` | Installs what it needs into `.venv`, characterises the default sample (DFFHQNx2_ASAP7_75t_R and DLLx1_ASAP7_75t_R at tt), and writes `lib/iris_seq_tt.lib` and `doc/report.md` |
| `make test` | Runs the unit tests, rebuilds the sample into `build/`, runs the project's checks and then `signoff run signoff/iris_cells.toml` |

`.ci/run` installs the Debian and Python packages that it uses into a fresh virtual environment,
runs `make test` with an empty HOME, prints the time of each stage and then prints
`signoff/pending`.

## Tools

The project needs these tools on PATH, as the `chip` machine provides them:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation, with the kit's `bsimcmg.osdi` and `7nm_TT.pm`, `7nm_FF.pm` and `7nm_SS.pm` |
| OpenSTA (`sta`) | reads every Liberty file, through `signoff` |
| Yosys | maps `synth/regs.v` onto the written library with `dfflibmap` |
| `signoff` | the project's sign-off |

`signoff` is the sign-off. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`. The pending list also names every cell, corner, model and fault of the
specification that is not built yet, so a release can be cut only when it is empty.

The kit is ASAP7 under `$PDK_ROOT` (netlists and model cards) and the flow's ASAP7 platform
under `$FLOW_HOME` (the shipped SEQ Liberty headers and the LEF). The Python packages are
NumPy, joblib, Jinja2, liberty-parser and pytest, all from PyPI.

## How a pin is measured

`iris/kit.py` copies each cell from the kit's `.sp` netlist, with its parasitic subckts, into
`build/netlists/CELL.sp`. Each device is renamed with a leading N, because ngspice binds OSDI
devices by that letter, and `W=` is dropped, because BSIM-CMG takes `nfin`. After the copy every
device's model, L and nfin is compared with the kit's netlist, and any difference stops the run
with the cell and device named.

The pin is driven by an ideal ramp whose full-rail time is the slew over the span between the
slew thresholds of the kit's header (0.8 for 10 % to 90 %). The source current is integrated from
the start of the ramp until 200 ps after its end, and the charge over VDD is the capacitance of
that edge. Every static state of the other inputs and of the stored value is measured at 5, 10,
20, 40 and 80 ps. The stored value of an opaque latch is set with `.ic` on one node of each of
its two storage nets, and a run fails when a storage net sits between 10 % and 90 % of VDD at
the start of the ramp.

A held copy of the cell runs beside the full copy in the same transient. In it the drain and
source nets of the devices that the pin gates, and the nets coupled to the pin by a parasitic
capacitor, are pinned at their operating point by 1 uF to ground, which holds them within
nanovolts. Its charge is the static part, and the Miller part is the total less the static part.
The charge during the ramp alone is recorded as the ramp-window capacitance for the ladder
models.

The Liberty value of a pin and edge is its largest state at 20 ps, and `capacitance` is the
larger of rise and fall. `doc/report.md` keeps every state.

## Runs and the cache

One deck holds every state, edge and copy of one pin, and every slew runs inside that one
ngspice session as a `.control` sequence of `alter` and `tran`, so the models load once a deck.
Decks run in a joblib pool of two workers, each in its own folder, with `set num_threads=1`.
The cache key is the SHA-256 of the deck text and the bytes of the OSDI binary, the model card
and the cell netlist. A deck is accepted only when every point has its own transient plot that
reached its stop time, every measure parsed, and ngspice printed no warning or error beyond the
known model-card notices. A failed deck raises with its path and point, and nothing of it is
cached.

## Checks

| Check | Command | Bound |
|---|---|---|
| adapter | `iris check adapter` | every device's model, L and nfin equal to the kit's |
| kit | `iris check kit --lib LIB` | median error against the kit's NLDM pin capacitances at most 25 % |
| pins | `iris check pins --lib LIB` | every rise and fall capacitance within 0.5 % of its record, and DFFHQNx2_ASAP7_75t_R D within 0.5 % of a second ngspice run |
| synthesis | `python -m iris.checks.synth --liberty LIB` | every register of `synth/regs.v` maps to DFFHQNx2_ASAP7_75t_R |

The pin check fails on a library value that has no record from the same build, so a library that
was not rebuilt with the current measurement code cannot pass it. `signoff` compares each pin
capacitance with its own charge over swing only within a factor of 1.35, which is why the pin
check holds the tighter bound.

## Layout

| Path | Contents |
|---|---|
| `iris/` | the package: kit adapter, runner, pin capacitance, Liberty writer, command line |
| `iris/templates/` | SPICE deck and Liberty templates |
| `iris/cells.toml` | the cells, their functions and their storage nets |
| `iris/checks/` | the project's own checks |
| `lib/` | committed libraries, generated by `make run` |
| `signoff/` | the `signoff` configuration, the locked limits and the pending list |
| `spec/acceptance.toml` | the specification's figures (locked) |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `benchmarks/` | `benchmarks/pincap.py`, run with `make benchmark` |
| `doc/` | the design review table, the report and the benchmark figures |
