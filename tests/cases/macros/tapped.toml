# A route tapped by a gate at mid-length, which the detector must refuse by name
cell = "iris_tapped"
claim = { regime = "small", route = "short" }
driver = { cell = "BUFx2_ASAP7_75t_R", input_slew_ps = 20 }

[[sink]]
name = "latch"
cell = "DLLx1_ASAP7_75t_R"
pins = { CLK = "CLK", Q = "Q" }

[[route]]
pin = "D"
to = "latch/D"
netlist = "tapped_route.sp"
segments = 8
