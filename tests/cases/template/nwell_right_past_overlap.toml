# the nwell ends 0.195 um inside the right edge, 5 nm short of a neighbour's overhang
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (1.3775, 3.155) nwell is missing over (1.185, 2.04)-(1.57, 4.27); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left, right and top edges",
    "wells inv_1 (1.38, 3.155) nwell does not join across the right edge when inv_1 abuts it, over (-0.46, 2.04)-(-0.195, 4.27) of the junction",
]

[[edit]]
action = "edge"
layer = "nwell"
edge = "right"
by = -0.385
