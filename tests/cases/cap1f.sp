* a 1 fF capacitor in place of a cell
.subckt CAP1F VSS VDD A
C1 A VSS 1f
.ends
