// two ladders under the one name clk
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

*D_NET clk 4
*CONN
*I clk_drv:Y O *D BUFx2_ASAP7_75t_R
*I clk_sink:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 clk_drv:Y 0.5
2 clk:1 1
3 clk:2 1
4 clk:3 1
5 clk_sink:A 0.5
*RES
1 clk_drv:Y clk:1 0.1
2 clk:1 clk:2 0.1
3 clk:2 clk:3 0.1
4 clk:3 clk_sink:A 0.1
*END

*D_NET clk 7
*CONN
*I clk_drv:Y O *D BUFx2_ASAP7_75t_R
*I clk_sink:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 clk_drv:Y 0.5
2 clk:1 2
3 clk:2 2
4 clk:3 2
5 clk_sink:A 0.5
*RES
1 clk_drv:Y clk:1 0.1
2 clk:1 clk:2 0.1
3 clk:2 clk:3 0.1
4 clk:3 clk_sink:A 0.1
*END
