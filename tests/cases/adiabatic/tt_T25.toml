# the drawn qserl_inv_1 at tt, T = 25 ns, inputs at its own held levels
process = "tt"
vdd = 1.8
temp = 25
phase = 25
