# lvtn 0.185 um below the top edge
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (0.65, 3.895) lvtn (0.3, 0.5)-(1, 3.895) is 0.185 um inside the top edge, below the recorded 0.19 um"]

[[edit]]
action = "add"
layer = "lvtn"
box = [0.3, 0.5, 1.0, 3.895]
