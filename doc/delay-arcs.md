# Delay arcs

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
their ranges and its receiver capacitance (see the section Receiver capacitance of the page Pin capacitance), Y's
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
loads), and at ff and ss at the middle point alone. Every arc of the per-cell library is
reduced. The buffer keeps its full grid in CI, because the boundary stage finds its design slews
from the driver library that CI rebuilds. `iris arcs --grid ci` writes these records under
`build/arcs/ci/`, and `iris liberty --arc-grid ci` writes a library from them.

`make lib` writes `lib/ci/iris_seq_CORNER.lib` beside each per-cell library. It is the same
library on the CI grid, taken from the same records as `lib/iris_seq_CORNER.lib`, with every
value as measured (`iris liberty --arc-grid ci --records full`). The `[[rebuilt]]` items of
`signoff/iris_cells.toml` hold it to the library that `make sample` writes into `build/lib/`
within 1 % or 0.5 ps, and `iris check arcs` holds it to the full library, value by value, so a
table point that CI measures again is held to the committed table. The other points of the
full tables are held by `signoff`'s own runs on and between grid points.
