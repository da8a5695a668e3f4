* iris pin capacitance {{ cell }} {{ pin }} {{ corner }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

* held copy: nets next to {{ pin }} pinned at their operating point by {{ hold }}
{{ held_subckt }}

vdd vdd 0 {{ vdd }}
{% for inst in instances %}
* {{ inst.name }}: {{ inst["copy"] }} copy, {{ inst.edge }}, {{ inst.label }}
vp_{{ inst.name }} p_{{ inst.name }} 0 pwl(0 {{ inst.start }} {{ points[0].t0 }} {{ inst.start }} {{ points[0].t1 }} {{ inst.end }})
x{{ inst.name }} {{ inst.ports }} {{ inst.subckt }}
{% for node, value in inst.ic %}.ic v(x{{ inst.name }}.{{ node }})={{ value }}
{% endfor %}{% endfor %}
.save{% for inst in instances %} i(vp_{{ inst.name }}){% endfor %}
{% for inst in instances %}{% for probe in inst.probes %}.save v(x{{ inst.name }}.{{ probe.node }})
{% endfor %}{% endfor %}
.control
{% if profile %}rusage all
{% endif %}{% for point in points %}
echo "@begin {{ point.index }}"
{% for inst in instances %}alter @vp_{{ inst.name }}[pwl] = [ 0 {{ inst.start }} {{ point.t0 }} {{ inst.start }} {{ point.t1 }} {{ inst.end }} ]
{% endfor %}tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
echo "@point {{ point.index }} $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
{% for inst in instances %}meas tran qt_{{ inst.name }} integ i(vp_{{ inst.name }}) from={{ point.t0 }} to={{ point.stop }}
meas tran qw_{{ inst.name }} integ i(vp_{{ inst.name }}) from={{ point.t0 }} to={{ point.t1 }}
echo "@meas qt_{{ inst.name }} $&qt_{{ inst.name }}"
echo "@meas qw_{{ inst.name }} $&qw_{{ inst.name }}"
let ia = abs(i(vp_{{ inst.name }}))
let ipk_{{ inst.name }} = vecmax(ia)
let iend_{{ inst.name }} = ia[length(time)-1]
echo "@meas ipk_{{ inst.name }} $&ipk_{{ inst.name }}"
echo "@meas iend_{{ inst.name }} $&iend_{{ inst.name }}"
{% for probe in inst.probes %}meas tran {{ probe.name }} find v(x{{ inst.name }}.{{ probe.node }}) at={{ point.t0 }}
echo "@meas {{ probe.name }} $&{{ probe.name }}"
{% endfor %}{% endfor %}{% if profile %}rusage all
{% endif %}destroy $curplot
{% endfor %}
echo "@end"
.endc
.end
