# one pin D routed to two sinks
cell = "iris_sharedpin"
claim = { regime = "small", route = "short" }
driver = { cell = "BUFx2_ASAP7_75t_R", input_slew_ps = 20 }

[[sink]]
name = "flop"
cell = "DFFHQNx2_ASAP7_75t_R"
pins = { CLK = "CLK", QN = "QN" }

[[sink]]
name = "gate"
cell = "ICGx3_ASAP7_75t_L"
pins = { CLK = "CLK", SE = "SE", GCLK = "GCLK" }

[[route]]
pin = "D"
to = "flop/D"
layer = "M2"
length_um = 6
segments = 24

[[route]]
pin = "D"
to = "gate/ENA"
layer = "M2"
length_um = 5
segments = 16
