// four one-segment nets whose names differ only by escapes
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

*D_NET bus[0] 1.5
*CONN
*I u_drv1:Y O *D BUFx2_ASAP7_75t_R
*I u_sink1:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 u_drv1:Y 0.5
2 u_sink1:A 1
*RES
1 u_drv1:Y u_sink1:A 0.1
*END

*D_NET bus\[0\] 1.5
*CONN
*I u_drv2:Y O *D BUFx2_ASAP7_75t_R
*I u_sink2:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 u_drv2:Y 0.5
2 u_sink2:A 1
*RES
1 u_drv2:Y u_sink2:A 0.2
*END

*D_NET bus\[1\] 1.5
*CONN
*I u_drv3:Y O *D BUFx2_ASAP7_75t_R
*I u_sink3:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 u_drv3:Y 0.5
2 u_sink3:A 1
*RES
1 u_drv3:Y u_sink3:A 0.3
*END

*D_NET bus[1\] 1.5
*CONN
*I u_drv4:Y O *D BUFx2_ASAP7_75t_R
*I u_sink4:A I *D DFFHQNx2_ASAP7_75t_R
*CAP
1 u_drv4:Y 0.5
2 u_sink4:A 1
*RES
1 u_drv4:Y u_sink4:A 0.4
*END
