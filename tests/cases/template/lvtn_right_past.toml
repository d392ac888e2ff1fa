# lvtn 0.185 um inside the right edge
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (1.195, 2) lvtn (0.3, 0.5)-(1.195, 3.5) is 0.185 um inside the right edge, below the recorded 0.19 um"]

[[edit]]
action = "add"
layer = "lvtn"
box = [0.3, 0.5, 1.195, 3.5]
