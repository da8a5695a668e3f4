// ladder of 6 segments with a resistor value that is a word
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

*NAME_MAP
*1 route_clk
*2 u_drv
*3 u_sink

*D_NET *1 7
*CONN
*I *2:Y O *D BUFx2_ASAP7_75t_R
*I *3:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 *2:Y 0.5
2 *1:1 1
3 *1:2 1
4 *1:3 1
5 *1:4 1
6 *1:5 1
7 *3:A 0.5
*RES
1 *2:Y *1:1 0.1
2 *1:1 *1:2 0.1
3 *1:2 *1:3 one
4 *1:3 *1:4 0.1
5 *1:4 *1:5 0.1
6 *1:5 *3:A 0.1
*END
