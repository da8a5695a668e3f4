# Constraint tables

The per-cell libraries carry the setup, hold and minimum pulse width tables of the flop, the two
latches and the clock gate, on the kit's own grid of each timing group at tt, ff and ss. A setup
or hold table is 7 by 7, with the constrained pin's slew as `index_1` and the related pin's slew
as `index_2` (5 to 320 ps). A pulse width table is 7 by 1 over the clock's slew.
`rise_constraint` holds the constrained pin's rising edge, or for a pulse width the high pulse,
and `fall_constraint` the falling edge or the low pulse. The constraints, their output, load and
when conditions are listed in `iris/constraints.toml`.

| Cell | Constraints |
|---|---|
| DFFHQNx2_ASAP7_75t_R | D `setup_rising` and `hold_rising`, CLK `min_pulse_width` when D and when !D |
| DLLx1_ASAP7_75t_R | D `setup_rising` and `hold_rising` against the closing edge, CLK `min_pulse_width` (low pulse) |
| DHLx2_ASAP7_75t_L | D `setup_falling` and `hold_falling` against the closing edge, CLK `min_pulse_width` (high pulse) |
| ICGx3_ASAP7_75t_L | ENA and SE `setup_rising` and `hold_rising`, each when the other enable is low and once without a condition, CLK `min_pulse_width` |

The scan flop and the set-reset flop have no constraint tables yet, and their rows stand on
`signoff/pending`.

## Measuring a point

A point is found by bisection on the offset between the 50 % points of the two edges, inside one
ngspice session (`iris/templates/constraint.sp`). The `.control` block moves the sources'
breakpoints with `alter` and reruns `tran`, so the models load once a point. The offset is the
related edge's time less the constrained edge's for a setup, the constrained edge's time less the
related edge's for a hold, and the width between the two 50 % points for a pulse.

Every transient first writes the side state through the cell's pins, since the nodes between
series devices that float in that state keep the charge that the last write left on them, and a
state set with `.ic` leaves them at their leakage level instead. From the operating point, the
inputs store the complement of the state's value and then the value, each held by the clock, and
end at the state's levels. The steps are the shortest such sequence on the cell's function, and
the clock and the constrained pin move before a side input does. A step comes every 150 ps with
a 20 ps ramp, and the measured part begins 200 ps after the last step. There, the output and
both storage nets of each holding latch must be within 10 % of VDD of their levels, or the point
fails by name.

| Cell and state | Steps before the measured edges |
|---|---|
| DFFHQNx2_ASAP7_75t_R, D falling onto stored=1 | D falls, CLK pulses, D rises, CLK pulses |
| DLLx1_ASAP7_75t_R, D rising into the open latch | D rises, CLK pulses, D falls, CLK pulses |
| ICGx3_ASAP7_75t_L, a low CLK pulse with ENA=0, SE=0 and stored=1 | CLK pulses low, ENA rises, CLK pulses low, ENA falls |

Each point runs in this order:

1. A reference run with the other edge 1 ns away (a 1 ns pulse for a pulse width), which must
   pass and which gives the reference delay.
2. The passing end of the bracket, which must pass, and the failing end, which must fail. While
   an end does not hold, the bracket grows about its centre to twice its width, at most six times,
   and the growths are counted.
3. Halvings until the bracket is no wider than 0.2 ps, which is ceil(log2(width / 0.2 ps))
   halvings (finding R27). The value written is the passing end.

A point whose bracket does not hold after six growths fails by name and has no value, and so
does a point that ngspice fails. Its table stays out of the library and its arc stays on the
pending list. The full grid starts each point's bracket from the value of the point before it,
plus and minus 5 ps, walking each table row by row in alternating directions so that each point
follows a neighbour. The first point of a table starts at 0 ps.

| Kind | A run passes when |
|---|---|
| setup or hold of the flop or the clock gate | the output ends at the value that the related edge samples, its delay from that edge is at most 10 % above the reference's, and it then stays within 10 % of VDD of its rail; an output that keeps its level moves by less than 10 % of VDD |
| setup of a latch | Q follows D, and its delay from D's edge is at most 10 % above the reference's, with D 1 ns before the closing edge while the latch is open |
| hold of a latch | Q, which holds the old D, moves by less than 10 % of VDD |
| pulse width | the pulse writes the new value with at most 10 % push-out from the edge that writes it, or the stored value survives; a state that survives every width down to zero gives no bound |

A latch's Q follows D while it is open, so its delay from the closing edge has nothing to push
out (finding R22). Its setup is therefore timed from D's edge and its hold is judged by the
disturbance of Q alone.

## Side states

