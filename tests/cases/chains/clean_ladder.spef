// clean ladder of 24 segments as SPEF, 100 ohm and 1 fF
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

*D_NET *1 25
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
7 *1:6 1
8 *1:7 1
9 *1:8 1
10 *1:9 1
11 *1:10 1
12 *1:11 1
13 *1:12 1
14 *1:13 1
15 *1:14 1
16 *1:15 1
17 *1:16 1
18 *1:17 1
19 *1:18 1
20 *1:19 1
21 *1:20 1
22 *1:21 1
23 *1:22 1
24 *1:23 1
25 *3:A 0.5
*RES
1 *2:Y *1:1 0.1
2 *1:1 *1:2 0.1
3 *1:2 *1:3 0.1
4 *1:3 *1:4 0.1
5 *1:4 *1:5 0.1
6 *1:5 *1:6 0.1
7 *1:6 *1:7 0.1
8 *1:7 *1:8 0.1
9 *1:8 *1:9 0.1
10 *1:9 *1:10 0.1
11 *1:10 *1:11 0.1
12 *1:11 *1:12 0.1
13 *1:12 *1:13 0.1
14 *1:13 *1:14 0.1
15 *1:14 *1:15 0.1
16 *1:15 *1:16 0.1
17 *1:16 *1:17 0.1
18 *1:17 *1:18 0.1
19 *1:18 *1:19 0.1
20 *1:19 *1:20 0.1
21 *1:20 *1:21 0.1
22 *1:21 *1:22 0.1
23 *1:22 *1:23 0.1
24 *1:23 *3:A 0.1
*END
