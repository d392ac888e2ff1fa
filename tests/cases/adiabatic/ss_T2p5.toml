# the drawn qserl_inv_1 at ss, T = 2.5 ns, inputs at its own held levels
process = "ss"
vdd = 1.6
temp = 100
phase = 2.5
