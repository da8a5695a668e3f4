# Runs and checks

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
| arcs | `iris check arcs --lib LIB ...` | each `lib/ci/` library equal to the full library of its name at every table point and input capacitance that it holds, and no delay timing group in one that the other lacks; DLLx1_ASAP7_75t_R D to Q at tt, 20 ps and 2.88 fF, cell_rise, cell_fall, rise_transition and fall_transition within 1 % of a second ngspice deck with its own measures |
| constraints | `iris check constraints --lib LIB ... [--lib-dir DIR]` | each table's CI point in every side state within 0.5 ps of its committed value in `DIR/constraints_CORNER.csv`, and a state with no bound still without one; a CI bracket that does not hold fails; each written table at its CI point equal to the largest committed state within 0.001 ps; a table that a library leaves out listed as `arcs:` on the pending list; at tt, one setup, hold, pulse width, latch setup, latch hold and clock gate pulse width point passing at the written value plus 1 ps and failing at minus 1 ps in a second set of decks with their own measures; at ss, the direct run of one setup point within 5 % or 2 ps of the written table |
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
