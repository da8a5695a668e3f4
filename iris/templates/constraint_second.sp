* iris constraint second simulation {{ name }}, {{ table }}, {{ label }}, {{ corner }}, {{ what }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vrel rel 0 pwl({{ rel_pwl }})
{% if con_pwl %}vcon con 0 pwl({{ con_pwl }})
{% endif %}{% for source, node, wave in sides %}{{ source }} {{ node }} 0 pwl({{ wave }})
{% endfor %}x1 {{ ports }} {{ cell }}
cload out 0 {{ load }}
.save v(out){% for node, _ in written %} v(x1.{{ node }}){% endfor %}
.tran {{ step }} {{ stop }} 0 {{ step }}

* each measure that can have no value is taken only where it has one, and -1 stands for none
.control
echo "@begin 1"
run
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
* the write left the output{% if written %} and the holding latches{% endif %} at their levels
let unwritten = 0
meas tran vready find v(out) at={{ ready }}
if abs(vready - {{ start_level }}) > {{ dev }}
let unwritten = unwritten + 1
end
{% for node, value in written %}meas tran vnet{{ loop.index }} find v(x1.{{ node }}) at={{ ready }}
if abs(vnet{{ loop.index }} - {{ value }}) > {{ dev }}
let unwritten = unwritten + 1
end
{% endfor %}meas tran vfrom find v(out) at={{ tfrom }}
let vfin = v(out)[length(time)-1]
meas tran vmax max v(out) from={{ ready }} to={{ stop }}
meas tran vmin min v(out) from={{ ready }} to={{ stop }}
meas tran vlate {{ "max" if rising else "min" }} v(out) from={{ tfrom }} to={{ stop }}
let tout = -1
let vback = -1
{% if moves %}if (vfrom {{ "<" if rising else ">" }} {{ half }}) & (vlate {{ ">" if rising else "<" }} {{ half }})
meas tran tout when v(out)={{ half }} {{ "rise" if rising else "fall" }}=1 td={{ tfrom }}
end
if vlate {{ ">" if rising else "<" }} {{ near }}
meas tran tnear when v(out)={{ near }} {{ "rise" if rising else "fall" }}=1 td={{ tfrom }}
* watched from one step past the crossing, whose own value lies on the band's edge
let twatch = tnear + {{ step }}
meas tran vback {{ "min" if rising else "max" }} v(out) from=$&twatch to={{ stop }}
end
{% endif %}{% for name in measures %}echo "@meas {{ name }} $&{{ name }}"
{% endfor %}destroy $curplot
echo "@end"
quit
.endc
.end
