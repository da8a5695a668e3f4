* ladder whose model file cannot be found
.include models_not_here.sp
V1 wire_0 0 dc 0.7
R1 wire_0 wire_1 250
C1 wire_1 0 2f
.end
