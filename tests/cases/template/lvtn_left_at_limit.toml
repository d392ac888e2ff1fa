# lvtn exactly its 0.19 um side clearance inside the left edge
cell = "inv_1"
command = "wells"
findings = []

[[edit]]
action = "add"
layer = "lvtn"
box = [0.19, 0.5, 1.0, 3.5]
