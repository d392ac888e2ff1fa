# both diodes' lvtn exactly side_clearance inside the left edge
cell = "qserl_inv_1"
expect = []

[[edit]]
action = "edge"
layer = "lvtn"
edge = "left"
by = -0.075
