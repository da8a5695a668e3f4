* an output held low by 1 ohm, which no input can move
.subckt STUCK VSS VDD A Y
C1 A VSS 1f
R1 Y VSS 1
.ends
