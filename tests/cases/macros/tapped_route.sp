* route D of a test macro: 8 segments of 1 kohm and 1 fF, tapped by a gate at D_4
rD_0 D D_1 1k
rD_1 D_1 D_2 1k
rD_2 D_2 D_3 1k
rD_3 D_3 D_4 1k
rD_4 D_4 D_5 1k
rD_5 D_5 D_6 1k
rD_6 D_6 D_7 1k
rD_7 D_7 D_8 1k
cD_0 D 0 1f
cD_1 D_1 0 1f
cD_2 D_2 0 1f
cD_3 D_3 0 1f
cD_4 D_4 0 1f
cD_5 D_5 0 1f
cD_6 D_6 0 1f
cD_7 D_7 0 1f
cD_8 D_8 0 1f
mtap drain D_4 VSS VSS nmos_rvt w=81e-9 l=20e-9 nfin=3
