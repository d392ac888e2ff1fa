# ss at 1.6 V and 25 C, 20 ns step, below the static-mode range of the QSERL cells
process = "ss"
vdd = 1.6
temp = 25
step = 20
miss = "driven from the rails it gives 0.26 and 0.84 vdd and the second stage 0.29 and 0.75, but the third stage no longer switches (its low output stays at 0.73 vdd); the logic nfet has almost no overdrive below about 60 C at ss and 1.6 V (R7)"
