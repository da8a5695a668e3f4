# Chain detector

## The chain detector

`iris chains` reads a flat SPICE netlist, or the `*D_NET` sections of a SPEF file (`.spef` or
`.spef.gz`), and judges every net, or the nets that you name with `--net`. It prints one line a
net and exits 0:

```
.venv/bin/iris chains tests/cases/chains/tapped_ladder.sp
route_clk refused: node route_clk_12 also holds the gate of N5
```

A chain is a run of nodes joined by resistors of one value, in which each interior node holds
exactly two of those resistors and one capacitor of one value to ground (node 0 or gnd), and
nothing else. The end node may also hold the sink pin. Values within a relative 1e-9 count as
one value, and every resistor and capacitor of the chain must be above zero. SPICE node names
are matched in any case. An accepted chain prints n, R, C, its head and end nodes and the sink:

```
route_clk accepted: n 24, R 100 ohm, C 1 fF, head route_clk_0, end route_clk_24, sink the gate of MN5
```

A refused net prints `NET refused:` and the node and element that broke the chain. The reasons
are as follows, with the examples taken from `tests/cases/chains/`.

| Refusal | Printed reason |
|---|---|
| side branch | node route_clk_12 also holds the gate of N5 |
| coupling capacitor | node route_clk_3 also holds the coupling capacitor Cc3 |
| T-junction | node route_clk_4 also holds a third resistor R9 |
| unequal resistors | node route_clk_12 holds R13 of 120 ohm, unequal to R1 of 100 ohm |
| unequal capacitors | node route_clk_4 holds C4 of 1.2 fF, unequal to C1 of 1 fF |
| zero resistor, negative resistor | node route_zero_2 holds R3 of 0 ohm, a short that no ladder can take |
| zero capacitor, negative capacitor | node route_clk_1 holds C1 of 0 fF, a capacitor of zero or below that no ladder can take |
| second capacitor | node NODE also holds a second capacitor C to ground |
| no capacitor | node NODE holds no capacitor to ground |
| no resistor | node NODE holds no resistor |
| loop | node NODE closes a loop of resistors through R, or node NODE lies on a loop of resistors, so the run has no end |
| split net | node NODE is not joined to the head HEAD by resistors |

A SPICE net is named by the common prefix of its node names. When the prefix is empty, or
another net has the same name in any case, the net is named by its head node instead, so no two
nets share a name. `--net` takes a name exactly as printed first. Failing that, a SPICE name is
matched in any case and a SPEF name without its escapes.

The command stops with exit status 2 and prints one line on standard error, naming the file and
line, when the input cannot be judged as written. Nothing is printed on standard output then.

| Input | Printed |
|---|---|
| a file that is missing, or cannot be read | `iris: netlist FILE not found`, or `iris: netlist FILE cannot be read (REASON)` |
| an `.include` that cannot be followed | `iris: FILE:2: cannot follow .include models_not_here.sp, netlist ... not found` |
| a value that is not a number | `iris: FILE:5: cannot read 'R2 wire_1 wire_2 {rwire}': '{rwire}' is not a number` |
| a value that is not finite (1e999, or 1e308k) | `iris: FILE:8: cannot read 'R3 route_clk_2 route_clk_3 1e999': '1e999' is not a finite number` |
| a multiplier of zero or below | `iris: FILE:6: cannot read 'R2 route_clk_1 route_clk_2 100 m=0': the multiplier m=0 of R2 is not above zero` |
| a file that holds no net | `iris: FILE holds no net` |
| a SPEF unit of zero or below, or not finite | `iris: FILE:13: the unit '*C_UNIT 0 FF' is not a finite number above zero` |
| a SPEF unit, divider or delimiter given twice | `iris: FILE:34: a second *C_UNIT, after the one at line 13` |
| a SPEF unit, divider or delimiter given after the first net | `iris: FILE:33: *L_UNIT comes after the first net, at line 16` |
| a name map index given twice | `iris: FILE:20: *1 is mapped a second time, first to route_clk at line 18` |
| two SPEF nets of one name | `iris: FILE:34: net clk is given a second time, first at line 17` |
| a SPEF value that is not a number or not finite | `iris: FILE:24: net route_clk: cannot read '3 route_clk:2 1e999' ('1e999' is not a finite value)` |
| a SPEF cut short inside a `*D_NET` | `iris: FILE: net route_clk has no *END, the file ends inside it` |
| a `--net` name that no net has | `iris: FILE: no net nothere among its 1 nets` |
| a `--net` name that two SPEF nets give without their escapes | `iris: FILE: --net bus[1] matches bus\[1\] at line 39 and bus[1\] at line 50` |

The detector's work grows linearly with the length of the chain and the number of nets. A
ladder of 100,000 segments is judged by the unit tests, which count the hashes and comparisons
of node names rather than the time. The time of the command on ladders of 1,000 to 100,000
segments is given in the section "Chain detector on long ladders" of the pin capacitance
benchmark.

The one SPEF package found on PyPI, spef-extractor, writes SPEF from LEF and DEF and does not
read it, so `iris/chains.py` carries its own small reader. It takes the header's units, divider
and delimiter, the name map, the connections, grounded and coupling capacitors and resistors.

The cases are in `tests/cases/chains/`. `tests/fixtures/` holds the final extracted SPEF of the
flow's ASAP7 design gcd with the command that made it, and `tests/test_chains_spef.py` reads
every one of its nets and compares five of them with OpenSTA after `read_spef`
(`sta/report_nets.tcl`): the total capacitance from `report_net`, the resistor count against the
file's `*RES` entries (OpenSTA prints none), and the Elmore delay to every load. The counts of
accepted and refused nets are given in the section "Chains in a routed design" of the report.
