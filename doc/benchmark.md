# Pin capacitance benchmark

The benchmark runs one pin, DFFHQNx2_ASAP7_75t_R CLK at tt, in three deck forms that are rendered
by the same code, and compares their CPU time. Each deck is rendered with ngspice `rusage all`
lines, one before the first point and one after each point, so the log shows where the deck's
time goes. The pin has eight states over its two edges (D and the stored value, four on each edge).

| Form | Decks | Instances a deck | Points a deck |
|---|---|---|---|
| Old form, one deck a pin (as at commit 7926f91) | 1 | 16, every state of both edges, full and held | 5 |
| New form, one deck a pin, edge and state (the product form) | 16 | 1 | 5 for the full copy, 1 at 20 ps for the held copy |
| Parallel states per edge, for comparison | 4 | 4, every state of one edge | 5 for the full copies, 1 at 20 ps for the held copies |

The new form was chosen because the operating point of DFFASRHQNx1_ASAP7_75t_R failed with
several states as parallel instances (case C4 of the design review), and because it costs less
CPU, as the figures below show.

## Running the benchmark

You run the benchmark with `make benchmark` or `.venv/bin/python benchmarks/pincap.py`. CI does
not run it. The script deletes `build/benchmark/` first, so no deck can come from the cache, and
it runs every deck on one worker, one after another, so the forms never compete for cores. A run
takes about eight minutes, most of it in the old-form deck. To keep it off the cores that other
jobs use, you can start it under `taskset`.

The script prints the command, the commit, one line a deck as it runs, the profile of every
point and a summary table. A missed goal prints "no" in the table and the script still exits 0.
A deck that fails, a result that comes from the cache of the fresh folder, or an rusage line that
cannot be parsed stops the script with exit status 1.

The figures are taken as follows.

| Figure | Source |
|---|---|
| CPU of a deck | user and system time of the ngspice child, from `getrusage(RUSAGE_CHILDREN)` before and after the deck |
| CPU per state and edge | CPU of all decks of a form over the eight states |
| Load time | ngspice's "Total elapsed time" at the rusage call before the first point, which covers loading the OSDI model, the model card and the netlist |
| Load share | load time over the "Total elapsed time" at the end of the deck |
| Time points | increase of "Transient timepoints" over the point |
| Iterations | increase of "Transient iterations" over the point |
| Transient | increase of "Transient analysis time" over the point |
| Operating point | increase of "Total analysis time" less that of "Transient analysis time" |
| Point | increase of "Total elapsed time" over the point |
| Warm rerun | wall time of a second run of the new-form decks, over the wall time of their cold run |
| Peak memory | `/usr/bin/time -f %M` around ngspice |

ngspice's rusage counters add up over the session, so each point's figures are differences
between the calls around it. ngspice starts its transient clock after the initial solution is
printed, so the operating point time also holds the analysis setup and that printout. The
profiled new-form decks are checked to be the product decks apart from their rusage lines.

## Figures

The figures were printed by `/work/main/.venv/bin/python benchmarks/pincap.py`, started under
`taskset -c 6,7`, at commit 7c199b1 (with uncommitted changes). The uncommitted changes were this
script and this page, and the script was committed unchanged in the next commit, so the decks
and the measuring code are those of 7c199b1. The machine has 8 cores, each
ngspice runs on one thread (`set num_threads=1`), and the decks ran one after another.

