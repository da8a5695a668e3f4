* 10 kohm and 4.25 fF, a 42.5 ps time constant that settles just enough 200 ps after the ramp
.subckt RC42P5 VSS VDD A
R1 A X 10k
C1 X VSS 4.25f
.ends
