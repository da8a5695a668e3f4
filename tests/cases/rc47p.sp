* 10 kohm and 4.7 fF, a 47 ps time constant whose charge still to come 200 ps after a 20 ps ramp is 1.1 %
.subckt RC47P VSS VDD A
R1 A X 10k
C1 X VSS 4.7f
.ends
