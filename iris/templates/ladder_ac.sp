* iris ladder ac n={{ n }} tau={{ tau }}
vin n0 0 dc 0 ac 1
{% for k in range(n) %}r{{ k }} n{{ k }} n{{ k + 1 }} {{ r }}
{% endfor %}{% for k in range(n + 1) %}c{{ k }} n{{ k }} 0 {{ c }}
{% endfor %}{% if load %}cload n{{ n }} 0 {{ load }}
{% endif %}.save i(vin){% for node in nodes %} v(n{{ node }}){% endfor %}
.control
{% for point in points %}
echo "@begin {{ point.index }}"
ac lin 1 {{ point.frequency }} {{ point.frequency }}
echo "@point {{ point.index }} $curplot"
let tlast = real(frequency)
echo "@tlast $&tlast"
let yr = -real(i(vin))
let yi = -imag(i(vin))
echo "@meas yr $&yr"
echo "@meas yi $&yi"
{% for node in nodes %}let vr = real(v(n{{ node }}))
let vi = imag(v(n{{ node }}))
echo "@meas vr{{ node }} $&vr"
echo "@meas vi{{ node }} $&vi"
{% endfor %}destroy $curplot
{% endfor %}
echo "@end"
.endc
.end
