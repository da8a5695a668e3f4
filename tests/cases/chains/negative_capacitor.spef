// ladder of 4 segments with a negative capacitor on node 2
*SPEF "IEEE 1481-1998"
*DESIGN "route"
*DATE "none"
*VENDOR "none"
*PROGRAM "none"
*VERSION "0"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET route_clk 2
*CONN
*I route_clk_drv:Y O *D BUFx2_ASAP7_75t_R
*I route_clk_sink:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 route_clk_drv:Y 0.5
2 route_clk:1 1
3 route_clk:2 -1
4 route_clk:3 1
5 route_clk_sink:A 0.5
*RES
1 route_clk_drv:Y route_clk:1 0.1
2 route_clk:1 route_clk:2 0.1
3 route_clk:2 route_clk:3 0.1
4 route_clk:3 route_clk_sink:A 0.1
*END
