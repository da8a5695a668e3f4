* three points, the second with a non-increasing PWL
vp p 0 pwl(0 0 10p 0 30p 0.7)
r1 p a 1k
c1 a 0 1f
.save i(vp)
.control
echo "@begin 1"
alter @vp[pwl] = [ 0 0 10p 0 30p 0.7 ]
tran 0.1p 100p
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran q integ i(vp) from=10p to=100p
echo "@meas q $&q"
destroy $curplot
echo "@begin 2"
alter @vp[pwl] = [ 0 0 10p 0 5p 0.7 ]
tran 0.1p 100p
echo "@point 2 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran q integ i(vp) from=10p to=100p
echo "@meas q $&q"
destroy $curplot
echo "@begin 3"
alter @vp[pwl] = [ 0 0 10p 0 50p 0.7 ]
tran 0.1p 100p
echo "@point 3 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran q integ i(vp) from=10p to=100p
echo "@meas q $&q"
destroy $curplot
echo "@end"
.endc
.end
