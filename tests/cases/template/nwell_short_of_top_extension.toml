# the nwell ends 0.185 um past the top edge, 5 nm short of its extension
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (0.69, 4.2675) nwell is missing over (-0.19, 4.265)-(1.57, 4.27); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the left, right and top edges",
]

[[edit]]
action = "edge"
layer = "nwell"
edge = "top"
by = -0.005
