# the extracted qserl_inv_1 at ss, 1.6 V, 25 C, T = 12.5 ns, alone at its held levels and in the chain of six
process = "ss"
vdd = 1.6
temp = 25
phase = 12.5
