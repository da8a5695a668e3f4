* ladder of 6 segments into the CLK pin of a flip-flop
.subckt DFFHQNx2_ASAP7_75t_R VSS VDD CLK D QN
* the body is not expanded, so this resistor joins nothing
R1 CLK clk_inner 10
MN0 QN clk_inner VSS VSS nmos_rvt
.ends
V1 route_ck_0 0 dc 0.7
C0 route_ck_0 0 0.5f
R1 route_ck_0 route_ck_1 80
C1 route_ck_1 0 0.5f
R2 route_ck_1 route_ck_2 80
C2 route_ck_2 0 0.5f
R3 route_ck_2 route_ck_3 80
C3 route_ck_3 0 0.5f
R4 route_ck_3 route_ck_4 80
C4 route_ck_4 0 0.5f
R5 route_ck_4 route_ck_5 80
C5 route_ck_5 0 0.5f
R6 route_ck_5 route_ck_6 80
C6 route_ck_6 0 0.5f
XFF1 vss vdd route_ck_6 d qn DFFHQNx2_ASAP7_75t_R
.end
