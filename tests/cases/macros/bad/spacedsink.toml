# a sink with a space in its name
cell = "iris_spacedsink"
claim = { regime = "large", route = "long" }
driver = { cell = "BUFx2_ASAP7_75t_R", input_slew_ps = 20 }

[[sink]]
name = "my latch"
cell = "DLLx1_ASAP7_75t_R"
pins = { CLK = "CLK", Q = "Q" }

[[route]]
pin = "D"
to = "my latch/D"
r_ohm = 200e3
c_ff = 2
segments = 8
