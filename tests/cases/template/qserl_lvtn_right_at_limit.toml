# the n diode's lvtn stretched to exactly its 0.19 um side clearance inside the right edge
cell = "qserl_inv_1"
command = "wells"
findings = []

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 0.2, 2.0, 1.4]
edge = "right"
by = 0.105
