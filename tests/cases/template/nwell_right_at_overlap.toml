# the nwell ends 0.19 um inside the right edge, where a neighbour's overhang still meets it
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (1.38, 3.155) nwell is missing over (1.19, 2.04)-(1.57, 4.27); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left, right and top edges",
]

[[edit]]
action = "edge"
layer = "nwell"
edge = "right"
by = -0.38
