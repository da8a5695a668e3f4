* 10 kohm and 4.5 fF, a 45 ps time constant that is still drawing current 200 ps after the ramp
.subckt RC45P VSS VDD A
R1 A X 10k
C1 X VSS 4.5f
.ends
