# the n diode's lvtn exactly its 0.19 um end clearance above the bottom edge
cell = "qserl_inv_1"
command = "wells"
findings = []

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 0.2, 2.0, 1.4]
edge = "bottom"
by = 0.0
