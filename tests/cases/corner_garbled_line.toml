kind = "cells"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
temp = 25
vdd = 1.8 V
params = {w_in = 150e-12, t_edge = 30e-12}
