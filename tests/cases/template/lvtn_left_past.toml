# lvtn 0.185 um inside the left edge
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (0.185, 2) lvtn (0.185, 0.5)-(1, 3.5) is 0.185 um inside the left edge, below the recorded 0.19 um"]

[[edit]]
action = "add"
layer = "lvtn"
box = [0.185, 0.5, 1.0, 3.5]
