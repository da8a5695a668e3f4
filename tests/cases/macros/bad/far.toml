# short, with D routed a thousand kilometres, past every segment of the design grid
cell = "iris_far"
claim = { regime = "small", route = "short" }
driver = { cell = "BUFx2_ASAP7_75t_R", input_slew_ps = 20 }

[[sink]]
name = "flop"
cell = "DFFHQNx2_ASAP7_75t_R"
pins = { CLK = "CLK", QN = "QN" }

[[route]]
pin = "D"
to = "flop/D"
layer = "M2"
length_um = 1e9
segments = 24
