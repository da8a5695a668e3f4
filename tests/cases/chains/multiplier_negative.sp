* ladder of 4 segments whose second resistor has m=-1
V1 route_clk_0 0 dc 0.7
C0 route_clk_0 0 1f
R1 route_clk_0 route_clk_1 100
C1 route_clk_1 0 1f
R2 route_clk_1 route_clk_2 100 m=-1
C2 route_clk_2 0 1f
R3 route_clk_2 route_clk_3 100
C3 route_clk_3 0 1f
R4 route_clk_3 route_clk_4 100
C4 route_clk_4 0 1f
MN5 out route_clk_4 vss vss nmos_rvt
.end
