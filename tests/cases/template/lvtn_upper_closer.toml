# of two lvtn shapes the lower one is 0.2 um and the upper 0.185 um inside the left edge
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (0.185, 3.1) lvtn (0.185, 2.5)-(1, 3.7) is 0.185 um inside the left edge, below the recorded 0.19 um"]

[[edit]]
action = "add"
layer = "lvtn"
box = [0.2, 0.3, 1.0, 1.5]

[[edit]]
action = "add"
layer = "lvtn"
box = [0.185, 2.5, 1.0, 3.7]
