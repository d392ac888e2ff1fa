# the p diode's lvtn raised to exactly the bottom edge of its gates
cell = "qserl_inv_1"
command = "wells"
findings = []

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 3.0, 1.7, 3.5]
edge = "bottom"
by = 0.18
