* one segment of 250 ohm and 2 fF into a gate
V1 wire_0 0 dc 0.7
R1 wire_0 wire_1 250
C1 wire_1 0 2f
MN1 out wire_1 vss vss nmos_rvt
.end
