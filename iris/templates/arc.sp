* iris arc {{ cell }} {{ related }} to {{ pin }} {{ edge }}, {{ label }}, {{ corner }}, slew {{ slew }} ps
.include "{{ model_card }}"
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vrel rel 0 pwl(0 {{ start }} {{ t0 }} {{ start }} {{ t1 }} {{ end }})
{% for side in sides %}vside_{{ side.pin }} side_{{ side.pin }} 0 pwl(0 {{ side.before }} {{ side.t0 }} {{ side.before }} {{ side.t1 }} {{ side.after }})
{% endfor %}{% for line in route_lines %}{{ line }}
{% endfor %}x1 {{ ports }} {{ cell }}
cload out 0 {{ points[0].load }}
{% for node, value in ic %}.ic v(x1.{{ node }})={{ value }}
{% endfor %}.save v(rel) v(out)

.control
{% for point in points %}
echo "@begin {{ point.index }}"
alter cload = {{ point.load }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
echo "@point {{ point.index }} $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran vstart find v(out) at={{ t0 }}
echo "@meas vstart $&vstart"
let vend = v(out)[length(time)-1]
echo "@meas vend $&vend"
meas tran tin when v(rel)={{ input_level }} {{ input_sense }}=1
echo "@meas tin $&tin"
* read the crossings only past the far slew threshold; the runner then names a point that stayed short of its rail
if vend {{ beyond }} {{ far }}
meas tran tout when v(out)={{ output_level }} {{ output_sense }}=1
meas tran tlow when v(out)={{ lower }} {{ output_sense }}=1
meas tran thigh when v(out)={{ upper }} {{ output_sense }}=1
else
let tout = -1
let tlow = -1
let thigh = -1
end
echo "@meas tout $&tout"
echo "@meas tlow $&tlow"
echo "@meas thigh $&thigh"
destroy $curplot
{% endfor %}
echo "@end"
.endc
.end
