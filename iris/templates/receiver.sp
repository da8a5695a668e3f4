* iris receiver capacitance {{ cell }} {{ pin }} {{ corner }} {{ edge }} {{ state }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vp p 0 pwl(0 {{ start }} {{ t0 }} {{ start }} {{ t1 }} {{ end }})
x1 {{ ports }} {{ cell }}
{% for node, value in ic %}.ic v(x1.{{ node }})={{ value }}
{% endfor %}.save i(vp) v(p){% for probe in probes %} v(x1.{{ probe.node }}){% endfor %}

.control
echo "@begin 1"
tran {{ step }} {{ stop }} 0 {{ step }}
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"

* charge at the pin's own crossing of the delay threshold and at the ramp's end
meas tran tcross when v(p)={{ level }} {{ sense }}=1
meas tran qcross integ i(vp) from={{ t0 }} to=$&tcross
meas tran qend integ i(vp) from={{ t0 }} to={{ t1 }}
meas tran i0 find i(vp) at=0
echo "@meas tcross $&tcross"
echo "@meas qcross $&qcross"
echo "@meas qend $&qend"
echo "@meas i0 $&i0"
{% for probe in probes %}meas tran {{ probe.name }} find v(x1.{{ probe.node }}) at={{ t0 }}
echo "@meas {{ probe.name }} $&{{ probe.name }}"
{% endfor %}destroy $curplot
echo "@end"
.endc
.end
