# a macro whose name holds an underscore, which would split iris_boundary_MACRO_METHOD_CORNER wrongly
cell = "iris_underscored"
claim = { regime = "large", route = "long" }
driver = { cell = "BUFx2_ASAP7_75t_R", input_slew_ps = 20 }

[[sink]]
name = "latch"
cell = "DLLx1_ASAP7_75t_R"
pins = { CLK = "CLK", Q = "Q" }

[[route]]
pin = "D"
to = "latch/D"
r_ohm = 200e3
c_ff = 2
segments = 8
