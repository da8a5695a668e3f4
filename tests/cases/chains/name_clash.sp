* a run of nodes clk_0 to clk_2 beside a run whose head node is clk
V1 clk_0 0 dc 0.7
C0 clk_0 0 1f
R1 clk_0 clk_1 100
C1 clk_1 0 1f
R2 clk_1 clk_2 100
C2 clk_2 0 1f
MN1 out1 clk_2 vss vss nmos_rvt
V2 clk 0 dc 0.7
R3 clk wire 300
C3 wire 0 2f
MN2 out2 wire vss vss nmos_rvt
.end
