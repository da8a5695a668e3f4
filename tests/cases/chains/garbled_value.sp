* ladder whose second resistor has a parameter for a value
V1 wire_0 0 dc 0.7
R1 wire_0 wire_1 250
C1 wire_1 0 2f
R2 wire_1 wire_2 {rwire}
C2 wire_2 0 2f
.end
