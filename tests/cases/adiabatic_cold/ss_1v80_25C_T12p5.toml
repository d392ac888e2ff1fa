# the extracted qserl_inv_1 at ss, 1.8 V, 25 C, T = 12.5 ns, alone at its held levels and in the chain of six
process = "ss"
vdd = 1.8
temp = 25
phase = 12.5
miss = "alone it finds no fixed point in 10 runs (3 wrong); the chain has 4 wrong held outputs, in stages 4 and 5"
