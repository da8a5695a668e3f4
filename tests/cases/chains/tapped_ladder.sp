* the clean ladder tapped by a gate at route_clk_12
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
R9 route_clk_8 route_clk_9 100
C9 route_clk_9 0 1f
R10 route_clk_9 route_clk_10 100
C10 route_clk_10 0 1f
R11 route_clk_10 route_clk_11 100
C11 route_clk_11 0 1f
R12 route_clk_11 route_clk_12 100
C12 route_clk_12 0 1f
R13 route_clk_12 route_clk_13 100
C13 route_clk_13 0 1f
R14 route_clk_13 route_clk_14 100
C14 route_clk_14 0 1f
R15 route_clk_14 route_clk_15 100
C15 route_clk_15 0 1f
R16 route_clk_15 route_clk_16 100
C16 route_clk_16 0 1f
R17 route_clk_16 route_clk_17 100
C17 route_clk_17 0 1f
R18 route_clk_17 route_clk_18 100
C18 route_clk_18 0 1f
R19 route_clk_18 route_clk_19 100
C19 route_clk_19 0 1f
R20 route_clk_19 route_clk_20 100
C20 route_clk_20 0 1f
R21 route_clk_20 route_clk_21 100
C21 route_clk_21 0 1f
R22 route_clk_21 route_clk_22 100
C22 route_clk_22 0 1f
R23 route_clk_22 route_clk_23 100
C23 route_clk_23 0 1f
R24 route_clk_23 route_clk_24 100
C24 route_clk_24 0 1f
MN5 out route_clk_24 vss vss nmos_rvt
N5 tap route_clk_12 vss vss nmos_rvt
.end
