# a straight port named as the supply
cell = "iris_supply"
claim = { regime = "large", route = "long" }
driver = { cell = "BUFx2_ASAP7_75t_R", input_slew_ps = 20 }

[[sink]]
name = "latch"
cell = "DLLx1_ASAP7_75t_R"
pins = { CLK = "VDD", Q = "Q" }

[[route]]
pin = "D"
to = "latch/D"
r_ohm = 200e3
c_ff = 2
segments = 8
