* a pin coupled to a floating net, for the held copy
.subckt COUPLED VSS VDD A
C1 A X 1f
C2 X VSS 1f
R1 X VSS 1g
.ends
