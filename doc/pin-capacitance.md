# Pin capacitance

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
SDFLx1_ASAP7_75t_SL` at commit 9c28e37). The curve is the end load of the admittance model (see the page Load models and the study, section "The ladder and its
load models"). A record whose curve is missing, has another count of points, holds a value that
is not finite, or does not end on its ramp-window capacitance is refused on every read.

The Liberty value of a pin and edge is its largest state at 20 ps, `capacitance` is the larger
of rise and fall, and `rise_capacitance_range` and `fall_capacitance_range` run from the least
settled state to the largest state at 20 ps. A state still unsettled at 3200 ps is left out of
the range, as ICGx3_ASAP7_75t_L ENA rise with SE=1 is at tt and ss (about 0.264 fF at tt and
0.238 fF at ss in the records). `doc/report.md` keeps every state.

The `ci` sample measures every state at tt. At ff and ss it measures, at every slew of a pin,
only the states that hold or could hold a committed value: the Liberty state of each pin and
edge, its least state (the lower end of `rise_capacitance_range` and `fall_capacitance_range`)
and every state within 5 % under the Liberty state, so that a near tie cannot change a written
value unseen. `make lib` writes every state at 20 ps from the records of the `run` sample into
`lib/states_CORNER.csv`, and `iris states list` writes the lists from those files into
`iris/samples.toml`, so you must not edit the lists by hand. `tests/test_states.py` fails on a
list that differs from the files and on a committed value whose state the list leaves out. Only
the listed states run longer tails in CI. A point of another state that has not settled at
200 ps keeps that tail and its charge there, and the library writer stops if it lies within 3 %
of the largest settled state.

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
