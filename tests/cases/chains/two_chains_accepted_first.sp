* a clean ladder, then a ladder tapped at route_b_2
V1 route_a_0 0 dc 0.7
R1 route_a_0 route_a_1 100
C1 route_a_1 0 1f
R2 route_a_1 route_a_2 100
C2 route_a_2 0 1f
R3 route_a_2 route_a_3 100
C3 route_a_3 0 1f
MNA out_a route_a_3 vss vss nmos_rvt
V2 route_b_0 0 dc 0.7
R4 route_b_0 route_b_1 100
C4 route_b_1 0 1f
R5 route_b_1 route_b_2 100
C5 route_b_2 0 1f
R6 route_b_2 route_b_3 100
C6 route_b_3 0 1f
MNB out_b route_b_3 vss vss nmos_rvt
MNT tap route_b_2 vss vss nmos_rvt
.end
