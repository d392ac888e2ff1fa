# ss at 1.6 V and 25 C, 20 ns step, a point of the static-mode cold study
process = "ss"
vdd = 1.6
temp = 25
step = 20
