# both diodes' lvtn stretched left to exactly their 0.19 um side clearance inside the left edge
cell = "qserl_inv_1"
command = "wells"
findings = []

[[edit]]
action = "edge"
layer = "lvtn"
edge = "left"
by = -0.865
