* two voltage sources across one node at different levels, a singular matrix with any solver setting
vloop_low loop 0 0
vloop_high loop 0 0.1
