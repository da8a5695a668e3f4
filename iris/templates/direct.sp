* iris direct run {{ cell }} {{ pin }} {{ corner }} n={{ n }} tau={{ tau }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vin h0 0 pwl(0 {{ start }} {{ points[0].t0 }} {{ start }} {{ points[0].t1 }} {{ end }})

* ladder of {{ n }} segments, its end on {{ pin }}
{% for k in range(n) %}r{{ k }} h{{ k }} h{{ k + 1 }} {{ r }}
{% endfor %}{% for k in range(n + 1) %}c{{ k }} h{{ k }} 0 {{ c }}
{% endfor %}
{% if capacitor %}* a linear capacitor in place of the cell
cload h{{ n }} 0 {{ capacitor }}
{% else %}x1 {{ ports }} {{ cell }}
{% for node, value in ic %}.ic v(x1.{{ node }})={{ value }}
{% endfor %}{% endif %}.save i(vin){% for node in nodes %} v(h{{ node }}){% endfor %}{% for probe in probes %} v(x1.{{ probe.node }}){% endfor %}

.control
{% for point in points %}
* {{ point.slew }} ps: head charge at the fixed step t_w/{{ head_steps }} until the ramp ends
echo "@begin {{ point.head }}"
alter @vin[pwl] = [ 0 {{ start }} {{ point.t0 }} {{ start }} {{ point.t1 }} {{ end }} ]
tran {{ point.head_step }} {{ point.t1 }} 0 {{ point.head_step }}
echo "@point {{ point.head }} $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran qhead integ i(vin) from={{ point.t0 }} to={{ point.t1 }}
meas tran i0 find i(vin) at=0
echo "@meas qhead $&qhead"
echo "@meas i0 $&i0"
{% for probe in probes %}meas tran {{ probe.name }} find v(x1.{{ probe.node }}) at={{ point.t0 }}
echo "@meas {{ probe.name }} $&{{ probe.name }}"
{% endfor %}* the last time point can fall short of the ramp's end by rounding, so it is read in place
{% for node in nodes %}let vw{{ node }} = v(h{{ node }})[length(time)-1]
echo "@meas vw{{ node }} $&vw{{ node }}"
{% endfor %}destroy $curplot

{% if crossings %}* {{ point.slew }} ps: crossings from zero again, at a largest step of stop/{{ cross_steps }}
* The run stops once the end node crosses, because the cell switching behind a slow line can
* then stop it with "timestep too small" although every crossing is already in.
echo "@begin {{ point.cross }}"
stop when v(h{{ n }}) {{ beyond }} {{ half }}
tran {{ point.cross_step }} {{ point.stop }} 0 {{ point.cross_step }}
delete all
echo "@point {{ point.cross }} $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
echo "@meas reached $&tlast"
{% for node in nodes %}let vx = {{ extreme }}(v(h{{ node }}))
if vx {{ beyond }} {{ half }}
meas tran tx{{ node }} when v(h{{ node }})={{ half }} {{ sense }}=1
else
let tx{{ node }} = -1
end
echo "@meas tx{{ node }} $&tx{{ node }}"
{% endfor %}destroy $curplot
{% endif %}{% endfor %}
echo "@end"

* an analysis that ended early makes batch ngspice exit 1, so the log alone is judged
quit
.endc
.end
