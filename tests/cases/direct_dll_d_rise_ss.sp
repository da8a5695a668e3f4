* iris direct run DLLx1_ASAP7_75t_R D ss n=4 tau=8.73817e-13
.include "@model_card@"
.include "@netlist@"
.option klu method=gear reltol=1e-3 chgtol=1e-16 rshunt=1e12
.temp 100

vdd vdd 0 0.63
vin h0 0 pwl(0 0 1e-11 0 2.25e-11 0.63)

* ladder of 4 segments, its end on D
r0 h0 h1 454.06375
r1 h1 h2 454.06375
r2 h2 h3 454.06375
r3 h3 h4 454.06375
c0 h0 0 1.9244375e-15
c1 h1 0 1.9244375e-15
c2 h2 0 1.9244375e-15
c3 h3 0 1.9244375e-15
c4 h4 0 1.9244375e-15

x1 0 vdd vdd h4 o_x1_Q DLLx1_ASAP7_75t_R
.ic v(x1.N_M13_g)=0
.ic v(x1.N_M14_g)=0.63
.save i(vin) v(h1) v(h2) v(h3) v(h4) v(x1.N_M13_g) v(x1.N_M14_g)

.control

* 10 ps: head charge at the fixed step t_w/200 until the ramp ends
echo "@begin 1"
alter @vin[pwl] = [ 0 0 1e-11 0 2.25e-11 0.63 ]
tran 6.25e-14 2.25e-11 0 6.25e-14
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran qhead integ i(vin) from=1e-11 to=2.25e-11
meas tran i0 find i(vin) at=0
echo "@meas qhead $&qhead"
echo "@meas i0 $&i0"
meas tran s_x1_latch_h find v(x1.N_M13_g) at=1e-11
echo "@meas s_x1_latch_h $&s_x1_latch_h"
meas tran s_x1_latch_l find v(x1.N_M14_g) at=1e-11
echo "@meas s_x1_latch_l $&s_x1_latch_l"
* the last time point can fall short of the ramp's end by rounding, so it is read in place
let vw1 = v(h1)[length(time)-1]
echo "@meas vw1 $&vw1"
let vw2 = v(h2)[length(time)-1]
echo "@meas vw2 $&vw2"
let vw3 = v(h3)[length(time)-1]
echo "@meas vw3 $&vw3"
let vw4 = v(h4)[length(time)-1]
echo "@meas vw4 $&vw4"
destroy $curplot

* 10 ps: crossings from zero again, at a largest step of stop/2000
* The run stops once the end node crosses, because the cell switching behind a slow line can
* then stop it with "timestep too small" although every crossing is already in.
echo "@begin 2"
stop when v(h4) > 0.315
tran 1.05e-13 2.1e-10 0 1.05e-13
delete all
echo "@point 2 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
echo "@meas reached $&tlast"
let vx = vecmax(v(h1))
if vx > 0.315
meas tran tx1 when v(h1)=0.315 rise=1
else
let tx1 = -1
end
echo "@meas tx1 $&tx1"
let vx = vecmax(v(h2))
if vx > 0.315
meas tran tx2 when v(h2)=0.315 rise=1
else
let tx2 = -1
end
echo "@meas tx2 $&tx2"
let vx = vecmax(v(h3))
if vx > 0.315
meas tran tx3 when v(h3)=0.315 rise=1
else
let tx3 = -1
end
echo "@meas tx3 $&tx3"
let vx = vecmax(v(h4))
if vx > 0.315
meas tran tx4 when v(h4)=0.315 rise=1
else
let tx4 = -1
end
echo "@meas tx4 $&tx4"
destroy $curplot

* 20 ps: head charge at the fixed step t_w/200 until the ramp ends
echo "@begin 3"
alter @vin[pwl] = [ 0 0 1e-11 0 3.5e-11 0.63 ]
tran 1.25e-13 3.5e-11 0 1.25e-13
echo "@point 3 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran qhead integ i(vin) from=1e-11 to=3.5e-11
meas tran i0 find i(vin) at=0
echo "@meas qhead $&qhead"
echo "@meas i0 $&i0"
meas tran s_x1_latch_h find v(x1.N_M13_g) at=1e-11
echo "@meas s_x1_latch_h $&s_x1_latch_h"
meas tran s_x1_latch_l find v(x1.N_M14_g) at=1e-11
echo "@meas s_x1_latch_l $&s_x1_latch_l"
* the last time point can fall short of the ramp's end by rounding, so it is read in place
let vw1 = v(h1)[length(time)-1]
echo "@meas vw1 $&vw1"
let vw2 = v(h2)[length(time)-1]
echo "@meas vw2 $&vw2"
let vw3 = v(h3)[length(time)-1]
echo "@meas vw3 $&vw3"
let vw4 = v(h4)[length(time)-1]
echo "@meas vw4 $&vw4"
destroy $curplot

* 20 ps: crossings from zero again, at a largest step of stop/2000
* The run stops once the end node crosses, because the cell switching behind a slow line can
* then stop it with "timestep too small" although every crossing is already in.
echo "@begin 4"
stop when v(h4) > 0.315
tran 1.55e-13 3.1e-10 0 1.55e-13
delete all
echo "@point 4 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
echo "@meas reached $&tlast"
let vx = vecmax(v(h1))
if vx > 0.315
meas tran tx1 when v(h1)=0.315 rise=1
else
let tx1 = -1
end
echo "@meas tx1 $&tx1"
let vx = vecmax(v(h2))
if vx > 0.315
meas tran tx2 when v(h2)=0.315 rise=1
else
let tx2 = -1
end
echo "@meas tx2 $&tx2"
let vx = vecmax(v(h3))
if vx > 0.315
meas tran tx3 when v(h3)=0.315 rise=1
else
let tx3 = -1
end
echo "@meas tx3 $&tx3"
let vx = vecmax(v(h4))
if vx > 0.315
meas tran tx4 when v(h4)=0.315 rise=1
else
let tx4 = -1
end
echo "@meas tx4 $&tx4"
destroy $curplot

echo "@end"

* an analysis that ended early makes batch ngspice exit 1, so the log alone is judged
quit
.endc
.end
