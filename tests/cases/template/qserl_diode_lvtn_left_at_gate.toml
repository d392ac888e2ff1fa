# the n diode's lvtn pulled in to exactly its first gate's left edge
cell = "qserl_inv_1"
command = "wells"
findings = []

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 0.5, 1.7, 1.0]
edge = "left"
by = 0.445
