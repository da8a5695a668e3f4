# Macro boundary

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
