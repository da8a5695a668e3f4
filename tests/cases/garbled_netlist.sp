* a cell whose device line lost its parameters and whose subckt has no end
.subckt BROKEN_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
