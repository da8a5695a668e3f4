* ladder whose third resistor is zero ohms
V1 route_zero_0 0 dc 0.7
C0 route_zero_0 0 1f
R1 route_zero_0 route_zero_1 100
C1 route_zero_1 0 1f
R2 route_zero_1 route_zero_2 100
C2 route_zero_2 0 1f
R3 route_zero_2 route_zero_3 0
C3 route_zero_3 0 1f
R4 route_zero_3 route_zero_4 100
C4 route_zero_4 0 1f
R5 route_zero_4 route_zero_5 100
C5 route_zero_5 0 1f
R6 route_zero_5 route_zero_6 100
C6 route_zero_6 0 1f
MN5 out route_zero_6 vss vss nmos_rvt
.end
