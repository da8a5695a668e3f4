* iris leakage {{ cell }} {{ corner }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
{% for port in inputs %}v{{ port }} n_{{ port }} 0 dc 0
{% endfor %}
xmacro {% for port in ports %}n_{{ port }} {% endfor %}vdd 0 {{ cell }}

.control
{% for vector in vectors %}
* inputs {{ vector.label }}
echo "@begin {{ vector.index }}"
{% for port, level in vector.levels %}alter v{{ port }} dc = {{ level }}
{% endfor %}op
echo "@point {{ vector.index }} $curplot"
let idd = i(vdd)
echo "@meas idd $&idd"
{% for probe in probes %}let {{ probe.name }} = v({{ probe.node }})
echo "@meas {{ probe.name }} $&{{ probe.name }}"
{% endfor %}destroy $curplot
{% endfor %}
echo "@end"
quit
.endc
.end
