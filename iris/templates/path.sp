* iris timed path {{ driver }} into {{ load_name }}, {{ label }}, {{ corner }}, input slew {{ slew }} ps
.include "{{ model_card }}"
.include "{{ driver_netlist }}"
{% if macro %}.include "{{ macro.netlist }}"
{% endif %}.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vin in 0 pwl(0 0 {{ t0 }} 0 {{ t1 }} {{ vdd }} {{ t2 }} {{ vdd }} {{ t3 }} 0)
xdriver {{ driver_ports }} {{ driver }}
{% if macro %}{% for port, level in macro.held %}v{{ port }} n_{{ port }} 0 dc {{ level }}
{% endfor %}{% for side in macro.sides %}v{{ side.port }} n_{{ side.port }} 0 pwl(0 {{ side.before }} {{ side.t0 }} {{ side.before }} {{ side.t1 }} {{ side.after }})
{% endfor %}xmacro {{ macro.nodes }} vdd 0 {{ macro.cell }}
cload n_{{ macro.output }} 0 {{ macro.load }}
{% for node, value in macro.ic %}.ic v({{ node }})={{ value }}
{% endfor %}.save v(in) v(head) v(n_{{ macro.output }})
{% else %}chead head 0 {{ head_load }}
.save v(in) v(head)
{% endif %}
.control
echo "@begin 1"
tran {{ step }} {{ stop }} 0 {{ step }}
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran vhead find v(head) at={{ t0 }}
meas tran vtop find v(head) at={{ t2 }}
let vbottom = v(head)[length(time)-1]
meas tran tin when v(in)={{ input_rise }} rise=1
meas tran thead when v(head)={{ head_rise }} rise=1
meas tran tlow when v(head)={{ lower_rise }} rise=1
meas tran thigh when v(head)={{ upper_rise }} rise=1
meas tran tinfall when v(in)={{ input_fall }} fall=1
meas tran theadfall when v(head)={{ head_fall }} fall=1
meas tran tlowfall when v(head)={{ lower_fall }} fall=1
meas tran thighfall when v(head)={{ upper_fall }} fall=1
{% for name in head_measures %}echo "@meas {{ name }} $&{{ name }}"
{% endfor %}{% if macro %}meas tran vstart find v(n_{{ macro.output }}) at={{ t0 }}
meas tran vend find v(n_{{ macro.output }}) at={{ t2 }}
echo "@meas vstart $&vstart"
echo "@meas vend $&vend"
* read the output's crossing only once it has reached its far rail before the input falls
if vend {{ macro.beyond }} {{ macro.far }}
meas tran tout when v(n_{{ macro.output }})={{ macro.level }} {{ macro.sense }}=1
else
let tout = -1
end
echo "@meas tout $&tout"
{% endif %}destroy $curplot
echo "@end"
quit
.endc
.end
