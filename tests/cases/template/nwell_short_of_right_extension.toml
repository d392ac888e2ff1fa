# the nwell ends 0.185 um past the right edge, 5 nm short of its extension
cell = "inv_1"
command = "wells"
findings = [
    "wells inv_1 (1.5675, 3.155) nwell is missing over (1.565, 2.04)-(1.57, 4.27); the recorded nwell runs from y 2.04 um to 0.19 um past the top edge and 0.19 um past both side edges; within the 1.27 um reach of the right and top edges",
]

[[edit]]
action = "edge"
layer = "nwell"
edge = "right"
by = -0.005
