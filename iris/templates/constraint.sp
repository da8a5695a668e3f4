* iris constraint {{ name }}, {{ table }}, {{ label }}, {{ corner }}, constrained {{ constrained_slew }} ps, related {{ related_slew }} ps
.include "{{ model_card }}"
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

* the sources start flat; the control loop moves their breakpoints before every transient
vdd vdd 0 {{ vdd }}
vrel rel 0 pwl(0 {{ rel_levels[0] }} 1 {{ rel_levels[0] }})
{% if constrained_source %}vcon con 0 pwl(0 {{ con_levels[0] }} 1 {{ con_levels[0] }})
{% endif %}{% for source, node, wave in sides %}{{ source }} {{ node }} 0 pwl({{ wave }})
{% endfor %}x1 {{ ports }} {{ cell }}
cload out 0 {{ load }}
.save v(rel){% if constrained_source %} v(con){% endif %} v(out){% for node, _ in written %} v(x1.{{ node }}){% endfor %}

.control
* offsets in s; {{ kind }}: {{ offset_meaning }}
let fullr = {{ full_related }}
let fullc = {{ full_constrained }}
let fracr = {{ frac_related }}
let fracc = {{ frac_constrained }}
let dev = {{ dev }}
* a transient that ends more than 10 fs short of its stop is counted in cut
* every vector that outlives a transient is made here, in the constant plot, since the
* transient's own plot is destroyed after it
let cut = 0
let unwritten = 0
let dref = -1
let pass = 1
let delay = -1
let refpass = 0
let off = 0
let top = 0
let x = 0
echo "@begin 1"
{% macro run(offset, top) -%}
let off = {{ offset }}
let top = {{ top }}
{% if kind == "setup" -%}
* the related edge after the latest constrained edge that the bracket can ask for
let trel = {{ start }} + fullc + fullr + {{ margin }} + top
let tcon = trel - off
let tev1 = tcon
let tev2 = trel
{%- elif kind == "hold" -%}
let trel = {{ start }} + fullr + fullc + {{ margin }}
let tcon = trel + off
let tev1 = trel
let tev2 = tcon
{%- else -%}
let trel = {{ start }} + fullr + {{ margin }}
let tev1 = trel
let tev2 = trel + off
{%- endif %}
{% if kind == "mpw" -%}
let ra = tev1 - fracr * fullr
let rb = ra + fullr
let rc = tev2 - {{ frac_second }} * fullr
let rd = rc + fullr
let lpk = {{ rel_levels[1] }}
* a pulse narrower than its ramps is cut where they meet, at the level they meet, with a top
* of 0.1 ps so that the breakpoints, which echo prints to six digits, keep their order
if rc < rb + 1e-13
let rm = (ra + rd) / 2
let lpk = {{ rel_levels[0] }} + ({{ rel_levels[1] }} - {{ rel_levels[0] }}) * (rm - ra) / fullr
let rb = rm - 0.5e-13
let rc = rm + 0.5e-13
end
alter @vrel[pwl] = [ {{ rel_write }} $&ra {{ rel_levels[0] }} $&rb $&lpk $&rc $&lpk $&rd {{ rel_levels[0] }} ]
let tlate = rd
{%- else -%}
let ra = trel - fracr * fullr
let rb = ra + fullr
let ca = tcon - fracc * fullc
let cb = ca + fullc
alter @vrel[pwl] = [ {{ rel_write }} $&ra {{ rel_levels[0] }} $&rb {{ rel_levels[1] }} ]
alter @vcon[pwl] = [ {{ con_write }} $&ca {{ con_levels[0] }} $&cb {{ con_levels[1] }} ]
let tlate = rb
if cb > rb
let tlate = cb
end
{%- endif %}
let stop = tlate + {{ settle }}
tran {{ step }} $&stop 0 {{ step }}
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
if tlast < stop - 1e-14
let cut = cut + 1
end
* the write left the output{% if written %} and the holding latches{% endif %} at their levels
meas tran vready find v(out) at={{ start }}
if abs(vready - {{ start_level }}) > dev
let unwritten = unwritten + 1
end
{% for node, value in written %}meas tran vnet{{ loop.index }} find v(x1.{{ node }}) at={{ start }}
if abs(vnet{{ loop.index }} - {{ value }}) > dev
let unwritten = unwritten + 1
end
{% endfor %}let pass = 1
let vfin = v(out)[length(time)-1]
if abs(vfin - {{ final }}) > dev
let pass = 0
end
{% if not moves -%}
* the output holds its level from the end of the write
meas tran vhi max v(out) from={{ start }} to=$&stop
meas tran vlo min v(out) from={{ start }} to=$&stop
if abs(vhi - {{ start_level }}) > dev
let pass = 0
end
if abs(vlo - {{ start_level }}) > dev
let pass = 0
end
let delay = -1
{%- else -%}
* the first move, timed from the edge that causes it
let tcause = tev{{ cause }}
let tfrom = tcause - {{ cause_frac }} * {{ cause_full }}
meas tran vat find v(out) at=$&tfrom
meas tran vreach {{ "max" if rising else "min" }} v(out) from=$&tfrom to=$&stop
let delay = -1
if (vat {{ "<" if rising else ">" }} {{ half }}) & (vreach {{ ">" if rising else "<" }} {{ half }})
meas tran tout when v(out)={{ half }} {{ "rise" if rising else "fall" }}=1 td=$&tfrom
let delay = tout - tcause
else
let pass = 0
end
* the first move reaches its rail within the band
if abs(vreach - {{ first_rail }}) > dev
let pass = 0
end
if dref > 0
if delay > {{ push_out }} * dref
let pass = 0
end
end
{% if returns -%}
* a pulse of the output ends at the final level, checked above
{%- else -%}
* once near its rail, the output stays there
if pass = 1
meas tran tnear when v(out)={{ near }} {{ "rise" if rising else "fall" }}=1 td=$&tout
* watched from one step past the crossing, whose own value lies on the band's edge
let twatch = tnear + {{ step }}
meas tran vback {{ "min" if rising else "max" }} v(out) from=$&twatch to=$&stop
if abs(vback - {{ first_rail }}) > dev
let pass = 0
end
end
{%- endif %}
{%- endif %}
destroy $curplot
{%- endmacro %}
* reference run: the other edge {{ reference_ps }} ps away
{{ run(reference, reference) }}
let refpass = pass
let dref = delay
echo "@meas refpass $&refpass"
echo "@meas dref $&dref"

