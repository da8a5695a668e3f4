* two runs whose node prefixes differ only in case
V1 Route_0 0 dc 0.7
R1 Route_0 Route_1 100
C1 Route_1 0 1f
MN1 out1 Route_1 vss vss nmos_rvt
V2 route_5 0 dc 0.7
R2 route_5 route_6 200
C2 route_6 0 2f
MN2 out2 route_6 vss vss nmos_rvt
.end
