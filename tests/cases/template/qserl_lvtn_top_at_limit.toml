# the p diode's lvtn exactly its 0.19 um end clearance below the top edge
cell = "qserl_inv_1"
command = "wells"
findings = []

[[edit]]
action = "edge"
layer = "lvtn"
select = [1.2, 2.6, 2.0, 3.8]
edge = "top"
by = 0.0
