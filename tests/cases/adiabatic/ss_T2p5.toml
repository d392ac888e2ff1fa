# the drawn qserl_inv_1 at ss, T = 2.5 ns, inputs at its own held levels
process = "ss"
vdd = 1.6
temp = 100
phase = 2.5
miss = "driven from the rails it holds 83% and 33% with no errors, but fed those levels its next changes do not finish within a cycle and the levels collapse; no size in the sizing study does better"
