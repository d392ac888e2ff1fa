# the drawn qserl_inv_1 at tt, T = 2.5 ns, inputs at its own held levels
process = "tt"
vdd = 1.8
temp = 25
phase = 2.5
