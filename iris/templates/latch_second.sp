* iris latch second simulation {{ cell }} {{ related }} to {{ pin }} {{ edge }}, {{ held_label }}, {{ corner }}, slew {{ slew }} ps, load {{ load }} fF
.include "{{ model_card }}"
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vdata data 0 pwl(0 {{ start }} {{ t0 }} {{ start }} {{ t1 }} {{ end }})
xlatch {{ ports }} {{ cell }}
cq q 0 {{ load }}f
.save v(data) v(q)
.tran {{ step }} {{ stop }} 0 {{ step }}

* the measures stand in the control block: ngspice keeps the result of meas there as a vector
* that echo can print for the runner, and prints the result of a .meas card alone
.control
echo "@begin 1"
run
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"

* the data edge at its delay threshold, and the output at its delay threshold and at the two
* slew thresholds of its edge
meas tran tdata when v(data)={{ input_level }} {{ input_sense }}=1
meas tran tq when v(q)={{ output_level }} {{ output_sense }}=1
meas tran tlower when v(q)={{ lower }} {{ output_sense }}=1
meas tran tupper when v(q)={{ upper }} {{ output_sense }}=1

* the output's rails, at the start of the data edge and at the end of the window
meas tran qstart find v(q) at={{ t0 }}
meas tran qend find v(q) at={{ settled }}
{% for name in measures %}echo "@meas {{ name }} $&{{ name }}"
{% endfor %}destroy $curplot
echo "@end"
quit
.endc
.end
