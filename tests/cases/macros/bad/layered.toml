# a layer route that also gives c_ff, which the layer's own C would silently replace
cell = "iris_layered"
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
length_um = 6
c_ff = 2
segments = 24
