# the extracted qserl_inv_1 at ss, 1.6 V, 25 C, T = 12.5 ns, alone at its held levels and in the chain of six
process = "ss"
vdd = 1.6
temp = 25
phase = 12.5
miss = "alone it finds no fixed point in 10 runs (3 wrong); the chain has 8 wrong held outputs, stage 1 holding 50.7 / 47.0 % of vdd and stages 2 to 5 wrong, because the logic pfet's source sits a diode drop below PC and the cold thresholds leave it almost no overdrive"
