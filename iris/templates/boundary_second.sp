* iris boundary second run {{ cell }} {{ pin }} {{ corner }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vin n_{{ pin }} 0 pwl(0 {{ start }} {{ t0 }} {{ start }} {{ t1 }} {{ end }})
{% for port, level in held %}v{{ port }} n_{{ port }} 0 dc {{ level }}
{% endfor %}
xmacro {% for port in ports %}n_{{ port }} {% endfor %}vdd 0 {{ cell }}
.save i(vin)

.control
echo "@begin 1"
tran {{ step }} {{ t1 }} 0 {{ step }}
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran qhead integ i(vin) from={{ t0 }} to={{ t1 }}
meas tran i0 find i(vin) at=0
echo "@meas qhead $&qhead"
echo "@meas i0 $&i0"
destroy $curplot
echo "@end"
quit
.endc
.end
