# the drawn qserl_inv_1 at tt, T = 2.5 ns, inputs at its own held levels
process = "tt"
vdd = 1.8
temp = 25
phase = 2.5
miss = "driven from the rails it holds 84% and 31% with no errors, but fed those levels its next changes do not finish within a cycle and the levels collapse; no size in the sizing study does better"
