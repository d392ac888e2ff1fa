# ss at 1.6 V and -40 C, 20 ns step, below the static-mode range of the QSERL cells
process = "ss"
vdd = 1.6
temp = -40
step = 20
miss = "driven from the rails it already gives 0.303 and 0.749 vdd, and the next stage does not switch (R7)"