| Measure | Figure | Goal | Met |
|---|---|---|---|
| Old form, CPU | 1 deck, 16 instances, 5 points, 205.2 s | | |
| New form, CPU | 16 decks, 16 instances, 48 points, 17.0 s | | |
| Parallel states per edge, CPU | 4 decks, 16 instances, 12 points, 44.1 s | | |
| Load share over the new form's 16 decks | 0.90 % (0.153 s of 16.915 s) | under 5 % | yes |
| Load share of the largest new-form deck | 6.06 % (0.014 s of 0.231 s) | under 5 % | no |
| CPU per state and edge, old form | 25.65 s | | |
| CPU per state and edge, new form | 2.12 s | | |
| CPU per state and edge, parallel states per edge | 5.51 s | | |
| Old form over new form | 12.09x | at least 1.6x | yes |
| Warm rerun of the new form | 16 of 16 decks cached, 0.02 s against 17.3 s cold, 0.13 % | under 5 % | yes |
| ngspice peak memory, largest new-form deck (CLK rise, D=0, stored=0, full copy, 5 points) | 13,672 kB | | |
| ngspice peak memory, old-form deck | 35,556 kB | | |

The old form also runs its held copies at every slew, where the new form runs them at 20 ps
only, so part of the CPU gain comes from the four held points that the new form leaves out.

The load share goal is met over the pin but missed by one deck. The held decks have one point and
take 0.22 s to 0.27 s, so a load of 9 ms to 14 ms is 3.4 % to 6.1 % of each of them. The held
deck of CLK falling with D=1 and stored=0 loaded in 14 ms and reached 6.06 %, and the other seven
held decks stayed under 4.6 %. The miss stands on the pending list as `bench:load_share`.

## Profile

The old-form deck loaded in 0.055 s of its 205.2 s.

| Slew (ps) | Time points | Iterations | Operating point (s) | Transient (s) | Point (s) |
|---|---|---|---|---|---|
| 5 | 1744 | 4142 | 4.903 | 17.308 | 22.228 |
| 10 | 904 | 2600 | 4.851 | 11.870 | 16.742 |
| 20 | 615 | 12990 | 4.492 | 53.770 | 58.278 |
| 40 | 785 | 22897 | 4.941 | 96.619 | 101.575 |
| 80 | 169 | 463 | 4.645 | 1.683 | 6.345 |

The new form's decks loaded in 0.153 s together, of their 16.915 s. The table sums each point
over the eight states, so each row holds eight decks.

| Copy | Slew (ps) | Time points | Iterations | Operating point (s) | Transient (s) | Point (s) |
|---|---|---|---|---|---|---|
| full | 5 | 13952 | 29867 | 0.469 | 5.322 | 5.801 |
| full | 10 | 7232 | 16300 | 0.467 | 2.922 | 3.398 |
| full | 20 | 3872 | 10771 | 0.470 | 1.902 | 2.379 |
| full | 40 | 2195 | 9810 | 0.467 | 1.711 | 2.184 |
| full | 80 | 1352 | 3347 | 0.466 | 0.596 | 1.072 |
| held | 20 | 3872 | 8134 | 0.479 | 1.442 | 1.928 |

The transient takes most of a deck's time in both forms, 88 % of the old-form deck (181.3 s) and
82 % of the new form (13.9 s). The operating point takes 12 % of the old-form deck and 17 % of
the new form, and loading the model card and the netlist takes under 1 %. The earlier version of
this page said that the operating point took most of a deck's time, which this run does not bear
out.

Most of the old form's time goes to its 20 ps and 40 ps points, which took 150.4 s of transient
at 21 and 29 Newton iterations an accepted time point. The single-state decks needed 2 to 7
iterations a time point. The parallel fall deck of the third form shows the same rise at 20 ps
and 40 ps (12,152 and 23,210 iterations) while the parallel rise deck does not. The falling states of one
deck share one time step and one Newton solve, and together they need far more iterations a
time point than any of them alone.

## Scan flop decks

SDFLx1_ASAP7_75t_SL has four inputs, so each pin has 16 states an edge (the other three inputs
and the stored value, because one of its two latches is always opaque). Each state runs as a
deck of its own, as for every cell, so no deck holds more than one instance.
`benchmarks/scan_flop.py` runs every deck of the cell at ss in the `run` sample without the
cache, four at a time, each ngspice under `/usr/bin/time`, and reads each log for the method
that reached each operating point.

