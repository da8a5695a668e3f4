* 10 kohm and 1 fF in place of a cell, a 10 ps time constant
.subckt RC10K VSS VDD A
R1 A X 10k
C1 X VSS 1f
.ends