* search: check the passing end, then the failing end, growing the bracket about its centre
* when an end does not hold, then halve to the resolution
let centre = {{ centre }}
let w = {{ half_width }}
let hi = centre + w
let lo = centre - w
{% if floor is not none %}if lo < {{ floor }}
let lo = {{ floor }}
end
{% endif %}let phase = 0
let grows = 0
let runs = 0
let bound = 1
let good = 1
let hifail = 0
let lopass = 0
let lofail = 0
if refpass = 0
let phase = 3
let good = 0
end
while phase < 3
if phase = 0
let x = hi
else
if phase = 1
let x = lo
else
let x = (lo + hi) / 2
end
end
{{ run("x", "hi") }}
let runs = runs + 1
if phase = 0
if pass = 1
let phase = 1
if lofail = 1
let phase = 2
end
else
if grows >= {{ grow_limit }}
let hifail = 1
let good = 0
let phase = 3
else
let lo = hi
let lofail = 1
let w = 2 * w
let hi = centre + w
let grows = grows + 1
end
end
else
if phase = 1
if pass = 0
let phase = 2
else
{% if floor is not none %}if lo <= {{ floor }}
let bound = 0
let phase = 3
else
{% endif %}if grows >= {{ grow_limit }}
let lopass = 1
let good = 0
let phase = 3
else
let hi = lo
let w = 2 * w
let lo = centre - w
{% if floor is not none %}if lo < {{ floor }}
let lo = {{ floor }}
end
{% endif %}let grows = grows + 1
end
{% if floor is not none %}end
{% endif %}end
else
if pass = 1
let hi = x
else
let lo = x
end
end
end
if phase = 2
if hi - lo <= {{ resolution }}
let phase = 3
end
end
if runs >= {{ run_limit }}
let good = 0
let phase = 3
end
end
echo "@meas value $&hi"
echo "@meas low $&lo"
echo "@meas good $&good"
echo "@meas bound $&bound"
echo "@meas hifail $&hifail"
echo "@meas lopass $&lopass"
echo "@meas grows $&grows"
echo "@meas runs $&runs"
echo "@meas cut $&cut"
echo "@meas unwritten $&unwritten"
echo "@end"
.endc
.end