The figures were printed by `/work/main/.venv/bin/python benchmarks/scan_flop.py`, started under
`taskset -c 4-7`, at commit 5a4c1ad. The tree held uncommitted changes to the README, the design
review and the pending list only, so the decks and the measuring code are those of 5a4c1ad.

| Measure | Figure |
|---|---|
| Decks (full copies at 5 to 80 ps, held copies at 20 ps) | 256, with 704 points |
| Decks that reached every point | 256 |
| ngspice peak memory, median deck | 14,002 kB |
| ngspice peak memory, largest deck (D fall, CLK=0 SE=1 SI=0 stored=1, full copy) | 14,396 kB |
| Operating points reached by dynamic gmin stepping | 704 of 704 |
| Operating points that needed true gmin stepping, source stepping or the transient op | 0 |

Every operating point of the cell's decks needs dynamic gmin stepping, which the runner accepts
because ngspice reports its completion each time, and none needs a later method. No deck needs to
be split further.

## Charge against the tail

The end-current check of commit 5a4c1ad failed the 80 ps points of SDFLx1_ASAP7_75t_SL D (with
SE high) and SI (with SE low) at ss (case C6 of the design review). That check has since been
replaced by the settle check (case R10), and the script now prints each tail's charge less the
static current and its charge still to come. The table below is the earlier script's, at the
earlier commit. `benchmarks/tail.py` runs the full copy of
one such state with the product's 200 ps tail and with longer ones. The figures below were
printed by `/work/main/.venv/bin/python benchmarks/tail.py` (its defaults: D rising, CLK=0 SE=1
SI=0 stored=1, ss, 80 ps) at commit 5a4c1ad.

| Tail (ps) | Total (fF) | Ramp window (fF) | End current (A) | Share of peak (%) |
|---|---|---|---|---|
| 200 | 0.3702 | 0.3599 | 3.08e-08 | 1.28 |
| 400 | 0.3798 | 0.3599 | 3.02e-08 | 1.26 |
| 800 | 0.3986 | 0.3599 | 2.86e-08 | 1.19 |
| 1600 | 0.4285 | 0.3599 | 1.38e-08 | 0.57 |

The ramp-window capacitance does not move, but the total grows by 16 % from a 200 ps to a
1600 ps tail, because the floating stack under the unselected input keeps leaking. At 20 ps the
same state reads 0.3674 fF with an end current of 0.33 % of its peak, between the least state
(0.3451 fF) and the largest (0.5237 fF) of D rising at ss in the records of the clean-clone
`make run` at commit 5a4c1ad, so it
sets neither end of the written range.

With the settle check, `.venv/bin/python benchmarks/tail.py --pin SI --state "CLK=0 D=0 SE=0
stored=1" --slew 20` at commit 5116ff8 (SDFLx1_ASAP7_75t_SL SI rising at ss, the state of case
R10) printed this. The static current is the charge taken out, and the state settles only at
the last tail.

| Tail (ps) | Total (fF) | Ramp window (fF) | Static current (fF) | To come (%) | Settled |
|---|---|---|---|---|---|
| 200 | 0.3958 | 0.3815 | +0.00000 | 175.64 | no |
| 400 | 0.4055 | 0.3815 | +0.00001 | 129.72 | no |
| 800 | 0.4243 | 0.3815 | +0.00002 | 81.79 | no |
| 1600 | 0.4554 | 0.3815 | +0.00004 | 7.34 | no |
| 3200 | 0.4626 | 0.3815 | +0.00007 | 0.00 | yes |

## Load models against one ngspice ladder run

`benchmarks/ladder.py` (run with `make benchmark-ladder`) times the six load methods of
`iris/loads.py` over the design grid of the study, and one ngspice run of the ladder alone at
the grid's largest n. The grid holds 84 ladders (n = 4, 8, 16, 32, 64 and 128, at each of the
six segment time constants and each of eight M2 and M3 routes of 20, 50, 100 and 200 um), four
slews (10, 20, 40 and 80 ps) and both edges, 672 points in all. The end load is a fixed 0.56 fF
capacitor, because the benchmark reads no pin records. The ngspice run is the two-transient deck
of `iris check ladder` at n = 128, tau = 1e-11 s and 20 ps, from a fresh folder so that nothing
comes from the cache. Model time is the Python process's CPU time, and ngspice time is the
child's user and system time.

