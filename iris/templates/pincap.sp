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
{% endfor %}{% for force in inst.forced %}rf_{{ force.name }} x{{ inst.name }}.{{ force.node }} nf_{{ force.name }} {{ open_force }}
vf_{{ force.name }} nf_{{ force.name }} 0 dc 0
{% endfor %}{% endfor %}
.save{% for inst in instances %} i(vp_{{ inst.name }}){% endfor %}
{% for inst in instances %}{% for probe in inst.probes %}.save v(x{{ inst.name }}.{{ probe.node }})
{% endfor %}{% for force in inst.forced %}.save v(x{{ inst.name }}.{{ force.node }})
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
meas tran i0_{{ inst.name }} find i(vp_{{ inst.name }}) at=0
meas tran imid_{{ inst.name }} find i(vp_{{ inst.name }}) at={{ point.middle }}
echo "@meas qt_{{ inst.name }} $&qt_{{ inst.name }}"
echo "@meas qw_{{ inst.name }} $&qw_{{ inst.name }}"
echo "@meas i0_{{ inst.name }} $&i0_{{ inst.name }}"
echo "@meas imid_{{ inst.name }} $&imid_{{ inst.name }}"
{% if inst["copy"] == "full" %}{% for step in point.curve %}meas tran qc{{ step.number }}_{{ inst.name }} integ i(vp_{{ inst.name }}) from={{ point.t0 }} to={{ step.time }}
echo "@meas qc{{ step.number }}_{{ inst.name }} $&qc{{ step.number }}_{{ inst.name }}"
{% endfor %}{% endif %}let iend_{{ inst.name }} = i(vp_{{ inst.name }})[length(time)-1]
echo "@meas iend_{{ inst.name }} $&iend_{{ inst.name }}"
{% for probe in inst.probes %}meas tran {{ probe.name }} find v(x{{ inst.name }}.{{ probe.node }}) at={{ point.t0 }}
echo "@meas {{ probe.name }} $&{{ probe.name }}"
{% endfor %}{% for force in inst.forced %}let fv = v(x{{ inst.name }}.{{ force.node }})[length(time)-1]
set f_{{ force.name }} = "$&fv"
{% endfor %}{% endfor %}{% if profile %}rusage all
{% endif %}destroy $curplot
{% endfor %}
* static current of the final state, with the storage and held nets forced to where the last point left them
echo "@begin {{ final.index }}"
{% for inst in instances %}alter @vp_{{ inst.name }}[pwl] = [ 0 {{ inst.end }} 1 {{ inst.end }} ]
{% for force in inst.forced %}alter vf_{{ force.name }} dc = $f_{{ force.name }}
alter rf_{{ force.name }} = {{ closed_force }}
{% endfor %}{% endfor %}op
echo "@point {{ final.index }} $curplot"
{% for inst in instances %}let idc = i(vp_{{ inst.name }})
echo "@meas idc_{{ inst.name }} $&idc"
{% endfor %}destroy $curplot
echo "@end"
.endc
.end
