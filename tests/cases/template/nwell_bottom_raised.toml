# the nwell starts 5 nm above the well boundary
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (0.69, 2.0425) nwell is missing over (-0.19, 2.04)-(1.57, 2.045); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left and right edges",
]

[[edit]]
action = "edge"
layer = "nwell"
edge = "bottom"
by = 0.005