The figures below are the medians of three runs of `.venv/bin/python benchmarks/ladder.py`
under `taskset -c 6` at commit 06dd9fe, on an otherwise idle core.

| Method | CPU over 672 points (s) |
|---|---|
| admittance | 1.202 |
| lumped | 0.003 |
| two_term | 0.003 |
| two_term_moment | 0.017 |
| two_node | 0.049 |
| regime | 0.683 |
| all six | 1.958 |
| one ngspice run of the ladder, n = 128 | 0.061 |

All six methods over the whole grid cost about 32 ngspice runs of the bare ladder (27.8, 32.4
and 33.4 in the three runs). The admittance method takes most of it, because it finds the exact
end slew by passes, and each pass solves for two crossings of the end node. The regime method
calls it wherever the rule finds the same order.

### The admittance method with a charge curve

The admittance method of the study integrates the exact ladder once a point with the sink's
charge curve as its end (review case R18). The benchmark times that integration over the same
672 points with the two-capacitance end load of `iris check ladder` (0.9 fF below half the swing,
1.6 fF above it). One run of `.venv/bin/python benchmarks/ladder.py` at commit a655117, on a
machine whose eight cores were all busy with other runs, gave 18.9 s of CPU over the 672 points
(28.2 ms a point), 4.1 times the modal admittance of the same run (4.6 s). The direct runs of
the design grid took 10.82 CPU hours for 34,272 points (1.14 s a point, section "Full build"
below), so the integration adds about 2.5 % to a point's cost.

## Direct run in one transient and in two

`benchmarks/direct_run.py` runs one point of the study, DFFHQNx2_ASAP7_75t_R CLK rising at tt
with n = 100, tau = 1e-11 s and a 15 ps slew, in the study's own deck and in two other forms.
The two-transient form is the product: the head charge at the fixed step t_w/200 until the ramp
ends, then the crossings from zero at a largest step of a 2000th of the stop time. The
one-transient form runs the whole point at the fixed step t_w/200 until the end node crosses.
The third form is the product with its second transient at half its step. Every ngspice ran
under `/usr/bin/time` from a fresh folder, so nothing came from the cache. Time points are each
transient's `length(time)`, CPU is the child's user and system time, and peak memory is
`/usr/bin/time`'s maximum resident set.

The figures below were printed by `.venv/bin/python benchmarks/direct_run.py` under
`taskset -c 7` at commit 03f27d9.

| Form | Time points | CPU (s) | Peak memory (kB) | C_eff (fF) | End crossing (ps) |
|---|---|---|---|---|---|
| two transients (the product) | 1370 | 0.6 | 14,032 | 0.30093 | 41302.3 |
| one fixed-step transient | 440,667 | 149.5 | 54,572 | 0.30093 | 41301.2 |
| two transients, second at half its step | 2395 | 1.0 | 13,740 | 0.30093 | 41301.7 |

The two forms agree on C_eff to five digits and on the end crossing within 1.1 ps of 41.3 ns.
The one-transient form costs about 250 times the CPU and four times the memory, although it
saves only the vectors that the deck reads. Halving the second transient's step moves the end
crossing by 0.0015 %, under the 0.1 % that the study needs.

## Delay and slew tables

The full grids of every arc at the three corners ran with `.venv/bin/python -m iris.cli arcs
--workers 6` on the code of commit 1883201, and their records were written again from the cache
by the same command at commit cc16d57 (945 decks, all from the cache, 17 s). The figures below
were printed by `benchmarks/usage.py --build build --depth 3` from that build's usage log. CPU is
the user and system time of each deck's ngspice. The grid of the design study ran on four other
workers at the same time, so the worker times are not figures of the decks alone. Every deck
with the same text runs once, so the clock gate's `combinational_fall` groups add no deck.

