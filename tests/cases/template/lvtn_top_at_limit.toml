# lvtn exactly its 0.19 um end clearance below the top edge
cell = "inv_1"
command = "wells"
findings = []

[[edit]]
action = "add"
layer = "lvtn"
box = [0.3, 0.5, 1.0, 3.89]
