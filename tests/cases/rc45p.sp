* 10 kohm and 4.5 fF, a 45 ps time constant whose charge still to come 200 ps after a 20 ps ramp is 0.9 %
.subckt RC45P VSS VDD A
R1 A X 10k
C1 X VSS 4.5f
.ends