| Cell | Decks a corner | CPU at tt (s) | CPU at ff (s) | CPU at ss (s) |
|---|---|---|---|---|
| BUFx2_ASAP7_75t_R | 14 | 35.7 | 55.7 | 30.0 |
| DFFHQNx2_ASAP7_75t_R | 14 | 81.3 | 91.0 | 83.1 |
| DLLx1_ASAP7_75t_R | 28 | 106.1 | 94.5 | 108.2 |
| DHLx2_ASAP7_75t_L | 28 | 77.0 | 88.6 | 90.8 |
| ICGx3_ASAP7_75t_L | 49 | 212.5 | 250.9 | 242.5 |
| SDFLx1_ASAP7_75t_SL | 56 | 934.3 | 2262.0 | 749.8 |
| DFFASRHQNx1_ASAP7_75t_R | 126 | 983.9 | 962.9 | 927.5 |

The five newer cells took 8,093 CPU seconds (2.25 CPU hours), against the tenfold of the flop's
67 s a corner that the plan expected. The scan flop at ff is the largest share, with decks of 30
to 40 s against about 10 s at tt, and the cause was not looked into. The set-reset flop has the
most side states (18 state and edge pairs a corner).

### The CI arc grid

`make sample` runs `iris arcs --grid ci`. Its cost was measured with
`taskset -c 6,7 .venv/bin/python -m iris.cli arcs --grid ci --workers 2 --build
/tmp/cimeasure/build` at commit cc16d57, into an empty build folder, while four workers of the
design grid, a boundary build and two test runs shared the other cores. The command took 515 s.

| Decks | Ran | CPU (s) |
|---|---|---|
| BUFx2_ASAP7_75t_R and DFFHQNx2_ASAP7_75t_R, full grids at three corners | 84 | 392.2 |
| the five newer cells at tt, 3 slews by 3 loads | 123 | 539.2 |
| the five newer cells at ff and ss, one point | 82 | 56.4 |
| all | 289 | 987.8 |

The reduced arcs add about 300 s to the stage on two workers, most of it at tt, where the
320 ps slew and the largest load of the set-reset and scan flops cost the most.

## Full build

