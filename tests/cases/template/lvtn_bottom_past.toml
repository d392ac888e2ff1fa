# lvtn 0.185 um above the bottom edge
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (0.65, 0.185) lvtn (0.3, 0.185)-(1, 3.5) is 0.185 um inside the bottom edge, below the recorded 0.19 um"]

[[edit]]
action = "add"
layer = "lvtn"
box = [0.3, 0.185, 1.0, 3.5]
