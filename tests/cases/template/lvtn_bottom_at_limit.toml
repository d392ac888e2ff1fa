# lvtn exactly its 0.19 um end clearance above the bottom edge
cell = "inv_1"
command = "wells"
findings = []

[[edit]]
action = "add"
layer = "lvtn"
box = [0.3, 0.19, 1.0, 3.5]
