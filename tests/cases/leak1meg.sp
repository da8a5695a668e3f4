* 1 fF beside a 1 Mohm leak to ground, whose static current must not count as charge
.subckt LEAK1MEG VSS VDD A
C1 A VSS 1f
R1 A VSS 1meg
.ends
