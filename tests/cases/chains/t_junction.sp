* ladder with a stub of two segments from route_clk_4
V1 route_clk_0 0 dc 0.7
C0 route_clk_0 0 1f
R1 route_clk_0 route_clk_1 100
C1 route_clk_1 0 1f
R2 route_clk_1 route_clk_2 100
C2 route_clk_2 0 1f
R3 route_clk_2 route_clk_3 100
C3 route_clk_3 0 1f
R4 route_clk_3 route_clk_4 100
C4 route_clk_4 0 1f
R5 route_clk_4 route_clk_5 100
C5 route_clk_5 0 1f
R6 route_clk_5 route_clk_6 100
C6 route_clk_6 0 1f
R7 route_clk_6 route_clk_7 100
C7 route_clk_7 0 1f
R8 route_clk_7 route_clk_8 100
C8 route_clk_8 0 1f
MN5 out route_clk_8 vss vss nmos_rvt
R9 route_clk_4 route_clk_stub_1 100
C9 route_clk_stub_1 0 1f
R10 route_clk_stub_1 route_clk_stub_2 100
C10 route_clk_stub_2 0 1f
.end
