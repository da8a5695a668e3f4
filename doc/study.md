# Load models and the study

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
pins, n = 6 and 100, tau = 1e-15 and 3e-9 s, a slew of 15 ps and both edges (48 points a
corner), so that every method has claimed points at every corner. At 3e-9 s the end slew of
every point lies past 640 ps, so each slice pin reads its records at 160, 320 and 640 ps there. All of it goes into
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
