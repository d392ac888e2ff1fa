# ss at 1.6 V and -40 C, 20 ns step, a point of the static-mode cold study
process = "ss"
vdd = 1.6
temp = -40
step = 20
miss = "its fixed point is 0.301 and 0.755 vdd, so the low level lies 0.001 vdd above the 0.30 bound; the logic nfet has almost no overdrive this cold at ss and 1.6 V (R7)"
