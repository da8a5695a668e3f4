// two ladders with the inductance unit first given between them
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

*D_NET route_a 4
*CONN
*I route_a_drv:Y O *D BUFx2_ASAP7_75t_R
*I route_a_sink:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 route_a_drv:Y 0.5
2 route_a:1 1
3 route_a:2 1
4 route_a:3 1
5 route_a_sink:A 0.5
*RES
1 route_a_drv:Y route_a:1 0.1
2 route_a:1 route_a:2 0.1
3 route_a:2 route_a:3 0.1
4 route_a:3 route_a_sink:A 0.1
*END

*L_UNIT 1 HENRY

*D_NET route_b 4
*CONN
*I route_b_drv:Y O *D BUFx2_ASAP7_75t_R
*I route_b_sink:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 route_b_drv:Y 0.5
2 route_b:1 1
3 route_b:2 1
4 route_b:3 1
5 route_b_sink:A 0.5
*RES
1 route_b_drv:Y route_b:1 0.1
2 route_b:1 route_b:2 0.1
3 route_b:2 route_b:3 0.1
4 route_b:3 route_b_sink:A 0.1
*END