The side states come from the cell's function as for the delay arcs. Every level of the other
inputs that the when condition allows is run, with each stored value that a holding latch can
keep, and a state is kept only where the constrained edge decides the output: the output at the
end must differ between the passing order of the two edges and the failing one. On the clock
gate, ENA with SE high is left out this way. Each point takes the largest constraint of its
states. A pulse width state that survives every width (a high pulse on the flop when it already
stores D, for example) gives no bound, and a point where no state gives one fails.

The output drives `load_ff` (the smallest load of the kit's delay tables of that cell) and gets
300 ps plus 15 ps a fF after the last edge to settle (30 ps a fF on DLLx1_ASAP7_75t_R). The step
is a 25th of the faster ramp, from 1 to 2 ps. The table below is the `rise_constraint` of
DFFHQNx2_ASAP7_75t_R D `setup_rising` at tt, each state from a bracket about 0 ps
(`.venv/bin/python benchmarks/constraint_step.py --workers 2` at commit ce662b5). The step of 1 ps
gives the table's value of the finest step at both points, in a quarter to a half of its CPU,
and a step of 2 ps moves it by 0.16 ps.

| Slews (ps) | Step (ps) | stored=1 (ps) | stored=0 (ps) | Table (ps) | CPU (s) |
|---|---|---|---|---|---|
| 20 by 20 | 1 (the product's) | 5.16 | 9.22 | 9.22 | 14.9 |
| 20 by 20 | 0.43 | 5.00 | 9.22 | 9.22 | 32.1 |
| 20 by 20 | 2 | 5.31 | 9.38 | 9.38 | 9.4 |
| 5 by 5 | 1 (the product's) | 4.53 | 9.38 | 9.38 | 13.8 |
| 5 by 5 | 0.25 | 4.53 | 9.38 | 9.38 | 53.4 |
| 5 by 5 | 2 | 4.38 | 9.22 | 9.22 | 8.1 |

## Runs and records

| Command | What it does |
|---|---|
| `iris constraints` | every point of every table, side state and corner, in waves of one point a table and state, written to `build/constraints/full/CORNER/CELL.json` |
| `iris constraints --record --lib lib` | `lib/constraints_CORNER.csv`: every state's value at the CI point, from the full records |
| `iris constraints --grid ci` | each table's CI point (20 ps by 20 ps) in every state, bracketed by its committed value plus and minus 1 ps, with no growth, written to `build/constraints/ci/` |
| `iris check constraints --lib LIBS` | the CI points against the committed states within 0.5 ps, each written table at its CI point against the largest committed state, the second simulation and the direct run |

`make run` and `make full` run the full grid, and `make lib` writes the constraint tables into
`lib/iris_seq_CORNER.lib` and the state files beside them. The libraries on the CI arc grid
(`lib/ci/`) and the libraries that CI rebuilds hold no constraint, because CI measures one point
of each table. A CI bracket that does not hold fails the comparison, and a state that gave no
bound must give none again.

## Second simulation

`iris check constraints` runs one point of each kind again at tt, 20 ps by 20 ps, in the state
that gives the written value, with separate decks (`iris/templates/constraint_second.sp`): a
reference, the written value plus 1 ps and the written value minus 1 ps. The sources are placed
by the check itself, and the criterion of each kind is applied to the decks' own measures. The
run at plus 1 ps must pass and the run at minus 1 ps must fail. Each deck writes its state
through the pins as the characterisation does, with the same check of the levels that the write
leaves.

| Kind | Point |
|---|---|
| setup | DFFHQNx2_ASAP7_75t_R D `setup_rising`, `rise_constraint` |
| hold | DFFHQNx2_ASAP7_75t_R D `hold_rising`, `fall_constraint` |
| pulse width | DFFHQNx2_ASAP7_75t_R CLK `min_pulse_width`, `rise_constraint` |
| latch setup | DLLx1_ASAP7_75t_R D `setup_rising`, `rise_constraint` |
| latch hold | DLLx1_ASAP7_75t_R D `hold_rising`, `fall_constraint` |

The report's section on constraint tables gives each table's median and worst difference from
the kit's, in ps and in percent, at each corner. The kit does not publish its definition of a
constraint, so these differences are reported and not gated.

## Direct run

`iris check constraints` also holds one written point to a direct run at ss. The run is a
bisection to 0.2 ps with separate decks, and its write is given in the check, apart from the
characterisation's. The written value must lie within 5 % or 2 ps, whichever is larger, of the
run's value, which is the specification's bound against direct transistor-level runs.

| Point | Write before the measured edges |
|---|---|
| DFFHQNx2_ASAP7_75t_R D `setup_rising`, `fall_constraint`, stored=1, 20 ps by 20 ps | D stays high while CLK rises at 100 ps and falls at 250 ps, and the measured CLK edge comes near 1.5 ns |
