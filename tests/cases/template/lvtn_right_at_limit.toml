# lvtn exactly its 0.19 um side clearance inside the right edge
cell = "inv_1"
command = "wells"
findings = []

[[edit]]
action = "add"
layer = "lvtn"
box = [0.3, 0.5, 1.19, 3.5]
