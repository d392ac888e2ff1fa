# psdm starts 5 nm above the well boundary
cell = "inv_1"
command = "wells"
findings = ["wells inv_1 (0.69, 2.0425) psdm is missing over (0, 2.04)-(1.38, 2.045); the recorded band runs from y 2.04 to 4.08 um from side edge to side edge; within the 0.38 um reach of the left and right edges"]

[[edit]]
action = "edge"
layer = "psdm"
edge = "bottom"
by = 0.005
