# Pin capacitance benchmark

These figures were printed by `python benchmarks/pincap.py` (also `make benchmark`) at commit
faed3bc, on an 8-core machine with two workers. The script is a benchmark, not a timed test,
and CI does not run it.

| Measure | Figure | Goal | Met |
|---|---|---|---|
| cold run of the sample (DFFHQNx2_ASAP7_75t_R and DLLx1_ASAP7_75t_R at tt) | 4 decks, 20 points, 218.2 s | | |
| DFFHQNx2_ASAP7_75t_R D as one deck with five slews, one worker | 96.6 s | | |
| the same pin as five decks of one slew, one worker | 94.1 s | | |
| one deck a point over one deck a pin | 0.97x | at least 3x | no |
| warm rerun of the sample | 4 of 4 decks cached, 0.06 s, 0.03 % of the cold run | under 5 % | yes |
| peak resident memory of ngspice, DFFHQNx2_ASAP7_75t_R CLK deck (16 instances, 5 points) | 34,424 kB | | |

The ratio goal is missed because loading the model card and the netlist costs little next to
the points themselves. Each point runs every state of both edges, full and held, as parallel
instances in one transient, and its operating point with `.ic` on the stored latches takes most
of the time, so sharing one session across the five slews saves almost nothing. The miss stands on
`signoff/pending` as `bench:deck_per_pin`.
