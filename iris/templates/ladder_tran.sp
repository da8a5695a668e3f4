* iris ladder transient n={{ n }} tau={{ tau }}
.option {{ options }}
vin n0 0 pwl(0 0 {{ t_w }} {{ vdd }})
{% for k in range(n) %}r{{ k }} n{{ k }} n{{ k + 1 }} {{ r }}
{% endfor %}{% for k in range(n + 1) %}c{{ k }} n{{ k }} 0 {{ c }}
{% endfor %}{% if load %}cload n{{ n }} 0 {{ load }}
{% endif %}{% if charge %}* end load of two capacitances, switched at {{ knee }} V
cend n{{ n }} 0 q='{{ charge }}'
{% endif %}.save i(vin) v(n{{ n }})
.control

* head charge at the fixed step until the ramp ends
echo "@begin 1"
tran {{ charge_step }} {{ t_w }} 0 {{ charge_step }}
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran qhead integ i(vin) from=0 to={{ t_w }}
echo "@meas qhead $&qhead"
destroy $curplot

* end node crossing, from zero again at a largest step of stop/2000
echo "@begin 2"
tran {{ cross_step }} {{ stop }} 0 {{ cross_step }}
echo "@point 2 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran tcross when v(n{{ n }})={{ half }} rise=1
echo "@meas tcross $&tcross"
destroy $curplot

echo "@end"
.endc
.end
