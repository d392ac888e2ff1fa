# nsdm stops 5 nm short of the right edge
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (1.3775, 1.02) nsdm is missing over (1.375, 0)-(1.38, 2.04); the recorded band runs from y 0 to 2.04 um from side edge to side edge; within the 0.38 um reach of the right and bottom edges"]

[[edit]]
action = "edge"
layer = "nsdm"
edge = "right"
by = -0.005
