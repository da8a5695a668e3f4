* 1 Mohm and 5 fF, a 5 ns time constant that is still charging after a 3200 ps tail
.subckt RC5N VSS VDD A
R1 A X 1meg
C1 X VSS 5f
.ends
