* a node held 0.1 V below ground by its own source, beyond the rails of 0 and 0.7 V
vdd vdd 0 0.7
vp p 0 pwl(0 0 10p 0 30p 0.7)
r1 p a 1k
c1 a 0 1f
vsub sub 0 -0.1
r2 a sub 1meg
.save i(vp)
.control
echo "@begin 1"
tran 0.1p 100p
echo "@point 1 $curplot"
let tlast = time[length(time)-1]
echo "@tlast $&tlast"
meas tran q integ i(vp) from=10p to=100p
echo "@meas q $&q"
destroy $curplot
echo "@end"
.endc
.end
