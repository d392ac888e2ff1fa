# nsdm reaches 5 nm past the left edge
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (-0.0025, 1.02) nsdm lies outside its recorded form over (-0.005, 0)-(0, 2.04); the recorded band runs from y 0 to 2.04 um from side edge to side edge; within the 0.38 um reach of the left and bottom edges"]

[[edit]]
action = "edge"
layer = "nsdm"
edge = "left"
by = -0.005