`make full FULL_WORKERS=8` ran once at commit e02bd34, on the eight cores of the machine. Its
pin stage took every deck from the cache of `iris pincap --sample run --workers 5`, run a few
minutes before with the same measuring code (the README's first run), and its slices and design
grid ran in full. Two CI runs of `.ci/run` shared two of the cores during the last hour of the
grid, so the wall times below are longer than on an idle machine. The CPU and memory come from
`build/usage.jsonl`, one line a deck as it ran, read by `.venv/bin/python benchmarks/usage.py
--depth 2` (the last run of each deck).

| Stage | Decks | Points | CPU (h) | Wall time |
|---|---|---|---|---|
| pin capacitance, `run` sample | 1848 | 8473 | 1.12 | 758.5 s on five workers, in the earlier run |
| slices at tt, ff and ss | 312 | 840 | 0.17 | 114 s on eight workers |
| design grid | 8568, of which 4 failed in ngspice | 34,272 | 10.82 | 6297 s on eight workers |

Before it started, the grid printed `8568 decks, 34272 points, estimated 7.81 CPU hours (0.98 h
on 8 workers)`. The estimate counts the nodes of ladder and cell in each point, at 0.010 s a
node from the tt slice in CI, and it missed the scan flop. SDFLx1_ASAP7_75t_SL took 7.09 of the
10.82 CPU hours. Behind 1.5 Mohm segments (tau = 3e-9 s at n = 64 and 128) its input edge lasts
microseconds, and ngspice takes very small steps while the SLVT latches switch on it. The
largest deck, SDFLx1_ASAP7_75t_SL SI rising at tt with n = 128 and tau = 3e-9 s, took 2675 s of
CPU and a peak of 615 MB (the largest resident set of an ngspice in its worker, from
`getrusage`). By corner, the grid took 4.45 CPU hours at tt, 4.22 at ff and 2.14 at ss.

## Constraint tables

`iris constraints --workers 6` measured the 4095 points of the fourteen constraints of
`iris/constraints.toml` (153 tables and side states at three corners) in 5215 s on six workers,
from a copy of the measuring code of commit ce662b5, while a design grid held the other two
cores, and every point's bracket held. Decks whose text had not changed since an earlier start
of the same grid came from the cache. The last run of each deck in `build/usage.jsonl` adds up
to 10.18 CPU hours, against 7.56 before the decks wrote their states through the pins, because
each transient now carries the write (about 1 ns at the step of the measured part).

The CI point of every table and state (153 decks, each a reference, both ends of a bracket of the
committed value plus and minus 1 ps and four halvings) took 634 s on two workers while the
design grid ran on six others (`iris constraints --grid ci --workers 2` after `make lib` of the
same records), and 1227 s of ngspice CPU, against 191 s and 361 s before the write. Of these,
the 16 decks of DFFHQNx2_ASAP7_75t_R took 113.1 s of CPU at tt, 131.9 s at ff and 120.2 s at
ss, about 7.5 s a side state. `iris check constraints` on the three libraries, with its second
simulation and direct run, took 69 s.

## CI stages

Two `.ci/run` of commit a7e20c0 ran side by side, each on a clean clone with an empty HOME, one
under `taskset -c 0,1` and one under `taskset -c 2,3` (started 55 s later, so that the two apt
steps did not meet), while a design grid held the other four cores. Both passed, in 2857 s
(47.6 minutes) and 2885 s (48.1 minutes). The stage times are those that `tools/stage` printed.

| Stage | Cores 0 and 1 (s) | Cores 2 and 3 (s) |
|---|---|---|
| apt packages and Python environment | 42 | 41 |
| unit tests (831) on two workers | 132 | 153 |
| `ci` sample of pin capacitance: every state at tt, the committed states at ff and ss | 648 | 651 |
| driver pin | 9 | 10 |
| arc tables of the thirteen arcs on the CI grid | 388 | 394 |
| libraries | 15 | 16 |
| boundary libraries | 142 | 133 |
| held-out slice at tt and reduced slices at ff and ss at 15 ps | 365 | 373 |
| figures | 7 | 6 |
| ladder, study gate, adapter, kit, arc, pin and synthesis checks | 44 | 47 |
| boundary, dcalc and path checks (`make check-boundary`) | 65 | 69 |
| `signoff run signoff/iris_cells.toml`, with 6 faults | 298 | 304 |
| `signoff run signoff/iris_drivers.toml` | 3 | 3 |
| `signoff run signoff/iris_boundary.toml`, with 2 faults | 699 | 685 |
| total | 2857 | 2885 |

Against the run of 0051f5b (3663 s on two cores with the other six busy), the levers of the
architecture's section CI and budgets were taken in its order:

| Lever | Stage at 0051f5b (s) | Stage at a7e20c0 (s) |
|---|---|---|
| at ff and ss, the sample measures at 20 ps only each pin's Liberty state and the states within 5 % of it (`iris/samples.toml`, written by `iris states list`), with every state at tt | 1274 (sample) | 648 |
| settle reruns only for the states whose records CI compares with a committed value | in the sample | in the sample |
| the unit tests on two workers (pytest-xdist) | 206 | 132 |
| the reduced slices at ff and ss at one slew (15 ps), the held-out slice at tt whole | 526 | 365 |
| the slow slews at ff and ss only on pins that a CI point at that corner reads | in the sample | in the sample |
| the delay arcs on the CI grid at tt (first, middle and last slew and load) with the middle point at ff and ss | 254 (driver, arcs and libraries with two arcs) | 412 (thirteen arcs) |

No gate was eased. The held-out slice at tt keeps every point, and `signoff` runs whole on each
configuration, now with the tables of the thirteen arcs at three corners. The two levers that
have no stage of their own are inside the sample stage's 648 s.

The run before these, of commit 88dbbcd, is kept below for comparison.

`.ci/run` ran on a clean clone of commit 88dbbcd with an empty HOME under `taskset -c 2,3`,
while another `.ci/run` of an earlier commit ran on cores 0 and 1, and passed in 3025 s. The
stage times are those that `tools/stage` printed.

| Stage | Time (s) |
|---|---|
| apt packages and Python environment | 35 |
| unit tests (701) | 143 |
| `ci` sample of pin capacitance, with the Liberty states' second round | 1011 |
| driver pin | 9 |
| arc tables | 197 |
| libraries | 13 |
| boundary libraries of three macros at three corners: design slews, direct runs, leakage and the `long` arc on 3 slews and 3 loads | 143 |
| slices at tt, ff and ss (840 points), with one curve integration a point | 441 |
| figures | 8 |
| ladder, study gate, adapter, kit, pins and synthesis checks | 28 |
| boundary, dcalc and path checks (`make check-boundary`), with the path's ngspice reference | 68 |
| `signoff run` on the per-cell and driver configurations, with 6 faults | 222 |
| `signoff run signoff/iris_boundary.toml`, with 2 faults | 707 |
| total | 3025 |

The boundary configuration is the largest new stage. Of its 707 s, the logic bench took 246 s
and the arcs check 675 s (the two overlap), which holds the three macros' leakage at three
corners and the `long` arc's tables against `signoff`'s own ngspice runs. A run of the same
configuration on six cores gave 84 s and 485 s. The total stays under the 55 minutes at which
the architecture's section CI and budgets pulls its levers.

The run of commit b76c8e5 (the boundary libraries without the `long` arc and the path check, on
cores 0 and 1 at the same time) passed in 2851 s, with 93 s for the boundary stage, 16 s for its
check and 605 s for `signoff run signoff/iris_boundary.toml`.

## Chain detector on long ladders

The benchmark writes uniform ladders of 1,000, 10,000 and 100,000 segments (100 ohm and 1 fF a
segment, from a voltage source into a transistor gate) to a temporary folder, and times
`iris chains` on each as a child process, run from that folder. You run it with
`.venv/bin/python benchmarks/chains.py`, and `--segments` takes other lengths. CI does not run
it. The script prints the command, the commit, the package that the child imports, one line a
ladder and a table. A run that exits with a nonzero status, or prints anything other than the
ladder's one accepted line, stops the script with exit status 1.

The figures were printed by `.venv/bin/python benchmarks/chains.py` at commit 9df992d. For the
comparison, the same script at that commit was run from `/tmp` with `PYTHONPATH` set to a copy
of the package at commit ae38bae (made by `git archive ae38bae iris`), and it printed that
package as the one imported. CPU is the user and system time of the child, from
`getrusage(RUSAGE_CHILDREN)`. The load average of the machine was about 12 on its 8 cores during
both runs, so the wall times, which were within 0.1 s of the CPU at 10,000 segments and above,
are left out.

| Segments | CPU at 9df992d (s) | CPU a segment at 9df992d (us) | CPU at ae38bae (s) | CPU a segment at ae38bae (us) |
|---|---|---|---|---|
| 1,000 | 0.16 | 157 | 0.17 | 174 |
| 10,000 | 0.43 | 43 | 0.91 | 91 |
| 100,000 | 3.85 | 39 | 96.35 | 964 |

About 0.16 s of every run is the start of Python and the import of the package, which is what a
ladder of 100 segments took (`.venv/bin/python benchmarks/chains.py --segments 100` at commit
d3fd8c6, which changes only this page against 9df992d). Beyond that, the time at 9df992d grows
with the number of segments, near 40 us a segment. At ae38bae the walk searched the path as a
list at every step, so the time a segment grew tenfold from 10,000 to 100,000 segments.
