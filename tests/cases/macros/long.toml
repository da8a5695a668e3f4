# Long routes on M2 and M3, whose own delay exceeds the ramp although the rule claims the
# small regime for each segment
cell = "iris_long"
claim = { regime = "small", route = "long" }
driver = { cell = "BUFx2_ASAP7_75t_R", input_slew_ps = 20 }

[[sink]]
name = "flop"
cell = "DFFHQNx2_ASAP7_75t_R"
pins = { D = "D", QN = "QN" }

[[sink]]
name = "async"
cell = "DFFASRHQNx1_ASAP7_75t_R"
pins = { CLK = "CLK2", D = "D", RESETN = "RESETN", QN = "QN2" }

[[route]]
pin = "CLK"
to = "flop/CLK"
layer = "M2"
length_um = 100
segments = 128

[[route]]
pin = "SETN"
to = "async/SETN"
layer = "M3"
length_um = 120
segments = 128

# the clock arc through the route and the flop, the same in every option
[[arc]]
from = "CLK"
to = "QN"
