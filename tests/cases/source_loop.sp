* two voltage sources across one node at different levels, a singular matrix with any solver
vloop_low loop 0 0
vloop_high loop 0 0.1
